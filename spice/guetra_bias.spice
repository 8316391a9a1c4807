* guetra_bias: starving bias (vbn) and the units' cascode gate bias (vbp), from IREF = 1 uA (from outside).
* IREF's node is vbn, the gate of the reference array: four identical fingers of 0.45/1.8 (the unit
* starver's device), 1 on fine (rng=0), 4 on coarse (rng=1), so every unit starver (3 such devices) carries
* 3 uA on fine and 0.75 uA on coarse: 4.00x by identical fingers, no trim by width (V7). IREF's diode carries
* 1 uA in both ranges (R4). In a layout the four fingers are common-centroid (V8).
* Each finger has its own cascode (0.45/0.18, gate vbp), the unit's cascode device (which carries 3 uA to
* the finger's 1 uA), so each reference finger's drain sits a little above a unit starver's drain. Fingers
* 2..4 are switched in by series NMOS above their cascodes (no DC across the switches).
* vbp, the units' cascode gate (carried on the vbp port): one replica finger (1 uA fine, 0.25 uA coarse, the
* current of a reference finger) through a PMOS mirror into a long NMOS diode, so vbp follows the range.
* The starver's drain then sits lower on coarse, where it takes less charge from a at the switch's
* charge-sharing step, which makes up for the sense gate's trip point lying higher on coarse's slower ramp
* (design notes; the drain levels were measured with the earlier 1.35/0.5 nf=3 cascode, 0.31 V fine and
* 0.18 V coarse at tt, and not again with the 0.45/0.18 one).
* Static: 1 (IREF) + 1 (replica) + 1 (vbp diode) = 3 uA fine, 1.5 uA coarse.
.subckt guetra_bias IREF rng vbn vbp VDD VSS
* ---- reference array ----
XMC1 IREF vbp d1 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XF1 d1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XS2 IREF rng c2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 c2 vbp d2 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XF2 d2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XS3 IREF rng c3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC3 c3 vbp d3 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XF3 d3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XS4 IREF rng c4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC4 c4 vbp d4 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XF4 d4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* vbn is IREF's node through an always-on NMOS (a few kohm, no DC)
XRN IREF VDD vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- vbp: one replica finger into a PMOS mirror (1:1), then a long NMOS diode: vbp about 1.19 V fine,
* 0.87 V coarse at tt ----
XR1 pg vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* PMOS mirror 1:1, 1/1 each (L = 1 for a quiet, matched copy)
XPD pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPM vbp pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long diode (0.42/16, strong inversion): vbp = its VGS at 1 uA fine, 0.25 uA coarse
XMV vbp vbp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vbp: a small kit MOS capacitor (3x3 um, about 0.07 pF) against coupling; the units' own gates on vbp are
* most of its capacitance. A fired unit's cascode takes channel charge from vbp until the clear, but the unit's
* keeper (XMQ) gives the same charge back, so no large decap is needed: a 64-unit line moves vbp by about
* +5 mV with this one (+0.6 mV with the earlier 20x19 um, about 3 pF), and the small one lets vbp follow
* IREF at power-up (bias at tt: 2.18 us against 2.64 us with 10x10 um and not settled in 2.95 us with 20x19)
XCP VSS vbp VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends guetra_bias
