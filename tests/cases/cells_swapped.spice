* The same cells with two pins of demo_nand2_1 swapped against the Verilog order.
.subckt demo_inv_1 Y A VDD VSS
.ends
.subckt demo_nand2_1 A Y B VDD VSS
.ends
