* guetra_chain8: 8 unit cells in series, built from two guetra_chain4 (no dummies; see guetra_line8).
.subckt guetra_chain8 in out clrb vbn vbp VDD VSS
X1 in mid clrb vbn vbp VDD VSS guetra_chain4
X2 mid out clrb vbn vbp VDD VSS guetra_chain4
.ends guetra_chain8
