* wiring_pair: capacitors in the forms Magic writes, for python -m sabl.wiring
* Y: 0.2 + 0.05 + 0.3 = 0.55 fF; Y_N: 0.05 + 0.25 + 0.2 + 0.0485 = 0.5485 fF; S: 0.4 fF; S_N: 0.5 fF

.subckt wiring_pair Y Y_N VDD VSS
X0 s Y_N Y VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
Cw0 Y VDD 2e-16
Cw1 Y Y_N 5e-17
Cw2 VSS Y 0.3f
Cw3 Y_N VDD 250a
Cw4 Y_N s_n 2.0e-16
Cw5 VSS Y_N 48.49999a
Cw6 s VDD 4e-16
Cw7 s_n VSS 3e-16
.ends wiring_pair
