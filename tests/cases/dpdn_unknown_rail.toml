# A function description of sabl_xor2n_1 whose Y names a rail the cell does not have

style = "n-type"
clock = "CLK"
legal = "!(A & A_N) & !(B & B_N)"

[branches]
Y = "(A & B) | (C & B_N)"
Y_N = "(A & B_N) | (A_N & B)"
