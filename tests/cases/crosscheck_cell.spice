* crosscheck_cell: falling output Y over the inner nets s and z, for the hand count
* counted wiring: Y 1 fF to VSS, s 0.5 fF to VDD; Y-s and s-z join two charged nets and are not counted

.subckt crosscheck_cell A Y Y_N VDD VSS
X0 Y A s VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X1 Y_N Y VDD VDD sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=0.5u l=0.13u pre_layout=0
X2 s A z VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
Cw0 Y VSS 1f
Cw1 Y s 2f
Cw2 s VDD 0.5f
Cw3 s z 3e-16
.ends crosscheck_cell
