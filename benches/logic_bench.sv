`timescale 1ns/1ps

// Self-checking bench of fll_logic against its own model, for the RTL or the cell netlist
module fll_logic_bench;

    // Stimulus of the run in ps, set with +name=value
    int ref_period_ps = 500000;
    int ref_high_ps = 250000;
    int vco_period_ps = 62380;
    int stop_ps = 26000000;

    // RST_N falls and rises at these times (ns). Clock edges lie on the 10 ps
    // grid and RST_N edges 5 ps off it, so a release never meets a clock edge.
    real reset_edges[8] = '{0.0, 1012.345, 9321.125, 10644.335, 17777.775, 17803.215, 22087.125, 22873.215};

    `include "logic_dut.svh"

    // Lines of each capacitor (A1, A2, B1, B2, R)
    wire [4:0] share = {R_SHARE, B_SHARE2, B_SHARE1, A_SHARE2, A_SHARE1};
    wire [4:0] reset = {R_RESET, B_RESET2, B_RESET1, A_RESET2, A_RESET1};
    wire [3:0] charge = {B_CHARGE2, B_CHARGE1, A_CHARGE2, A_CHARGE1};

    function automatic string capacitor_name(int index);
        case (index)
            0: return "A1";
            1: return "A2";
            2: return "B1";
            3: return "B2";
            default: return "R";
        endcase
    endfunction

    // Stimulus
    initial begin
        void'($value$plusargs("ref_period_ps=%d", ref_period_ps));
        void'($value$plusargs("ref_high_ps=%d", ref_high_ps));
        void'($value$plusargs("vco_period_ps=%d", vco_period_ps));
        void'($value$plusargs("stop_ps=%d", stop_ps));
        if (ref_period_ps % 10 || ref_high_ps % 10 || vco_period_ps % 20 || ref_high_ps <= 0
                || ref_high_ps >= ref_period_ps || vco_period_ps <= 0) begin
            $display("logic_bench: stimulus off the 10 ps grid or out of range");
            $finish;
        end
    end

    // RST_N goes from x to 0 at time zero, which the flip-flops take as an edge
    initial begin
        for (int edge_index = 0; edge_index < 8; edge_index++) begin
            #(reset_edges[edge_index] - $realtime);
            RST_N = edge_index % 2;
        end
    end

    // Reference model, written from the function: clock rises counted since
    // the last release. After release capacitor 1 charges in odd periods and
    // capacitor 2 in even ones (and in reset), and the other one shares in the
    // high half of the clock and is reset in the low half. It first shares in
    // the second period, after a whole period of charge.
    int ref_rises, vco_rises;
    int ref_periods = 0, vco_periods = 0, divided_periods = 0;

    always @(negedge RST_N) begin
        ref_rises = 0;
        vco_rises = 0;
    end

    always @(posedge REF) begin
        if (RST_N === 1'b1) begin
            ref_rises++;
            ref_periods++;
        end
    end

    always @(posedge CLK_VCO) begin
        if (RST_N === 1'b1) begin
            vco_rises++;
            vco_periods++;
            if (vco_rises % 8 == 4) divided_periods++;
        end
    end

    // {charge1, charge2, share1, share2, reset1, reset2} of one sequencer
    function automatic logic [5:0] sequencer_model(int rises, logic high);
        logic first = rises % 2 == 1;
        logic shares = rises >= 2 && high;
        logic empty = rises == 0;
        return {first, !first, !first && shares, first && shares,
                empty || (!first && !high), empty || (first && !high)};
    endfunction

    // The divided clock is high for four CLK_VCO periods from the fourth rise on
    function automatic logic [14:0] model();
        logic divided_high = vco_rises % 8 >= 4;
        int divided_rises = (vco_rises + 4) / 8;
        return {sequencer_model(ref_rises, REF), sequencer_model(divided_rises, divided_high),
                REF, !REF, CLK_VCO};
    endfunction

    // Checks
    localparam int DIVIDE_RATIO = 0, OVERLAP = 1, CHARGING = 2, EARLY_SHARE = 3, MODEL = 4, CHECKS = 5;
    localparam int SHOWN = 5;
    int failed[CHECKS];

    function automatic string check_name(int check);
        case (check)
            DIVIDE_RATIO: return "divide_ratio";
            OVERLAP:      return "share_reset_overlap";
            CHARGING:     return "charging_capacitors";
            EARLY_SHARE:  return "early_share";
            default:      return "model_mismatch";
        endcase
    endfunction

    task automatic fail(int check, string detail);
        failed[check]++;
        if (failed[check] <= SHOWN)
            $display("logic_bench: fail %s at %0.3f ns: %s", check_name(check), $realtime, detail);
    endtask

    // State between samples
    logic last_clk_vco = 1'b0;
    logic last_b_charge1 = 1'bx;
    int rises_since_toggle = 0;
    bit toggled_since_release = 0;
    bit overlapping[5];
    bit both_or_none[2];
    bit mismatching[15];
    bit charging[4], full[4], sharing[4];
    real charge_start[4];
    int samples = 0, ratio_checks = 0, resets = 0, shares_seen = 0;
    logic last_rst_n = 1'bx;

    task automatic judge();
        logic [14:0] expected;
        real period;
        bit charging_now;
        expected = model();
        samples++;

        if (RST_N === 1'b0 && last_rst_n !== 1'b0) resets++;
        if (CLK_VCO === 1'b1 && last_clk_vco === 1'b0 && RST_N === 1'b1) rises_since_toggle++;

        // Divide ratio: CLK_VCO rises between toggles of sequencer B
        if (RST_N !== 1'b1) begin
            rises_since_toggle = 0;
            toggled_since_release = 0;
        end else if (B_CHARGE1 !== last_b_charge1) begin
            if (toggled_since_release) begin
                ratio_checks++;
                if (rises_since_toggle != 8)
                    fail(DIVIDE_RATIO, $sformatf("B toggled after %0d CLK_VCO periods", rises_since_toggle));
            end
            toggled_since_release = 1;
            rises_since_toggle = 0;
        end else if (rises_since_toggle > 8) begin
            fail(DIVIDE_RATIO, "B did not toggle within 8 CLK_VCO periods");
            rises_since_toggle = 0;
        end

        // Share and reset of one capacitor together
        for (int cap = 0; cap < 5; cap++) begin
            if (share[cap] === 1'b1 && reset[cap] === 1'b1) begin
                if (!overlapping[cap])
                    fail(OVERLAP, $sformatf("share and reset of %s both high", capacitor_name(cap)));
                overlapping[cap] = 1;
            end else begin
                overlapping[cap] = 0;
            end
        end

        // Exactly one charging capacitor in each FVC
        for (int fvc = 0; fvc < 2; fvc++) begin
            if ((charge[2 * fvc] ^ charge[2 * fvc + 1]) !== 1'b1) begin
                if (!both_or_none[fvc])
                    fail(CHARGING, $sformatf("%s charge lines %b", fvc ? "B" : "A", {charge[2 * fvc], charge[2 * fvc + 1]}));
                both_or_none[fvc] = 1;
            end else begin
                both_or_none[fvc] = 0;
            end
        end

        // A share only after a whole clock period of charge since the
        // capacitor's last reset. Any reset, of the capacitor or of the
        // logic, empties it.
        for (int cap = 0; cap < 4; cap++) begin
            period = cap < 2 ? ref_period_ps / 1000.0 : 8 * vco_period_ps / 1000.0;
            charging_now = charge[cap] === 1'b1 && reset[cap] === 1'b0 && RST_N === 1'b1;
            if (RST_N !== 1'b1 || reset[cap] !== 1'b0) full[cap] = 0;
            if (charging_now && !charging[cap]) charge_start[cap] = $realtime;
            if (!charging_now && charging[cap])
                full[cap] = charge[cap] === 1'b0 && reset[cap] === 1'b0 && RST_N === 1'b1
                            && $realtime - charge_start[cap] >= period - 0.001;
            charging[cap] = charging_now;
            if (share[cap] === 1'b1 && !sharing[cap]) begin
                shares_seen++;
                if (!full[cap])
                    fail(EARLY_SHARE, $sformatf("%s shares without a whole period of charge", capacitor_name(cap)));
                full[cap] = 0;
            end
            sharing[cap] = share[cap] === 1'b1;
        end

        // Every output against the model; x and z never match
        for (int index = 0; index < 15; index++) begin
            if (lines[index] !== expected[index]) begin
                if (!mismatching[index])
                    fail(MODEL, $sformatf("%s is %b, the model gives %b", line_name(index), lines[index], expected[index]));
                mismatching[index] = 1;
            end else begin
                mismatching[index] = 0;
            end
        end

        last_clk_vco = CLK_VCO;
        last_b_charge1 = B_CHARGE1;
        last_rst_n = RST_N;
    endtask

    // Summary and end marker
    initial begin
        #(stop_ps / 1000.0);
        $display("logic_bench: checked ref_period_ps %0d", ref_period_ps);
        $display("logic_bench: checked ref_high_ps %0d", ref_high_ps);
        $display("logic_bench: checked vco_period_ps %0d", vco_period_ps);
        $display("logic_bench: checked samples %0d", samples);
        $display("logic_bench: checked resets %0d", resets);
        $display("logic_bench: checked ref_periods %0d", ref_periods);
        $display("logic_bench: checked vco_periods %0d", vco_periods);
        $display("logic_bench: checked divided_periods %0d", divided_periods);
        $display("logic_bench: checked ratio_intervals %0d", ratio_checks);
        $display("logic_bench: checked shares %0d", shares_seen);
        for (int check = 0; check < CHECKS; check++)
            $display("logic_bench: failed %s %0d", check_name(check), failed[check]);
        $display("logic_bench: end");
        $finish;
    end

endmodule
