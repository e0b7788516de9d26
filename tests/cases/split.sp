* A finished transistor netlist of a core and its pin cells, for tests of scripts/logic_events.py.
.SUBCKT demo_core out_n clk rst_n VDD VSS
X0 out_n clk rst_n VDD VSS demo_nand2_1
.ends
.SUBCKT demo_top OUT CLK RST_N VDD VSS
X0 clk_buffered CLK VDD VSS demo_buf_1
X1 out_n clk_buffered RST_N VDD VSS demo_core
X2 OUT out_n VDD VSS demo_inv_1
.ends
