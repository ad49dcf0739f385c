# Hand-worked input sequences for the sabl_xor2p_1 model, one step every 2 ns.
#
# RO inputs: both rails high at the spacer, one rail falls in evaluation. Branches on the falling
# rails: Y rises on (!A_N & !B) | (!A & !B_N), Y_N on (!A_N & !B_N) | (!A & !B). Both rails are low
# while CLK_N is high. Each step sets the inputs it names, the others keep their level, and expect
# gives both rails after the step.

[[sequence]]
name = "power-up, then predischarge and evaluation"
steps = [
  { set = "A=x A_N=x B=x B_N=x CLK_N=x", expect = "Y=x Y_N=x" },
  { set = "CLK_N=1", expect = "Y=0 Y_N=0" },
  { set = "A=1 A_N=1 B=1 B_N=1", expect = "Y=0 Y_N=0" },
  { set = "CLK_N=0", expect = "Y=0 Y_N=0" },
  { set = "A_N=0 B_N=0", expect = "Y=0 Y_N=1" },
]

[[sequence]]
name = "inputs fall before CLK_N"
steps = [
  { set = "CLK_N=1 A=1 A_N=1 B=1 B_N=1", expect = "Y=0 Y_N=0" },
  { set = "A_N=0 B=0", expect = "Y=0 Y_N=0" },
  { set = "CLK_N=0", expect = "Y=1 Y_N=0" },
  { set = "CLK_N=1 A_N=1 B=1", expect = "Y=0 Y_N=0" },
]

[[sequence]]
name = "one pair alone does not decide"
steps = [
  { set = "CLK_N=1 A=1 A_N=1 B=1 B_N=1", expect = "Y=0 Y_N=0" },
  { set = "CLK_N=0 A=0", expect = "Y=0 Y_N=0" },
  { set = "B_N=0", expect = "Y=1 Y_N=0" },
]

[[sequence]]
name = "unset A while B_N has fallen"
steps = [
  { set = "CLK_N=1 A=1 A_N=1 B=1 B_N=1", expect = "Y=0 Y_N=0" },
  { set = "CLK_N=0", expect = "Y=0 Y_N=0" },
  { set = "A=x B_N=0", expect = "Y=x Y_N=0" },
  { set = "A=0", expect = "Y=x Y_N=0" },
  { set = "CLK_N=1 A=1 B_N=1", expect = "Y=0 Y_N=0" },
  { set = "CLK_N=0 A=0 B_N=0", expect = "Y=1 Y_N=0" },
]

[[sequence]]
name = "unset A_N before CLK_N falls"
steps = [
  { set = "CLK_N=1 A=1 A_N=1 B=1 B_N=1", expect = "Y=0 Y_N=0" },
  { set = "A_N=x B=0", expect = "Y=0 Y_N=0" },
  { set = "CLK_N=0", expect = "Y=x Y_N=0" },
]

[[sequence]]
name = "a floating input reads as unknown"
steps = [
  { set = "CLK_N=1 A=1 A_N=1 B=1 B_N=1", expect = "Y=0 Y_N=0" },
  { set = "CLK_N=0 A_N=0 B=z", expect = "Y=x Y_N=0" },
]

[[sequence]]
name = "decision held while inputs change"
steps = [
  { set = "CLK_N=1 A=1 A_N=1 B=1 B_N=1", expect = "Y=0 Y_N=0" },
  { set = "CLK_N=0 A_N=0 B=0", expect = "Y=1 Y_N=0" },
  { set = "B=1 B_N=0", expect = "Y=1 Y_N=0" },
  { set = "A=x", expect = "Y=1 Y_N=0" },
  { set = "A=0 A_N=1 B=0 B_N=1", expect = "Y=1 Y_N=0" },
  { set = "CLK_N=1 A=1 B=1", expect = "Y=0 Y_N=0" },
]

[[sequence]]
name = "unknown clock"
steps = [
  { set = "CLK_N=1 A=1 A_N=1 B=1 B_N=1", expect = "Y=0 Y_N=0" },
  { set = "CLK_N=x", expect = "Y=0 Y_N=0" },
  { set = "CLK_N=1 A_N=0 B_N=0", expect = "Y=0 Y_N=0" },
  { set = "CLK_N=x", expect = "Y=0 Y_N=x" },
  { set = "CLK_N=0", expect = "Y=0 Y_N=x" },
  { set = "CLK_N=1", expect = "Y=0 Y_N=0" },
  { set = "CLK_N=0", expect = "Y=0 Y_N=1" },
  { set = "CLK_N=x", expect = "Y=0 Y_N=x" },
  { set = "CLK_N=1 A_N=1 B_N=1", expect = "Y=0 Y_N=0" },
  { set = "CLK_N=z", expect = "Y=0 Y_N=0" },
  { set = "A=x B=0", expect = "Y=0 Y_N=x" },
]
