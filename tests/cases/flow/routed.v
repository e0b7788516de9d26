module fll_logic (A,
    Y);
 input A;
 output Y;

 wire n1;
 wire \core/n[0] ;

 sg13g2_dlygate4sd3_1 \core/delay_first  (.A(n1),
    .X(\core/n[0] ));
 sg13g2_inv_1 \core/_3_  (.A(\core/n[0] ),
    .Y(Y));
 sg13g2_buf_2 pin_buffer (.A(A),
    .X(n1));
endmodule
