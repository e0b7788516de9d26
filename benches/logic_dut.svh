// fll_logic in a bench: its clocks, its outputs as the vector lines (A_CHARGE1 at the top),
// and the bench's task judge() run as each time step ends

    logic REF, CLK_VCO, RST_N;
    wire A_CHARGE1, A_CHARGE2, A_SHARE1, A_SHARE2, A_RESET1, A_RESET2;
    wire B_CHARGE1, B_CHARGE2, B_SHARE1, B_SHARE2, B_RESET1, B_RESET2;
    wire R_SHARE, R_RESET, CLK;

    fll_logic dut (
        .REF(REF), .CLK_VCO(CLK_VCO), .RST_N(RST_N),
        .A_CHARGE1(A_CHARGE1), .A_CHARGE2(A_CHARGE2), .A_SHARE1(A_SHARE1), .A_SHARE2(A_SHARE2),
        .A_RESET1(A_RESET1), .A_RESET2(A_RESET2),
        .B_CHARGE1(B_CHARGE1), .B_CHARGE2(B_CHARGE2), .B_SHARE1(B_SHARE1), .B_SHARE2(B_SHARE2),
        .B_RESET1(B_RESET1), .B_RESET2(B_RESET2),
        .R_SHARE(R_SHARE), .R_RESET(R_RESET), .CLK(CLK)
    );

    wire [14:0] lines = {A_CHARGE1, A_CHARGE2, A_SHARE1, A_SHARE2, A_RESET1, A_RESET2,
                         B_CHARGE1, B_CHARGE2, B_SHARE1, B_SHARE2, B_RESET1, B_RESET2,
                         R_SHARE, R_RESET, CLK};

    function automatic string line_name(int index);
        case (index)
            14: return "A_CHARGE1";
            13: return "A_CHARGE2";
            12: return "A_SHARE1";
            11: return "A_SHARE2";
            10: return "A_RESET1";
            9:  return "A_RESET2";
            8:  return "B_CHARGE1";
            7:  return "B_CHARGE2";
            6:  return "B_SHARE1";
            5:  return "B_SHARE2";
            4:  return "B_RESET1";
            3:  return "B_RESET2";
            2:  return "R_SHARE";
            1:  return "R_RESET";
            default: return "CLK";
        endcase
    endfunction

    // Clocks from the periods in ps, which lie on the 10 ps grid, held low while clocks_on is clear
    bit clocks_on = 1;

    initial begin
        REF = 1'b0;
        #37.01;
        forever begin
            REF = clocks_on;
            #(ref_high_ps / 1000.0);
            REF = 1'b0;
            #((ref_period_ps - ref_high_ps) / 1000.0);
        end
    end

    initial begin
        CLK_VCO = 1'b0;
        #11.23;
        forever begin
            CLK_VCO = clocks_on;
            #(vco_period_ps / 2000.0);
            CLK_VCO = 1'b0;
            #(vco_period_ps / 2000.0);
        end
    end

    // The bench's judge() runs 1 ps after anything at the pins changes, so each
    // time step is seen as it ends: a zero-width glitch between delta cycles
    // of the zero-delay models is never judged. Every stimulus edge is at
    // least 5 ps from the next, so nothing moves within that 1 ps.
    initial begin
        #0.001;
        judge();
        forever begin
            @(lines or REF or CLK_VCO or RST_N);
            #0.001;
            judge();
        end
    end
