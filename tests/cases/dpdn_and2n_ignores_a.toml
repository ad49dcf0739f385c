# sabl_and2n_1 with Y written as the complete-input form (review case S3): the pass gate's
# (A | A_N) term is dropped, so Y claims to fall on B_N while A is still at the spacer.
# The branch check must fail: Y's branch is true where S is open.

style = "n-type"
clock = "CLK"
legal = "!(A & A_N) & !(B & B_N)"

[branches]
Y = "(A_N & B) | B_N"
Y_N = "A & B"
