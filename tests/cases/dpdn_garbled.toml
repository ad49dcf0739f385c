# A function description cut short inside its branches table

style = "n-type"
clock = "CLK"
legal = "!(A & A_N) & !(B & B_N)"

[branches]
Y = "(A & B) | (A_N &
