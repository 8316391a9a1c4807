* guetra_bias: starving bias pair (vbn, vbp) for every unit cell, from IREF = 1 uA (from outside).
* Low-voltage cascoded NMOS mirror (Sooch style): IREF's node is the fingers' gate (and vbn), the cascode
* holds the fingers' drain (d) at a fixed low voltage in both ranges, so the finger VDS, hence the current
* ratio, does not move with RANGE. IREF's diode carries 1 uA in both ranges (R4): on fine (rng=0) one
* finger of 0.42/0.5 takes it, on coarse (rng=1) four fingers share it (three of them 0.55 wide, see below),
* so every unit starver finger (0.42/0.5) carries about 1/4.9 of its fine current; gm stays about that of 1 uA.
* vbp: a replica of the switched finger array (1 uA in both ranges) feeds a PMOS diode array of 1.0/0.5
* fingers switched the same way (1 on fine, 4 on coarse). vcas: another replica PMOS array (1 uA) into a
* long diode. Static: 1 (IREF) + 1 (vbp) + 1 (vcas) = 3 uA. Finger switches are series NMOS in the drains
* (no DC across them: a few mV), so every finger's gate load stays on its node in both ranges.
.subckt guetra_bias IREF rng vbn vbp VDD VSS
* ---- IREF diode: cascode (lvt, so d keeps about 0.2 V of headroom at ss_cold) over four fingers ----
XMC IREF vcas d VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fine finger, always on (same 0.42/0.5 as a unit starver finger)
XF1 d IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* coarse fingers 2..4: drain switches closed by rng. Each is 0.55 wide (not 0.42): the coarse fingers sum to
* 4.93x the fine finger, which makes up for the unit's delay share that does not scale with the current
* (gate delays and the switch's sharing tail), so the delay ratio, not the current ratio, is 4.00 at tt
XF2 d2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSF2 d2 rng d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF3 d3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSF3 d3 rng d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF4 d4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSF4 d4 rng d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vbn is IREF's node through an always-on NMOS (a few kohm, no DC): the decap below filters the units' kicks
XRN IREF VDD vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- vbp branch: replica finger array (about 1 uA in both ranges) straight into the PMOS diode; no cascode here,
* so vbp (hence vcas, hence the IREF cascode) starts up from IREF alone: with a cascode gated by vcas the loop
* vcas -> MC2 -> vbp -> Q -> vcas had a zero-current state at power-up ----
XR1 vbp IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 r2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSR2 r2 rng vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 r3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSR3 r3 rng vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4 r4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XSR4 r4 rng vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS diode array, fingers 1.0/0.5 equal to the unit's PMOS starver fingers; 1 on fine, 4 on coarse
XP1 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 p2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 p2 rng vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 p3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 p3 rng vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 p4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP4 p4 rng vbp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- vcas: replica PMOS array (1 uA in both ranges) into a long diode: vcas = Vgs(0.42/2 at 1 uA) ----
XQ1 vcas vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2 q2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSQ2 q2 rng vcas VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ3 q3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSQ3 q3 rng vcas VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ4 q4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSQ4 q4 rng vcas VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long diode: about 60 mV more than a 0.42/0.5 finger's Vgs, plus the lvt cascode's lower Vgs, sets d near 0.2 V
XMV vcas vcas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- decoupling (kit MOS capacitors): hold vbn and vbp against the units' switching kicks ----
* about 75 fF each: the units' starver gates (about 0.9 pF on vbn for 140 units) already hold vbn, and the
* node-side switches leave no net kick; more decap would slow the settling past 1 us
XCN VSS vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCP VDD vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends guetra_bias
