* guetra_unit: non-inverting current-starved unit delay (one LSB).
* A rising step on `in` (the conversion edge) reaches `out` one unit later; the lines carry a step, held
* high until clear, so only the rising edge is starved. One starved node a, NMOS-starved (R7):
*   a idles high (restore PMOS, gate in). When in rises, the switch connects the starver's drain s to m,
*   the cascode's source; the cascode holds m and s (V3), so a falls at the starver's current from just
*   below VDD (the charge-sharing step onto m and s) to the trip point of out = NOR(a, clr).
* The NOR's trip point is set by its own devices, not by the current, so 4x less current is 4x the ramp.
* vbn is the starver's gate bias; vbp carries the cascode's gate bias (made by guetra_bias), so that s sits
* near the bias fingers' own drain voltage.
* clr (active high) forces out low; the next unit's in falls with it and restores its a.
.subckt guetra_unit in out clr vbn vbp VDD VSS
* restore and keeper of a while in is low; L=0.35 keeps its off-leakage at 125 C far below the coarse current
XMP a in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode on the node side (finger 0.45/0.5, as the bias cascode): holds m, hence the starver's drain s
* through the closed switch, near the bias fingers' drain (V3); idle, it isolates a from m and s, so the
* switch's charge-sharing step takes only the small m and s charge, not a's
XMK a vbp m VSS sky130_fd_pr__nfet_01v8 w=1.35 l=0.5 nf=3 ad=0.2 as=0.2 pd=2.5 ps=2.5
* switch, lvt, between the cascode and the starver: its source sits at the starver's drain (a few hundred
* mV), so with in high it is deep in the linear region and adds no current-dependent VGS
XMS m in s VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* starver: 3 fingers of 0.45/1.8, identical to the bias's reference fingers (mirror ratio 3, so 3 uA fine,
* 0.75 uA coarse); 2.43 um2 in strong inversion on fine (V2)
XMN s vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1.35 l=1.8 nf=3 ad=0.2 as=0.2 pd=2.5 ps=2.5
* out = NOR(a, clr): series PMOS 0.84/0.15 for a quick rising out (the edge that starts the next unit)
XPC xp clr VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPA out a xp VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA out a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC out clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends guetra_unit
