# Hand-worked input sequences for the sabl_xor2n_1 model, one step every 2 ns.
#
# Branches: Y falls on (A & B) | (A_N & B_N), Y_N on (A & B_N) | (A_N & B). Each step sets the
# inputs it names, the others keep their level, and expect gives both rails after the step.

[[sequence]]
name = "power-up, then precharge and evaluation"
steps = [
  { set = "A=x A_N=x B=x B_N=x CLK=x", expect = "Y=x Y_N=x" },
  { set = "CLK=0", expect = "Y=1 Y_N=1" },
  { set = "A=0 A_N=0 B=0 B_N=0", expect = "Y=1 Y_N=1" },
  { set = "CLK=1", expect = "Y=1 Y_N=1" },
  { set = "A=1 B_N=1", expect = "Y=1 Y_N=0" },
]

[[sequence]]
name = "unset A while B_N is set"
steps = [
  { set = "CLK=0 A=0 A_N=0 B=0 B_N=0", expect = "Y=1 Y_N=1" },
  { set = "CLK=1", expect = "Y=1 Y_N=1" },
  { set = "A=x B_N=1", expect = "Y=1 Y_N=x" },
  { set = "A=1", expect = "Y=1 Y_N=x" },
  { set = "CLK=0 A=0 B_N=0", expect = "Y=1 Y_N=1" },
  { set = "CLK=1 A=1 B_N=1", expect = "Y=1 Y_N=0" },
]

[[sequence]]
name = "unset A_N before the clock rises"
steps = [
  { set = "CLK=0 A=0 A_N=0 B=0 B_N=0", expect = "Y=1 Y_N=1" },
  { set = "A_N=x B=1", expect = "Y=1 Y_N=1" },
  { set = "CLK=1", expect = "Y=1 Y_N=x" },
]

[[sequence]]
name = "a floating input reads as unknown"
steps = [
  { set = "CLK=0 A=0 A_N=0 B=0 B_N=0", expect = "Y=1 Y_N=1" },
  { set = "CLK=1 A=1 B=z", expect = "Y=x Y_N=1" },
]

[[sequence]]
name = "decision held while inputs change"
steps = [
  { set = "CLK=0 A=0 A_N=0 B=0 B_N=0", expect = "Y=1 Y_N=1" },
  { set = "CLK=1 A=1 B=1", expect = "Y=0 Y_N=1" },
  { set = "B=0 B_N=1", expect = "Y=0 Y_N=1" },
  { set = "A=x", expect = "Y=0 Y_N=1" },
  { set = "A=0 A_N=1 B=1 B_N=0", expect = "Y=0 Y_N=1" },
  { set = "CLK=0 A_N=0 B=0", expect = "Y=1 Y_N=1" },
]

[[sequence]]
name = "unknown clock"
steps = [
  { set = "CLK=0 A=0 A_N=0 B=0 B_N=0", expect = "Y=1 Y_N=1" },
  { set = "CLK=x", expect = "Y=1 Y_N=1" },
  { set = "CLK=0 A=1 B=1", expect = "Y=1 Y_N=1" },
  { set = "CLK=x", expect = "Y=x Y_N=1" },
  { set = "CLK=1", expect = "Y=x Y_N=1" },
  { set = "CLK=0", expect = "Y=1 Y_N=1" },
  { set = "CLK=1", expect = "Y=0 Y_N=1" },
  { set = "CLK=x", expect = "Y=x Y_N=1" },
  { set = "CLK=0 A=0 B=0", expect = "Y=1 Y_N=1" },
  { set = "CLK=z", expect = "Y=1 Y_N=1" },
  { set = "A=x B=1", expect = "Y=x Y_N=1" },
]
