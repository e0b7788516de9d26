* The test netlist's simulated view: its pin cell as transistors, the core as events
.SUBCKT fll_logic A Y VDD VSS
.model events d_cosim(simulation="ivlng" sim_args=["core.vvp"] delay=10e-12)
X0 n1 A VDD
+ VSS sg13g2_buf_2
a_core [n1] [Y] null events
.ends fll_logic
