module fll_logic(A, Y);
  input A;
  output Y;
  wire n1;
  sg13g2_buf_2 pin_buffer (
    .A(A),
    .X(n1)
  );
  fll_logic_core core (
    .a(n1),
    .y(Y)
  );
endmodule

module fll_logic_core(a, y);
  input a;
  output y;
  wire [1:0] n;
  sg13g2_dlygate4sd3_1 delay_first (
    .A(a),
    .X(n[0])
  );
  sg13g2_inv_1 _3_ (
    .A(n[0]),
    .Y(y)
  );
endmodule
