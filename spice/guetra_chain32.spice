* guetra_chain32: 32 unit cells in series, built from two guetra_chain16 (no dummies; see guetra_line32).
.subckt guetra_chain32 in out clrb vbn vbp VDD VSS
X1 in mid clrb vbn vbp VDD VSS guetra_chain16
X2 mid out clrb vbn vbp VDD VSS guetra_chain16
.ends guetra_chain32
