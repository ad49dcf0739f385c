# sabl_xor2p_1 whose Y branch takes A high in one path, so it stops conducting when A falls
style = "p-type"
clock = "CLK_N"
legal = "(A | A_N) & (B | B_N)"

[branches]
Y = "(!A_N & !B) | (A & !B_N)"
Y_N = "(!A_N & !B_N) | (!A & !B)"
