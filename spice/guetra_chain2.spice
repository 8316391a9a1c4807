* guetra_chain2: 2 unit cells in series, built from two guetra_chain1 (no dummies; see guetra_line2).
.subckt guetra_chain2 in out clrb vbn vbp VDD VSS
X1 in mid clrb vbn vbp VDD VSS guetra_chain1
X2 mid out clrb vbn vbp VDD VSS guetra_chain1
.ends guetra_chain2
