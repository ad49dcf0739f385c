* sabl_xor2p_1: p-type SABL XOR2, RO inputs, RZ outputs
* S and S_N are the sense nodes over Y and Y_N, DA and DA_N the DPUN's inner nodes, Z the foot

.SUBCKT sabl_xor2p_1 A A_N B B_N CLK_N Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CLK_N:I Y:O Y_N:O VDD:B VSS:B
* predischarge
MNC0 Y CLK_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNC1 Y_N CLK_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* sense amplifier
MN0 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP0 Y Y_N S VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP1 Y_N Y S_N VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MP2 S VSS S_N VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* DPUN: Y rises on (A_N & B) | (A & B_N) falling, Y_N on (A & B) | (A_N & B_N) falling
MPB0 S B DA VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MPB1 S_N B_N DA VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MPB2 S_N B DA_N VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MPB3 S B_N DA_N VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
MPA_N DA A_N Z VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MPA DA_N A Z VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
* foot
MPF Z CLK_N VDD VDD sg13_lv_pmos m=1 w=2.40u l=0.13u ng=1
.ENDS
