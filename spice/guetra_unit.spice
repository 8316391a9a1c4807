* guetra_unit: current-starved unit delay (one LSB) with no memory, 11 device instances
* (and five wire loads from the drawn unit's extraction).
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
* a's window (a stays above about 0.6 V until the trip); 0.42/0.55 (about 2 fF) sets the fine LSB at 1.025 ns
* in lsb_ratio's 8-unit line (tt), about 1.00 ns in the converter. With it a holds about 5 fF at 6 uA, against
* about 2 fF at 3 uA before. Its width is the row's (drawn in the NOR's NMOS island)
XCA VSS a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* out = NOR(a, clr). The a-side PMOS is 1.26 wide: out (2.9 fF of drawn wiring and the next unit's input
* gates) rises quickly, so the fixed part of the delay, which pulls the coarse/fine ratio down most at ss_cold,
* stays small (0.84 wide: ratio 3.87 at ss_cold); its gate on a is now a small part of a's capacitance. The
* a-side NMOS (0.46) is kept from the earlier cut. The clr PMOS is wide (it loads only clr) so the a-side PMOS
* sees a stiff source
XPC xp clr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA out a xp VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNA out a VSS VSS sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
XNC out clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire loads (W1), each the sum of the wiring capacitors on the net of a middle unit (unit 3) in the
* extraction of the drawn weight-8 stage (layout/guetra_unit.tcl as of this netlist; `signoff run
* signoff/guetra_stage8.toml --only drc,lvs,pex` on a scratch copy whose unit carries no wire loads, since LVS
* refuses ideal elements; design notes, unit third cut), to every other net, lumped to VSS here. out is
* the net from this unit's NOR to the next unit's input gates (the extracted chain net between units).
Cw_a a VSS 0.82f
Cw_m m VSS 0.02f
Cw_s s VSS 0.80f
Cw_xp xp VSS 0.20f
Cw_out out VSS 2.87f
.ends guetra_unit
