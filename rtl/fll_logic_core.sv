// Divider and phase sequencers of the FLL, between the kit cells at the pins.
// Sequencer A runs on the reference and also clocks the switched-capacitor
// current reference; sequencer B runs on the VCO clock divided by 8. Each
// sequencer lives in its own clock domain, so nothing crosses. Every output is
// low while rst_n is low: a line that the FVCs need high in reset leaves here
// inverted (the _n outputs, and charge1 for charge2), and its pin driver in
// fll_logic inverts it back.
module fll_logic_core (
    input  logic ref_clk,
    input  logic clk_vco,
    input  logic rst_n,
    output logic a_charge1,
    output logic a_share1,
    output logic a_share2,
    output logic a_reset1_n,
    output logic a_reset2_n,
    output logic b_charge1,
    output logic b_share1,
    output logic b_share2,
    output logic b_reset1_n,
    output logic b_reset2_n,
    output logic r_share,
    output logic r_reset_n
);

    logic [2:0] count;
    logic clk_divided;
    logic rst_n_divider;
    logic a_charge2, a_reset1, a_reset2, b_charge2, b_reset1, b_reset2, r_reset;
    logic unused_share_window;
    logic unused_reset_window;

    // The divider takes its reset through a kit buffer of its own, which keeps
    // the shared reset net within the kit's fanout limit of 8
    sg13g2_buf_1 divider_reset_buffer (.X(rst_n_divider), .A(rst_n));

    // Divide by 8
    always_ff @(posedge clk_vco or negedge rst_n_divider) begin
        if (!rst_n_divider) count <= 3'd0;
        else        count <= count + 3'd1;
    end

    fvc_sequencer sequencer_a (
        .clk(ref_clk), .rst_n(rst_n),
        .charge1(a_charge1), .charge2(a_charge2),
        .share1(a_share1), .share2(a_share2),
        .reset1(a_reset1), .reset2(a_reset2),
        .share_window(r_share), .reset_window(r_reset)
    );

    // A kit buffer after the divider's last stage. The divided clock is defined
    // on its output, since one on the flip-flop's own output crashes the clock
    // tree builder.
    sg13g2_buf_1 divider_buffer (.X(clk_divided), .A(count[2]));

    fvc_sequencer sequencer_b (
        .clk(clk_divided), .rst_n(rst_n),
        .charge1(b_charge1), .charge2(b_charge2),
        .share1(b_share1), .share2(b_share2),
        .reset1(b_reset1), .reset2(b_reset2),
        .share_window(unused_share_window), .reset_window(unused_reset_window)
    );

    assign a_reset1_n  = ~a_reset1;
    assign a_reset2_n  = ~a_reset2;
    assign b_reset1_n  = ~b_reset1;
    assign b_reset2_n  = ~b_reset2;
    assign r_reset_n   = ~r_reset;

endmodule
