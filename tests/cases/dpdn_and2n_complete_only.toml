# sabl_and2n_1's branches with a legal expression that admits complete inputs only. The branch
# check would then never see the spacer, so it must refuse to run.

style = "n-type"
clock = "CLK"
legal = "(A ^ A_N) & (B ^ B_N)"

[branches]
Y = "(A_N & B) | ((A | A_N) & B_N)"
Y_N = "A & B"
