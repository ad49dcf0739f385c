* xor2p: p-type SABL XOR-XNOR2 drawn as the dual of sabl_xor2n_1, RO inputs and RZ outputs
* The DPUN's PMOS conduct on the low rail of each pair. MPA and MPA_N sit the other way round from
* sabl_xor2p_1, so Y rises on A XNOR B

.SUBCKT xor2p A A_N B B_N CLK_N Y Y_N VDD VSS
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
* DPUN
MPB0 S B DA VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPB1 S_N B_N DA VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPB2 S_N B DA_N VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPB3 S B_N DA_N VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPA DA A Z VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MPA_N DA_N A_N Z VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
* foot
MPF Z CLK_N VDD VDD sg13_lv_pmos m=1 w=2.00u l=0.13u ng=1
.ENDS
