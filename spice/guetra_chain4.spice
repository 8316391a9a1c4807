* guetra_chain4: 4 unit cells in series, built from two guetra_chain2 (no dummies; see guetra_line4).
.subckt guetra_chain4 in out clrb vbn vbp VDD VSS
X1 in mid clrb vbn vbp VDD VSS guetra_chain2
X2 mid out clrb vbn vbp VDD VSS guetra_chain2
.ends guetra_chain4
