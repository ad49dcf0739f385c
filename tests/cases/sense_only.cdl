* sense_only: the SABL sense stage and foot with a data pair on its pins but no DPDN

.SUBCKT sense_only A A_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
* precharge
MPC0 Y CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPC1 Y_N CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
* sense amplifier
MP0 Y Y_N VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MP1 Y_N Y VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN0 Y Y_N S VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN1 Y_N Y S_N VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN2 S VDD S_N VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MNS S CLK Z VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNS_N S_N CLK Z VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* foot
MNF Z CLK VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
.ENDS
