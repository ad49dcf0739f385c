# sabl_and2n_1's branches with a legal expression that admits both rails of A high. There MNA and
# MNA_N join S_N to S, so S_N reaches the foot through the pass gate although Y_N's branch is
# A & B. The branch check must fail at A = A_N = 1, B = 0, B_N = 1.

style = "n-type"
clock = "CLK"
legal = "!(B & B_N)"

[branches]
Y = "(A_N & B) | ((A | A_N) & B_N)"
Y_N = "A & B"
