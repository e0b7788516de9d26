* SPICE netlist in the form that Yosys write_spice gives, for tests of scripts/logic_spice.py.

.SUBCKT demo IN_A IN_B OUT
X0 n.1 IN_A IN_B demo_nand2_1
X1 OUT n.2 demo_inv_1
V0 n.1 n.2 DC 0
.ENDS demo
