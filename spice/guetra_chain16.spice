* guetra_chain16: 16 unit cells in series, built from two guetra_chain8 (no dummies; see guetra_line16).
.subckt guetra_chain16 in out clrb vbn vbp VDD VSS
X1 in mid clrb vbn vbp VDD VSS guetra_chain8
X2 mid out clrb vbn vbp VDD VSS guetra_chain8
.ends guetra_chain16
