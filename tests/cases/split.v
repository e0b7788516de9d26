// A core and the top around it, in the form that Yosys writes, for tests of scripts/logic_events.py.
module demo_core(out_n, clk, rst_n);
  output out_n;
  wire out_n;
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
endmodule

module demo_top(OUT, CLK, RST_N);
  output OUT;
  input CLK;
  input RST_N;
endmodule
