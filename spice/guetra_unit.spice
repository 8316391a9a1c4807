* guetra_unit: current-starved unit delay (one LSB) with no memory, 11 device instances
* (and three estimated wire loads).
* A rising step on `in` (the conversion edge) reaches `out` one unit later; the lines carry a step, held high
* until clear, so only the rising edge is starved. One starved node a, NMOS-starved (R7), device order
* a - switch - m - cascode - s - starvers (W2):
*   idle (in low) the switch is open, a is held at VDD by the restore PMOS, and the starvers pull s, and m
*   through the cascode, to VSS. A fired unit ends with a, m and s at VSS too, so m and s start every
*   conversion at 0 V whatever the range, the last conversion or the time since the clear: there is no
*   floating node. When in rises, a shares charge with m and with s (up to vbp - VGS of the cascode); a's
*   timed charge is large against that step because a carries a kit MOS capacitor (XCA), and a then falls at
*   the starvers' current to the trip point of out = NOR(a, clr).
* The NOR's trip point is set by its own devices, not by the current, so 4x less current is about 4x the ramp.
* The cascode holds the starvers' drain s near vbp - VGS while a falls, so the starvers see a steady drain (V3).
* Idle and fired, the cascode is in the same state (source and drain at 0 V, gate at vbp), so a fired unit
* takes no lasting charge from vbp: the earlier vbp keeper is gone.
* clr (active high) forces out low; the next unit's in falls with it, opens its switch and restores its a.
* The starvers carry 2 uA each on fine (0.5 uA coarse): guetra_bias's reference fingers carry twice IREF.
.subckt guetra_unit in out clr vbn vbp VDD VSS
* restore of a while in is low. L=2: its off-leakage into a at 125 C, against the coarse current, set the
* ratio at ff_hot (L=1.35 read 4.21 there, L=0.5 4.37-4.49); its gate is most of the previous unit's out load.
XMP a in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timed capacitance on a: a kit NMOS used as a gate capacitor (source, drain and body at VSS), inverted over
* a's window (a stays above about 0.6 V until the trip); 0.5/0.5 (about 2 fF) sets the fine LSB at 1.03 ns
* in lsb_ratio's 8-unit line (tt). With it a holds about 6.5 fF at 6 uA, against about 2 fF at 3 uA before
XCA VSS a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch, lvt, on a's side: with in high it is deep in the linear region (m follows a), so it adds no
* current-dependent VGS; its source m is at 0 V when it closes
XMS a in m VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode, one 0.45/0.18 finger (the bias's cascode fingers are the same device): running, it holds s near
* vbp - VGS; idle and fired it is fully on with m and s at 0 V. Short and single, so its channel charge is small
XMK m vbp s VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* starver: three separate devices identical to the bias's reference finger (0.45/1.8), mirror ratio 3:
* 6 uA on fine, 1.5 uA on coarse; 2.43 um2 in all (V2). Separate devices, not one nf=3 device: the kit
* scales a device's corner threshold shift by its total width, so only equal widths mirror 4.00x at
* every corner (one nf=3 device read 3.81x at ss_cold, 4.13x at ff_hot)
XMN1 s vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMN2 s vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XMN3 s vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
* out = NOR(a, clr). Small a-side devices: the a-side gates are a's load. The clr PMOS is wide (it loads only
* clr) so the a-side PMOS sees a stiff source and out rises quickly (the edge that starts the next unit)
XPC xp clr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA out a xp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA out a VSS VSS sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
XNC out clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads (W1), to VSS; the unit is not yet redrawn as this netlist, so each is an estimate:
* a: 0.51 fF extracted on main's drawn unit (docs/notes-layout.md, the stage8 run at f276523) plus about
*   3 um of li to the capacitor XCA (about 0.1 fF a um): 0.8 fF
* s: the m1 strap joining the starvers' drains over the row, about 4.2 um on main's drawn unit, at about
*   0.12 fF a um (the fit in docs/notes-layout.md, 0.14 fF a um of track): 0.5 fF
* out: the NOR's out on m1 to the cell's edge and the next unit's input under the NMOS row, about 9.5 um on
*   main's drawn unit, at 0.12 fF a um: 1.2 fF
* m and xp are shared diffusion between two devices (no wire): none
Cw_a a VSS 0.8f
Cw_s s VSS 0.5f
Cw_out out VSS 1.2f
.ends guetra_unit
