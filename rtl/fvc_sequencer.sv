// Phase sequencer of one FVC. Every rising edge of clk swaps the two sampling
// capacitors: one charges for the whole period while the other shares with the
// hold capacitor during clk high and is reset during clk low. Share and reset
// are kept apart by a kit delay cell, and no share is given until a capacitor
// has charged for one full period after reset.
module fvc_sequencer (
    input  logic clk,
    input  logic rst_n,
    output logic charge1,
    output logic charge2,
    output logic share1,
    output logic share2,
    output logic reset1,
    output logic reset2,
    output logic share_window,
    output logic reset_window
);

    logic toggle;
    logic started;
    logic valid;
    logic clk_delayed;
    logic clk_late;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle  <= 1'b0;
            started <= 1'b0;
            valid   <= 1'b0;
        end else begin
            toggle  <= ~toggle;
            started <= 1'b1;
            valid   <= started;
        end
    end

    // Non-overlap delay. Two kit delay cells put the start of a share well
    // after the toggle flip-flop has switched, so the wrong capacitor never
    // touches the hold capacitor.
    sg13g2_dlygate4sd3_1 delay_first  (.X(clk_delayed), .A(clk));
    sg13g2_dlygate4sd3_1 delay_second (.X(clk_late), .A(clk_delayed));

    assign share_window = clk & clk_late;
    assign reset_window = ~(clk | clk_late);

    assign charge1 = toggle;
    assign charge2 = ~toggle;
    assign share1  = ~toggle & valid & share_window;
    assign share2  = toggle & valid & share_window;
    assign reset1  = (~toggle & reset_window) | ~started;
    assign reset2  = (toggle & reset_window) | ~started;

endmodule
