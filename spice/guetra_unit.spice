* guetra_unit: non-inverting current-starved unit delay (one LSB), 10 device instances.
* A rising step on `in` (the conversion edge) reaches `out` one unit later; the lines carry a step, held high
* until clear, so only the rising edge is starved. One starved node a, NMOS-starved (R7):
*   a idles high (restore PMOS, gate in). When in rises, the switch joins the starver's drain s to m, the
*   cascode's source; a then falls through the cascode at the starver's current, from just below VDD (after
*   the charge-sharing step onto m and s) to the trip point of out = NOR(a, clr): a timed window of about
*   1 V at tt (the unit bench prints it).
* The NOR's trip point is set by its own devices, not by the current, so 4x less current is about 4x the ramp.
* vbn is the starvers' gate bias. vbp carries the cascode's gate bias (made by guetra_bias): the cascode holds
* the starver's drain near the bias fingers' drain while a falls, so the drain does not swing with a (V3).
* clr (active high) forces out low; the next unit's in falls with it and restores its a.
.subckt guetra_unit in out clr vbn vbp VDD VSS
* restore and keeper of a while in is low. L=0.75: its off-leakage at 125 C stays far below the coarse current,
* and its channel charge, left on a as in rises, lifts a's start by the same charge in both ranges; the delay
* ratio's spread over the corners follows this L (lsb_ratio: L=0.35 3.73-4.31 with the earlier replica, L=0.75 3.83-4.15, L=1
* 3.78-4.02 with a 1.23 ns LSB; design notes)
XMP a in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.75 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode, three fingers of 0.45/0.5 (the bias's cascode finger, at the same current a finger): idle, it
* holds m near vbp - Vt and keeps a apart from m and s
XMK a vbp m VSS sky130_fd_pr__nfet_01v8 w=1.35 l=0.5 nf=3 ad=0.2 as=0.2 pd=2.5 ps=2.5
* switch, lvt, between the cascode and the starvers: its source sits at the starvers' drain (0.2-0.4 V),
* so with in high it is deep in the linear region and adds no current-dependent VGS
XMS m in s VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* starver: three separate devices identical to the bias's reference finger (0.45/1.8), mirror ratio 3:
* 3 uA on fine, 0.75 uA on coarse; 2.43 um2 in all (V2). Separate devices, not one nf=3 device: the kit
* scales a device's corner threshold shift by its total width, so only equal widths mirror 4.00x at
* every corner (one nf=3 device read 3.81x at ss_cold, 4.13x at ff_hot)
XMN1 s vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMN2 s vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMN3 s vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* out = NOR(a, clr). The clr PMOS is wide (it loads only clr) so the a-side PMOS (0.84, a's load) sees a
* stiff source and out rises quickly (the edge that starts the next unit); minimum NMOS
XPC xp clr VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA out a xp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA out a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC out clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends guetra_unit
