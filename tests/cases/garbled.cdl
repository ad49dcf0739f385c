* garbled: a device line cut short after its gate

.SUBCKT garbled A A_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
MNA S A
MNA_N S_N A_N Z VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNF Z CLK VSS VSS sg13_lv_nmos m=1 w=1.00u l=0.13u ng=1
.ENDS
