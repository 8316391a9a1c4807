* guetra_unit: non-inverting current-starved unit delay (one LSB), 11 device instances.
* A rising step on `in` (the conversion edge) reaches `out` one unit later; the lines carry a step, held high
* until clear, so only the rising edge is starved. One starved node a, NMOS-starved (R7):
*   a idles high (restore PMOS, gate in). When in rises, the switch joins the starver's drain s to m, the
*   cascode's source; a then falls through the cascode at the starver's current, from just below VDD (after
*   the charge-sharing step onto m and s) to the trip point of out = NOR(a, clr): a timed window of 1.56 V
*   fine and 1.44 V coarse at tt (the unit bench prints it).
* The NOR's trip point is set by its own devices, not by the current, so 4x less current is about 4x the ramp.
* vbn is the starvers' gate bias. vbp carries the cascode's gate bias (made by guetra_bias): the cascode holds
* the starver's drain near the bias fingers' drain while a falls, so the drain does not swing with a (V3).
* clr (active high) forces out low; the next unit's in falls with it and restores its a.
* The 11th device (XMQ) keeps the charge on vbp the same however many units have fired (design notes): without
* it vbp drooped about 100 mV over a conversion and units slowed from about 0.85 to 1.0 ns along a 64-unit line.
.subckt guetra_unit in out clr vbn vbp VDD VSS
* restore and keeper of a while in is low. L=1.35: its gate is most of the previous unit's out load and its
* channel charge, left on a as in rises, lifts a's start; together they set the delay ratio's level over the
* corners and the fine LSB (lsb_ratio with the a-side NMOS at 0.42: L=1.2 4.04-4.13 at 0.93 ns, L=1.35 3.97-4.05 at 1.00 ns, L=1.5
* 3.89-3.97 at 1.08 ns; design notes). Its off-leakage at 125 C stays far below the coarse current.
XMP a in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode, one 0.45/0.18 finger at the starvers' 3 uA (the bias's cascode fingers are the same device at
* 1 uA): idle, it holds m near vbp - Vt and keeps a apart from m and s. Short and single: a fired unit's
* cascode is fully inverted until the clear, and its channel charge (taken from vbp) is a tenth of the
* earlier 1.35/0.5 nf=3 device's; with a single finger the delay ratio moves 0.1 over the corners, not 0.4
XMK a vbp m VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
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
* out = NOR(a, clr). Small a-side devices: the a-side gates are a's load, and a wider PMOS slowed the unit
* more (a's capacitance) than its higher trip point saved. The a-side NMOS (0.46, not the minimum 0.42) is
* the LSB's trim at tt: its gate adds to a and its lower trip point lengthens a's fall, so the converter's
* LSB (stage 1's and stage 7's lines) went from 0.976 to 0.999 ns fine and 3.885 to 4.010 ns coarse
* (calibration at tt, 2 ns largest step), and the 8-unit line's ratio stayed 3.98 (4.04 at ss_cold and
* ff_hot); 0.50 overshot (+5.2%). The clr PMOS is wide (it loads only clr) so the a-side PMOS sees a stiff
* source and out rises quickly (the edge that starts the next unit)
XPC xp clr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA out a xp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA out a VSS VSS sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
XNC out clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* charge keeper of vbp: an NMOS like the cascode (gate vbp), source and drain on out. Idle, out is low and
* its channel is full while the cascode's is nearly empty; fired, out is high and its channel empties onto
* vbp as the cascode's fills from vbp. 0.42/0.15, a little smaller than the cascode: its overlap charge
* adds to the channel's, and this size balanced best (vbp +0.6 mV over a 64-unit line, against +3.6 mV
* with the cascode's own 0.45/0.18; line_kick, design notes unit 23)
XMQ out vbp out VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends guetra_unit
