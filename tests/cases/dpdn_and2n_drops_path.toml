# sabl_and2n_1 with Y's path through the pass gate left out. The branch check must fail:
# Y's branch is false where S joins the foot.

style = "n-type"
clock = "CLK"
legal = "!(A & A_N) & !(B & B_N)"

[branches]
Y = "A_N & B"
Y_N = "A & B"
