* sabl_buf_1: RO pair in, RZ pair out, Y = !A_N and Y_N = !A

.SUBCKT sabl_buf_1 A A_N Y Y_N VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VDD:B VSS:B
MN0 Y A_N VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MP0 Y A_N VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MN1 Y_N A VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MP1 Y_N A VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
.ENDS
