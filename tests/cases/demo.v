// A mapped netlist in the form that Yosys writes, for tests of scripts/logic_spice.py.
module demo(OUT, IN_A, IN_B);
  output OUT;
  input IN_A;
  input IN_B;
endmodule
