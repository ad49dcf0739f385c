# sabl_xor2p_1's branches with the n-type clock named. The foot is gated by CLK_N, so the branch
# check must refuse to run.

style = "p-type"
clock = "CLK"
legal = "(A | A_N) & (B | B_N)"

[branches]
Y = "(!A_N & !B) | (!A & !B_N)"
Y_N = "(!A_N & !B_N) | (!A & !B)"
