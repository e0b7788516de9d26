* Pin orders of two kit cells
.subckt sg13g2_buf_2 X A VDD VSS
.ends sg13g2_buf_2
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
