# sabl_xor2p_1 with its clock left out, which the function reader must refuse
style = "p-type"
legal = "(A | A_N) & (B | B_N)"

[branches]
Y = "(!A_N & !B) | (!A & !B_N)"
Y_N = "(!A_N & !B_N) | (!A & !B)"
