# A function description of sabl_xor2n_1 that gives a branch for Y only

style = "n-type"
clock = "CLK"
legal = "!(A & A_N) & !(B & B_N)"

[branches]
Y = "(A & B) | (A_N & B_N)"
