# sabl_xor2p_1 with the branches of Y and Y_N exchanged, an XNOR view of the XOR. The branch
# check must fail both ways: Y's branch is true where S is open, Y_N's false where S_N conducts.

style = "p-type"
clock = "CLK_N"
legal = "(A | A_N) & (B | B_N)"

[branches]
Y = "(!A_N & !B_N) | (!A & !B)"
Y_N = "(!A_N & !B) | (!A & !B_N)"
