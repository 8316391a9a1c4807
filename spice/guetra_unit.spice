* guetra_unit: non-inverting current-starved unit delay (one LSB).
* A rising step on `in` (the conversion edge) reaches `out` one unit later. The lines carry a step,
* held high until clear, so only the rising edge is starved. Two starved nodes (R7), both NMOS-starved:
*   a: idle high, falls on `in` rising (starver on vbn); sensed by x = NOR(a, clr), rises
*   c: idle high, falls on x rising (starver on vbn); sensed by a plain inverter: out rises
* Each sensing gate has a trip point set by its own devices, not by the starving current, so 4x less
* current gives 4x the ramp time. The switch sits on the node side, so the starver's drain (ma, mc)
* returns to 0 V after each edge and no net charge kicks vbn; the trip points lie below VDD - Vt(switch),
* where the switch is linear, so its current-dependent VGS does not move the delay.
* vbp is not used here (see the design notes: a PMOS-starved node with a node-side switch moved the
* delay ratio to 3.4, and a rail-side switch kicks vbp); the port is kept for the architecture's pin list.
* clr (active high) forces x low: c is restored high through mp_c, out goes low; the next unit's `in`
* falls with this out and restores a through mp_a.
.subckt guetra_unit in out clr vbn vbp VDD VSS
* ---- starved node a ----
* restore and keeper of a while in is low; L=0.6 keeps its off-leakage at ff_hot (125 C) far below the
* coarse starving current (with L=0.15 the leak slowed coarse and moved the ratio to 5.2 at ff_hot)
XMPA a in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* node-side switch, lvt: stays linear at the trip point down to ss_cold (VDD - Vt well above the trip)
XMNA a in ma VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS starver: 5 fingers equal to the bias diode finger (0.42/0.5), 1.05 um2: fingers of the
* diode's own width, since one 2.1 um device moved the delay by 8% (narrow-width effect)
XSA1 ma vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA2 ma vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA3 ma vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA4 ma vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA5 ma vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a's capacitance (MOS cap, inverted over a's swing): trims the unit delay to 1.00 ns at tt inside the
* converter (L = 0.35; the 8-unit line of the lsb_ratio bench then reads 0.95 ns, see design notes)
XCA VSS a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- sense a: x = NOR(a, clr); strong series PMOS for a fast rising x (the critical edge) ----
XMPX1 xp clr VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPX2 x a xp VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNX1 x a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNX2 x clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- starved node c ----
* restore and keeper of c while x is low (waiting, and at clear); L=0.6 for low leakage, as mp_a
XMPC c x VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* node-side switch, lvt, as for a
XMNC c x mc VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* starver of c: 5 fingers 0.42/0.5, as for a
XSC1 mc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSC2 mc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSC3 mc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSC4 mc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSC5 mc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* c's capacitance, as a's
XCC VSS c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- sense c: out = not c, strong PMOS for the rising out; drives the next unit's in (two small gates) ----
XMPO out c VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNO out c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends guetra_unit
