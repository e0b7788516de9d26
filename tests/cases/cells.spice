* Two cells with the kit's pin order, supplies last, for tests of scripts/logic_spice.py.
.subckt demo_inv_1 Y A VDD VSS
.ends
.subckt demo_nand2_1 Y A B VDD VSS
.ends
