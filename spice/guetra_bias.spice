* guetra_bias: starving bias (vbn) and the units' cascode gate bias (vbp), from IREF = 1 uA (from outside).
* IREF's node is vbn, the gate of the reference array: four identical fingers of 0.45/1.8 (the unit
* starver's finger), 1 on fine (rng=0), 4 on coarse (rng=1), so every unit starver (3 such fingers)
* carries 3 uA on fine and 0.75 uA on coarse: 4.00x by identical fingers, no trim by width (V7).
* A cascode (gate vbp, finger 0.45/0.5 as the unit's cascode) holds the fingers' common drain d near the
* units' starver drains, so the mirror ratio does not move with RANGE (R4). IREF's diode carries 1 uA
* in both ranges. Finger switches are series NMOS in the drains (no DC across them), so every finger's
* gate load stays on vbn in both ranges. In a layout the four fingers are common-centroid (V8).
* vbp: a replica of the switched array (1 uA in both ranges) feeds a PMOS mirror into a long diode.
* Static: 1 (IREF) + 1 (replica) + 1 (vbp diode) = 3 uA.
.subckt guetra_bias IREF rng vbn vbp VDD VSS
* ---- reference array ----
XMC IREF vbp d VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.5 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XF1 d vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XF2 d2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XS2 d2 rng d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF3 d3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XS3 d3 rng d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF4 d4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XS4 d4 rng d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* IREF's node is vbn
XRN IREF VDD vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- vbp: replica array (1 uA in both ranges) into a PMOS mirror, then a long NMOS diode ----
XR1 pg vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XR2 r2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XT2 r2 rng pg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 r3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XT3 r3 rng pg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4 r4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XT4 r4 rng pg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPM vbp pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV vbp vbp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends guetra_bias
