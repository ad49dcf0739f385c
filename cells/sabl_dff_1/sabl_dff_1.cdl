* sabl_dff_1: negative-edge SABL master-slave flip-flop, RZ D pair in, RZ Q pair out
* Input inverters: DI = !D_N and DI_N = !D, an RO pair, so that no master branch conducts at the spacer.
* Their long PMOS return DI and DI_N high slowly, which holds the master's branch on after D returns.
* Master: p-type stage clocked on CLK, sense nodes MS and MS_N over M and M_N, foot MZ.
* Slave: n-type stage clocked on CLK, sense nodes S and S_N under R and R_N, foot Z.
* The master's predischarge devices are long, so that the slave decides before M and M_N
* fall back at the rising edge.

.SUBCKT sabl_dff_1 D D_N CLK Q Q_N VDD VSS
*.PININFO D:I D_N:I CLK:I Q:O Q_N:O VDD:B VSS:B
* input inverters
MNI DI D_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPI DI D_N VDD VDD sg13_lv_pmos m=1 w=0.30u l=1.00u ng=1
MNI_N DI_N D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPI_N DI_N D VDD VDD sg13_lv_pmos m=1 w=0.30u l=1.00u ng=1
* master predischarge
MNW0 M CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=1.50u ng=1
MNW1 M_N CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=1.50u ng=1
* master sense amplifier
MNM0 M M_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MNM1 M_N M VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPM0 M M_N MS VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MPM1 M_N M MS_N VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MPM2 MS VSS MS_N VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* master DPUN: M rises on DI_N low, M_N on DI low
MPD_N MS DI_N MZ VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
MPD MS_N DI MZ VDD sg13_lv_pmos m=1 w=0.80u l=0.13u ng=1
* master foot
MPMF MZ CLK VDD VDD sg13_lv_pmos m=1 w=1.20u l=0.13u ng=1
* slave precharge
MPC0 R CLK VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MPC1 R_N CLK VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
* slave sense amplifier
MP0 R R_N VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MP1 R_N R VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN0 R R_N S VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN1 R_N R S_N VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MN2 S VDD S_N VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* slave DPDN: R falls on M_N, R_N on M
MNM_N S M_N Z VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MNM S_N M Z VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
* slave foot
MNF Z CLK VSS VSS sg13_lv_nmos m=1 w=0.90u l=0.13u ng=1
* output inverters: Q = !R_N, Q_N = !R
MNQ Q R_N VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MPQ Q R_N VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
MNQ_N Q_N R VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MPQ_N Q_N R VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
.ENDS
