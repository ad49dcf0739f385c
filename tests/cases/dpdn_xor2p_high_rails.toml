# sabl_xor2p_1 with its branches written on the high rails, as an n-type cell's would be. A PMOS
# conducts on the falling rail, so the branch check must refuse it.

style = "p-type"
clock = "CLK_N"
legal = "(A | A_N) & (B | B_N)"

[branches]
Y = "(A_N & B) | (A & B_N)"
Y_N = "(A_N & B_N) | (A & B)"
