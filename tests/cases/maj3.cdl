* maj3: n-type majority with a special DPDN
* C picks the branch: under C it is the OR-NOR of A and B, under C_N the AND-NAND

.SUBCKT maj3 A A_N B B_N C C_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
* precharge
MPC0 Y CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPC1 Y_N CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
* sense amplifier
MP0 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN0 Y Y_N S VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN1 Y_N Y S_N VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN2 S VDD S_N VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
* DPDN: Y falls on C_N & (A_N | B_N) | A_N & B_N, Y_N on A & B | C & (A | B)
MNA0 S_N A W0 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNA0_N S A_N W0 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB0 W0 B_N D VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB1 S_N B D VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNA1 S_N A W1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNA1_N S A_N W1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB2 W1 B D_N VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB3 S B_N D_N VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNC D C Z VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNC_N D_N C_N Z VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* foot
MNF Z CLK VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
.ENDS
