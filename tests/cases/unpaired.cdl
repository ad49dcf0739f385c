* unpaired: an AND-NAND whose B has lost its B_N pin, so B_N is an inner net

.SUBCKT unpaired A A_N B CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I CLK:I Y:O Y_N:O VDD:B VSS:B
* precharge
MPC0 Y CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPC1 Y_N CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
* sense amplifier
MP0 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN0 Y Y_N S VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN1 Y_N Y S_N VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN2 S VDD S_N VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
* DPDN
MNA S_N A W VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNA_N S A_N W VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB W B Z VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB_N S B_N Z VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* foot
MNF Z CLK VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
.ENDS
