# sabl_xor2p_1 clocked on CLK, a pin its schematic does not have (it has CLK_N)
style = "p-type"
clock = "CLK"
legal = "(A | A_N) & (B | B_N)"

[branches]
Y = "(!A_N & !B) | (!A & !B_N)"
Y_N = "(!A_N & !B_N) | (!A & !B)"
