# A function description of sabl_xor2n_1 whose branches table is missing

style = "n-type"
clock = "CLK"
legal = "!(A & A_N) & !(B & B_N)"
