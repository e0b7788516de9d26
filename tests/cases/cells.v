// Two cells in the form of the kit's Verilog models, for tests of scripts/logic_spice.py.
module demo_inv_1 (Y, A);
	output Y;
	input A;
	not (Y, A);
endmodule

module demo_nand2_1 (Y, A, B);
	output Y;
	input A, B;
	nand (Y, A, B);
endmodule
