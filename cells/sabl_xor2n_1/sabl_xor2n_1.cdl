* sabl_xor2n_1: n-type SABL XOR2, RZ inputs, RO outputs
* S and S_N are the sense nodes under Y and Y_N, DA and DA_N the DPDN's inner nodes, Z the foot

.SUBCKT sabl_xor2n_1 A A_N B B_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
* precharge
MPC0 Y CLK VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MPC1 Y_N CLK VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
* sense amplifier
MP0 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MP1 Y_N Y VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN0 Y Y_N S VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN1 Y_N Y S_N VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN2 S VDD S_N VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* DPDN: Y falls on (A & B) | (A_N & B_N), Y_N on (A & B_N) | (A_N & B)
MNB0 S B DA VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MNB1 S_N B_N DA VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MNB2 S_N B DA_N VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MNB3 S B_N DA_N VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MNA DA A Z VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MNA_N DA_N A_N Z VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
* foot
MNF Z CLK VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
.ENDS
