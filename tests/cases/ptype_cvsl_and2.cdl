* ptype_cvsl_and2: the p-type dual of cvsl_and2, RO inputs and RZ outputs
* The PMOS conduct on the falling rail of each pair, so Y rises on A & B, when A_N and B_N fall.
* W, between A_N and B_N in series, floats at A = B = 0, so the DPUN check must fail

.SUBCKT ptype_cvsl_and2 A A_N B B_N CLK_N Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CLK_N:I Y:O Y_N:O VDD:B VSS:B
* predischarge
MNC0 Y CLK_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNC1 Y_N CLK_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* sense amplifier
MN0 Y Y_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN1 Y_N Y VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP0 Y Y_N S VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP1 Y_N Y S_N VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MP2 S VSS S_N VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* DPUN: Y rises on A_N & B_N falling, Y_N on A | B falling
MPA_N S A_N W VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPB_N W B_N Z VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPA S_N A Z VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPB S_N B Z VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
* foot
MPF Z CLK_N VDD VDD sg13_lv_pmos m=1 w=2.00u l=0.13u ng=1
.ENDS
