# Hand-worked input sequences for the sabl_and2n_1 model, one step every 2 ns (review case S3).
#
# Each rail is the OR of the paths drawn in its own DPDN: Y falls on (A_N & B) | ((A | A_N) & B_N),
# so its path through the pass gate waits for A or A_N as well as B_N; Y_N falls on A & B. RZ
# inputs: both rails low at the spacer, one rail rises in evaluation.

[[sequence]]
name = "A_N high and B at the spacer leave Y high"
steps = [
  { set = "CLK=0 A=0 A_N=0 B=0 B_N=0", expect = "Y=1 Y_N=1" },
  { set = "CLK=1", expect = "Y=1 Y_N=1" },
  { set = "A_N=1", expect = "Y=1 Y_N=1" },
  { set = "B=1", expect = "Y=0 Y_N=1" },
  { set = "CLK=0 A_N=0 B=0", expect = "Y=1 Y_N=1" },
]

[[sequence]]
name = "B_N high waits for A"
steps = [
  { set = "CLK=0 A=0 A_N=0 B=0 B_N=0", expect = "Y=1 Y_N=1" },
  { set = "CLK=1 B_N=1", expect = "Y=1 Y_N=1" },
  { set = "A=1", expect = "Y=0 Y_N=1" },
  { set = "CLK=0 A=0 B_N=0", expect = "Y=1 Y_N=1" },
]

[[sequence]]
name = "A and B high: Y_N falls"
steps = [
  { set = "CLK=0 A=0 A_N=0 B=0 B_N=0", expect = "Y=1 Y_N=1" },
  { set = "CLK=1 A=1", expect = "Y=1 Y_N=1" },
  { set = "B=1", expect = "Y=1 Y_N=0" },
  { set = "A=0 A_N=1", expect = "Y=1 Y_N=0" },
  { set = "CLK=0 A_N=0 B=0", expect = "Y=1 Y_N=1" },
]

[[sequence]]
name = "unset A with B_N high"
steps = [
  { set = "CLK=0 A=0 A_N=0 B=0 B_N=0", expect = "Y=1 Y_N=1" },
  { set = "CLK=1 B_N=1", expect = "Y=1 Y_N=1" },
  { set = "A=x", expect = "Y=x Y_N=1" },
]
