# sabl_xor2p_1 whose Y_N branch names C_N, a rail the schematic does not have
style = "p-type"
clock = "CLK_N"
legal = "(A | A_N) & (B | B_N)"

[branches]
Y = "(!A_N & !B) | (!A & !B_N)"
Y_N = "(!A_N & !C_N) | (!A & !B)"
