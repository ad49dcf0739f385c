# A function description of sabl_xor2n_1 whose Y_N cannot be parsed

style = "n-type"
clock = "CLK"
legal = "!(A & A_N) & !(B & B_N)"

[branches]
Y = "(A & B) | (A_N & B_N)"
Y_N = "(A & B_N) | & (A_N & B)"
