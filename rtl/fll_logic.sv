// Logic of the FLL: the divide-by-8 on the VCO clock and one phase sequencer
// for each FVC. Sequencer A runs on the reference and also clocks the
// switched-capacitor current reference; sequencer B runs on the divided VCO
// clock. Each sequencer lives in its own clock domain, so nothing crosses.
module fll_logic (
    input  logic REF,
    input  logic CLK_VCO,
    input  logic RST_N,
    output logic A_CHARGE1,
    output logic A_CHARGE2,
    output logic A_SHARE1,
    output logic A_SHARE2,
    output logic A_RESET1,
    output logic A_RESET2,
    output logic B_CHARGE1,
    output logic B_CHARGE2,
    output logic B_SHARE1,
    output logic B_SHARE2,
    output logic B_RESET1,
    output logic B_RESET2,
    output logic R_SHARE,
    output logic R_RESET,
    output logic CLK
);

    logic ref_buffered;
    logic rst_n_buffered;
    logic [2:0] count;
    logic unused_share_window;
    logic unused_reset_window;

    // Input and output buffers. RST_N is buffered so that the pin sees one
    // gate and not the switching flip-flops behind it.
    sg13g2_buf_2 ref_buffer (.X(ref_buffered), .A(REF));
    sg13g2_buf_2 rst_buffer (.X(rst_n_buffered), .A(RST_N));
    sg13g2_buf_4 clk_buffer (.X(CLK), .A(CLK_VCO));

    // Divide by 8
    always_ff @(posedge CLK_VCO or negedge rst_n_buffered) begin
        if (!rst_n_buffered) count <= 3'd0;
        else        count <= count + 3'd1;
    end

    fvc_sequencer sequencer_a (
        .clk(ref_buffered), .rst_n(rst_n_buffered),
        .charge1(A_CHARGE1), .charge2(A_CHARGE2),
        .share1(A_SHARE1), .share2(A_SHARE2),
        .reset1(A_RESET1), .reset2(A_RESET2),
        .share_window(R_SHARE), .reset_window(R_RESET)
    );

    fvc_sequencer sequencer_b (
        .clk(count[2]), .rst_n(rst_n_buffered),
        .charge1(B_CHARGE1), .charge2(B_CHARGE2),
        .share1(B_SHARE1), .share2(B_SHARE2),
        .reset1(B_RESET1), .reset2(B_RESET2),
        .share_window(unused_share_window), .reset_window(unused_reset_window)
    );

endmodule
