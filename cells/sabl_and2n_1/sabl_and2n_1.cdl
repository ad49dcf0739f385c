* sabl_and2n_1: n-type SABL AND-NAND2 with the enhanced DPDN, RZ inputs, RO outputs
* S and S_N are the sense nodes under Y and Y_N, W the node that MNA_N was repositioned onto,
* P the node between the pass gate on A and MNB_N, Z the foot

.SUBCKT sabl_and2n_1 A A_N B B_N CLK Y Y_N VDD VSS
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
* DPDN: Y_N falls on A & B; Y on A_N & B, or on B_N through the pass gate on A
MNA S_N A W VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MNA_N S A_N W VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MNB W B Z VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
* pass gate on the S side
MNP S A P VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MNP_N S A_N P VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MNB_N P B_N Z VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
* load dummies on S_N, one on each rail of A, so that S_N carries as many drains as S
MNDA S_N A S_N VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNDA_N S_N A_N S_N VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* foot
MNF Z CLK VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
.ENDS
