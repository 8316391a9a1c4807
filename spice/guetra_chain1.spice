* guetra_chain1: one unit cell, the leaf of the binary chains (no dummies; see guetra_line1).
.subckt guetra_chain1 in out clrb vbn vbp VDD VSS
X1 in out clrb vbn vbp VDD VSS guetra_unit
.ends guetra_chain1
