// Logic of the FLL: kit cells at every pin around the divider and sequencers.
// Each analog block sees a kit driver on its phase line and a kit buffer on
// its clock, so the core behind them can run as gates or as events.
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
    logic clk_vco_buffered;
    logic rst_n_buffered;
    // SPICE folds case, so no net here may share a port's name in other letters
    logic core_a_charge1, core_a_share1, core_a_share2, core_a_reset1_n, core_a_reset2_n;
    logic core_b_charge1, core_b_share1, core_b_share2, core_b_reset1_n, core_b_reset2_n;
    logic core_r_share, core_r_reset_n;

    // Input and output buffers
    sg13g2_buf_2 ref_buffer (.X(ref_buffered), .A(REF));
    sg13g2_buf_2 clk_vco_buffer (.X(clk_vco_buffered), .A(CLK_VCO));
    sg13g2_buf_2 rst_buffer (.X(rst_n_buffered), .A(RST_N));
    sg13g2_buf_4 clk_buffer (.X(CLK), .A(CLK_VCO));

    fll_logic_core core (
        .ref_clk(ref_buffered), .clk_vco(clk_vco_buffered), .rst_n(rst_n_buffered),
        .a_charge1(core_a_charge1), .a_share1(core_a_share1), .a_share2(core_a_share2),
        .a_reset1_n(core_a_reset1_n), .a_reset2_n(core_a_reset2_n),
        .b_charge1(core_b_charge1), .b_share1(core_b_share1), .b_share2(core_b_share2),
        .b_reset1_n(core_b_reset1_n), .b_reset2_n(core_b_reset2_n),
        .r_share(core_r_share), .r_reset_n(core_r_reset_n)
    );

    // Phase-line drivers. The lines that are high in reset take an inverter,
    // so the core's outputs are all low in reset.
    sg13g2_buf_1 a_charge1_driver (.X(A_CHARGE1), .A(core_a_charge1));
    sg13g2_inv_1 a_charge2_driver (.Y(A_CHARGE2), .A(core_a_charge1));
    sg13g2_buf_1 a_share1_driver  (.X(A_SHARE1),  .A(core_a_share1));
    sg13g2_buf_1 a_share2_driver  (.X(A_SHARE2),  .A(core_a_share2));
    sg13g2_inv_1 a_reset1_driver  (.Y(A_RESET1),  .A(core_a_reset1_n));
    sg13g2_inv_1 a_reset2_driver  (.Y(A_RESET2),  .A(core_a_reset2_n));
    sg13g2_buf_1 b_charge1_driver (.X(B_CHARGE1), .A(core_b_charge1));
    sg13g2_inv_1 b_charge2_driver (.Y(B_CHARGE2), .A(core_b_charge1));
    sg13g2_buf_1 b_share1_driver  (.X(B_SHARE1),  .A(core_b_share1));
    sg13g2_buf_1 b_share2_driver  (.X(B_SHARE2),  .A(core_b_share2));
    sg13g2_inv_1 b_reset1_driver  (.Y(B_RESET1),  .A(core_b_reset1_n));
    sg13g2_inv_1 b_reset2_driver  (.Y(B_RESET2),  .A(core_b_reset2_n));
    sg13g2_buf_1 r_share_driver   (.X(R_SHARE),   .A(core_r_share));
    sg13g2_inv_1 r_reset_driver   (.Y(R_RESET),   .A(core_r_reset_n));

endmodule
