# sabl_and2n_1 in its S3 form with a legal expression that leaves out the one level where that
# form goes wrong: A at the spacer with B_N high. The cell sees that level, so the branch check
# must refuse to run rather than pass.

style = "n-type"
clock = "CLK"
legal = "!(A & A_N) & !(B & B_N) & (A | A_N | !B_N)"

[branches]
Y = "(A_N & B) | B_N"
Y_N = "A & B"
