* xor3: n-type XOR3, the XOR2 DPDN stacked one level deeper
* DA and DA_N sit above A and A_N, DB and DB_N above the B level

.SUBCKT xor3 A A_N B B_N C C_N CLK Y Y_N VDD VSS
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
* DPDN: Y falls on an even count of high inputs, Y_N on an odd count
MNC0 S C DB VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNC1 S_N C_N DB VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNC2 S_N C DB_N VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNC3 S C_N DB_N VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB0 DB_N B DA VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB1 DB B_N DA VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB2 DB B DA_N VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNB3 DB_N B_N DA_N VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNA DA A Z VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNA_N DA_N A_N Z VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
* foot
MNF Z CLK VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
.ENDS
