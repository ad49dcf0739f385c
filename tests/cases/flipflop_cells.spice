* port lists of the flip-flop bench's cells, without devices
.subckt sabl_dff_1 D D_N CLK Q Q_N VDD VSS
.ends sabl_dff_1
.subckt sabl_xor2n_1 A A_N B B_N CLK Y Y_N VDD VSS
.ends sabl_xor2n_1
.subckt sabl_buf_1 A A_N Y Y_N VDD VSS
.ends sabl_buf_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
