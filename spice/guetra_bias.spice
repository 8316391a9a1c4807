* guetra_bias: starving bias (vbn) and the units' cascode gate bias (vbp), from IREF = 1 uA (from outside).
* IREF's diode (XN0) carries 1 uA in both ranges (R4). A gain of 2 in front of the reference array: two
* copies of XN0 (XN1, XN2) pull 2 uA from a PMOS diode (XP0), and its mirror (XP1) pushes 2 uA into vbn,
* the drain of the reference array (each finger a diode through its cascode). The array is four identical
* fingers of 0.45/1.8 (the unit starver's device), 1 on fine (rng=0), 4 on coarse (rng=1), so every unit
* starver (3 such devices) carries 2 uA on fine and 0.5 uA on coarse: 6 and 1.5 uA a unit, 4.00x by identical fingers, no trim by width (V7). In a layout
* the four fingers are common-centroid (V8). The gain of 2 sets only the LSB's size (it is common to both
* ranges); it doubles the current that charges vbn's load (the converter's starver gates), which sets the
* settling after power-up.
* Each finger has its own cascode (0.45/0.18, gate vbp), the unit's cascode device, so each reference finger's
* drain sits a little above a unit starver's drain. Fingers 2..4 are switched in by series NMOS above their
* cascodes (no DC across the switches). vbn is the array's drain node itself: the earlier always-on NMOS
* between them (gate VDD) was nearly off at ss_cold with vbn at 0.8 V and held power-up 13.7% off at 2.95 us.
* vbp, the units' cascode gate: about 0.6 uA on fine (XP2 + XP3), a sixteenth on
* coarse (XP2; XP3 switched off by XQ3), into a long NMOS diode.
* Static: 1 (IREF) + 2 (XP0) + 2 (array) + 0.6 (vbp) = 5.6 uA on fine, 5.1 uA on coarse (bias bench: about 5.6
* at tt, 5.5 at ss_cold). Nothing is self-biased and there is no amplifier: no stability or start-up row.
.subckt guetra_bias IREF rng vbn vbp VDD VSS
* ---- gain of 2: IREF's diode and two copies of it (1.0/4 each: 4 um2 for matching, a low IREF pin) ----
XN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 pg IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 pg IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS mirror 1:1 at 2 uA (2/4 each: 8 um2, a matched copy)
XP0 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 vbn pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- reference array ----
XMC1 vbn vbp d1 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XF1 d1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XS2 vbn rng c2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 c2 vbp d2 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XF2 d2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XS3 vbn rng c3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC3 c3 vbp d3 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XF3 d3 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XS4 vbn rng c4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC4 c4 vbp d4 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XF4 d4 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* ---- vbp: legs of XP0's current into a long NMOS diode (two 0.42/16 in series on one gate, strong
* inversion; one 0.42/16 left the starvers in triode on fine), about 0.6 uA on fine and 0.125 uA on coarse, so
* that vbp follows the range as the units' cascode VGS does. XP3's width is the ratio's trim: the starver's
* drain, and so the charge that s takes from a at the switch's step, is higher on fine (lsb_ratio at tt:
* XP3 1.0 3.98, 2.0 4.03 on earlier sizes; 1.9 with the final unit: 3.96 with the lines' inverter
* driver, 3.895 / 3.878 / 4.011 at tt / ss_cold / ff_hot once the driver and the a path became unit cells;
* design notes) ----
XP2 vbp pg VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3 p3 pg VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=16 ad=0.551 as=0.551 pd=4.38 ps=4.38
XQ3 vbp rng p3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV vbp vbp xv VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW xv vbp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vbp: a small kit MOS capacitor (3x3.7 um, about 0.09 pF) against coupling; the units' cascode gates are most
* of its capacitance. 3x3 until the dummy loads' cascode gates left vbp (16 units, about 17 fF with their
* wiring): 3.7 gives that back, and each stage's weight error in the whole converter at ss_cold with it (fine,
* the code benches' calibration, dev) is at most +0.112 LSB (+0.137 with 3x3, +0.117 before the change;
* docs/design-notes.md, seventh cut)
XCP VSS vbp VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3.7 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends guetra_bias
