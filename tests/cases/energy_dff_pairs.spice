* sabl_dff_1 wiring only, every judged and mirrored pair balanced; tests plant one imbalance at a time
.subckt sabl_dff_1 D D_N CLK Q Q_N VDD VSS
Cw0 Q VSS 1.2e-15
Cw1 Q_N VSS 1.2e-15
Cw2 Q Q_N 1e-16
Cw3 m VSS 8e-16
Cw4 m_n VSS 8e-16
Cw5 r VSS 1e-15
Cw6 r_n VSS 1e-15
Cw7 di VSS 6e-16
Cw8 di_n VSS 6e-16
Cw9 ms VSS 4e-16
Cw10 ms_n VSS 4e-16
Cw11 s VSS 5e-16
Cw12 s_n VSS 5e-16
Cw13 CLK VSS 3e-16
.ends sabl_dff_1
