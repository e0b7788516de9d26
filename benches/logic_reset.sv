`timescale 1ns/1ps

// Reset test of fll_logic: no output may be x or z once RST_N has been low
module fll_logic_reset;

    // Clocks in ps
    int ref_period_ps = 500000;
    int ref_high_ps = 250000;
    int vco_period_ps = 62380;

    `include "logic_dut.svh"

    // Power-up with RST_N high and the flip-flops unknown, then a reset with
    // the clocks running, and one with them stopped and restarted after the
    // release. RST_N edges lie 5 ps off the clocks' grid.
    bit applied = 0;
    bit in_reset = 0;
    int resets = 0;

    initial begin
        RST_N = 1'b1;
        #600.005 RST_N = 1'b0;
        #1400.0  RST_N = 1'b1;
        #3000.0  clocks_on = 0;
        #600.0   RST_N = 1'b0;
        #500.0   RST_N = 1'b1;
        #800.0   clocks_on = 1;
        #3000.0;
        report();
    end

    always @(negedge RST_N) begin
        applied = 1;
        in_reset = 1;
        resets++;
    end

    always @(posedge RST_N) in_reset = 0;

    // Outputs found unknown since the first reset
    bit unknown[15];
    int samples_in_reset = 0, samples_after_release = 0;

    task automatic judge();
        if (!applied) return;
        if (in_reset) samples_in_reset++;
        else samples_after_release++;
        for (int index = 0; index < 15; index++) begin
            if ($isunknown(lines[index]) && !unknown[index]) begin
                unknown[index] = 1;
                if (in_reset)
                    $display("logic_reset: fail unknown_outputs at %0.3f ns: %s is %b in reset",
                             $realtime, line_name(index), lines[index]);
                else
                    $display("logic_reset: fail unknown_outputs at %0.3f ns: %s is %b after release",
                             $realtime, line_name(index), lines[index]);
            end
        end
    endtask

    task automatic report();
        int count = 0;
        for (int index = 0; index < 15; index++) count += unknown[index];
        $display("logic_reset: checked resets %0d", resets);
        $display("logic_reset: checked samples_in_reset %0d", samples_in_reset);
        $display("logic_reset: checked samples_after_release %0d", samples_after_release);
        $display("logic_reset: failed unknown_outputs %0d", count);
        $display("logic_reset: end");
        $finish;
    endtask

endmodule
