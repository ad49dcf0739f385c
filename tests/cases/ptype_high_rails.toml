# sabl_xor2p_1 with its branches written on the high rails, as for an n-type cell: every branch
# conducts at the RO spacer
style = "p-type"
clock = "CLK_N"
legal = "(A | A_N) & (B | B_N)"

[branches]
Y = "(A & B_N) | (A_N & B)"
Y_N = "(A & B) | (A_N & B_N)"
