* guetra_chain64: 64 unit cells in series, built from two guetra_chain32 (no dummies; see guetra_line64).
.subckt guetra_chain64 in out clrb vbn vbp VDD VSS
X1 in mid clrb vbn vbp VDD VSS guetra_chain32
X2 mid out clrb vbn vbp VDD VSS guetra_chain32
.ends guetra_chain64
