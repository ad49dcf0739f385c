* and2_pass: AND-NAND with the enhanced special DPDN of the paper's section III
* MNA_N is repositioned from S-Z to S-W, and the pass gate on A sits on the S side above B_N,
* so every discharge path is two devices deep

.SUBCKT and2_pass A A_N B B_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
* precharge
MPC0 Y CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPC1 Y_N CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
* sense amplifier
MP0 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN0 Y Y_N S VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN1 Y_N Y S_N VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN2 S VDD S_N VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
* DPDN: Y falls on (A_N & B) | B_N, Y_N on A & B
MNA S_N A W VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNA_N S A_N W VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB W B Z VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* pass gate
MNP S A P VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNP_N S A_N P VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB_N P B_N Z VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* foot
MNF Z CLK VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
.ENDS
