* guetra_unit: current-starved unit delay (one LSB) with no memory, 10 device instances
* (and the wiring capacitors of the drawn unit's extraction, between the nets they join).
* A rising step on `in` (the conversion edge) reaches `out` one unit later; the lines carry a step, held high
* until clear, so only the rising edge is starved. One starved node a, NMOS-starved (R7), device order
* a - switch - m - cascode - s - starvers (W2):
*   idle (in low) the switch is open, a is held at VDD by the restore PMOS, and the starvers pull s, and m
*   through the cascode, to VSS. A fired unit ends with a, m and s at VSS too, so m and s start every
*   conversion at 0 V whatever the range, the last conversion or the time since the clear: there is no
*   floating node (in a timed unit; a line's dummy load, whose cascode gate is on VSS, keeps m charged). When in rises, a shares charge with m and with s (up to vbp - VGS of the cascode); a's
*   timed charge is large against that step because a carries a kit MOS capacitor (XCA), and a then falls at
*   the starvers' current to the trip point of out = NOT a.
* The inverter's trip point is set by its own devices, not by the current, so 4x less current is about 4x the ramp.
* The cascode holds the starvers' drain s near vbp - VGS while a falls, so the starvers see a steady drain (V3).
* Idle and fired, the cascode is in the same state (source and drain at 0 V, gate at vbp), so a fired unit
* takes no lasting charge from vbp: the earlier vbp keeper is gone.
* clrb (active low) clears the unit at a: the clear PMOS pulls a to VDD, so out falls; the next unit's in falls
* with it and opens its switch. The clear acts on a, not on out: a NOR(a, clr) output stage put a 4 um clear
* PMOS in series with the output PMOS and its gate (and that of the clear NMOS) on the clear line, which cost
* every unit about 12 fJ a conversion in clear-line charge and drained the series node each time
* (docs/design-notes.md, power); and a is now back at VDD within the clear, not after it.
* The starvers carry 2 uA each on fine (0.5 uA coarse): guetra_bias's reference fingers carry twice IREF.
.subckt guetra_unit in out clrb vbn vbp VDD VSS
* Junction areas and perimeters (ad as pd ps) are the drawn unit's, as its extraction gives them for a middle
* unit: neighbours share their s and VSS contacts, and XPR and XMP share their VDD contact.
* hold of a while in is low (the clear PMOS XPR restores it). L=1.5: long enough that its off-leakage into a
* at 125 C, against the coarse current, keeps the ratio at ff_hot in its limit (L=1.35 read 4.21 there on the
* first cut, L=0.5 4.37-4.49; with L=1.0 and a weaker output stage 4.29); its gate, most of the previous
* unit's out load, is a fixed part of the delay, so a shorter L raises the ratio
XMP a in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
* timed capacitance on a: a kit NMOS used as a gate capacitor (source, drain and body at VSS), inverted over
* a's window (a stays above about 0.6 V until the trip); 0.42/0.43 (about 1.5 fF, oxide times area) with
* XMP's 1.5 sets the fine LSB at 1.010 ns in lsb_ratio's 8-unit line (tt, with the drawn wiring) and 0.989 ns
* in the burst's calibration conversion (0.42/0.52 read 1.062 and 1.039). With it and the drawn wiring a
* holds about 5 fF at 6 uA. Its width is the row's (drawn in the inverter's NMOS island, whose VSS contact
* beside it allows L up to 0.60)
XCA VSS a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.43 ad=0.1911 as=0 pd=1.75 ps=0
* switch, lvt, on a's side: with in high it is deep in the linear region (m follows a), so it adds no
* current-dependent VGS; its source m is at 0 V when it closes
XMS a in m VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1197 as=0.1308 pd=1.41 ps=1.05
* cascode, one 0.45/0.18 finger (the bias's cascode fingers are the same device): running, it holds s near
* vbp - VGS; idle and fired it is fully on with m and s at 0 V. Short and single, so its channel charge is small
XMK m vbp s VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1308 as=0.135 pd=1.05 ps=1.05
* starver: three separate devices identical to the bias's reference finger (0.45/1.8), mirror ratio 3:
* 6 uA on fine, 1.5 uA on coarse; 2.43 um2 in all (V2). Separate devices, not one nf=3 device: the kit
* scales a device's corner threshold shift by its total width, so only equal widths mirror 4.00x at
* every corner (one nf=3 device read 3.81x at ss_cold, 4.13x at ff_hot)
XMN1 s vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.135 as=0.063 pd=1.05 ps=0.73
XMN2 s vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.063 as=0.063 pd=0.73 ps=0.73
XMN3 s vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.063 as=0.1305 pd=0.73 ps=1.48
* clear: a kit PMOS from VDD to a, gate clrb. 0.42/0.15, the least device: its gate is all it puts on the clear
* line, and it restores a (about 5 fF) in well under the clear. While in is still high it meets the starvers'
* 6 uA through the switch until the previous unit's out falls. Off, it leaks into a as the restore PMOS does.
* lsb_ratio with this output stage and clear: 3.968 / 3.943 / 4.114 at tt / ss_cold / ff_hot with XCA 0.52
* (3.925 / 3.881 / 4.096 with the NOR), 3.968 / 3.948 / 4.127 with XCA 0.43 (docs/design-notes.md, power)
XPR a clrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7
* out = NOT a. The PMOS is 1.26 wide: out (about 2.1 fF of drawn wiring and the next unit's input gates) rises
* quickly, so the fixed part of the delay, which pulls the coarse/fine ratio down most at ss_cold, stays small;
* its gate on a is a small part of a's capacitance. The NMOS (0.46) is kept from the earlier cut
XPA out a VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3591 as=0.3591 pd=3.09 ps=3.09
XNA out a VSS VSS sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1311 as=0.08195 pd=1.49 ps=0.825
* wire loads (W1): every wiring capacitor of a middle unit (unit 4 of the line, between its neighbours) in
* the extraction of the drawn weight-8 stage (`make layout`, then `signoff run signoff/guetra_stage8.toml
* --only drc,lvs,pex`: build/signoff/guetra_stage8/netlists/guetra_stage8.spice), each between the same two
* nets as drawn, not lumped to VSS: a capacitor between two swinging nets loads each by more or less than
* its value (a and out move apart; in steps s and a up when the unit starts). A net of a neighbour is this
* unit's in (the previous unit's out); the couplings of out to the next unit's nodes are that unit's in
* couplings. Under 0.01 fF to the logic's ay (m4 over the row) is counted to VSS.
* a to vbn and a to vbp are drawn to equal out to vbn and out to vbp (a's li runs over the starvers' vbn poly
* bar, and a li finger of a stands beside MK's vbp contact): a falls by VDD as out rises by VDD when the unit
* fires, so a fired unit leaves no charge on the bias lines (without them vbn rose 4.3 mV and vbp 31 mV over a
* 64-unit line, and its last quarter ran 3.6% fast; docs/design-notes.md, fourth cut)
Cw_a_vdd a VDD 0.371f
Cw_a_vss a VSS 0.430f
Cw_a_clrb a clrb 0.024f
Cw_a_vbn a vbn 0.120f
Cw_a_vbp a vbp 0.060f
Cw_a_out a out 0.157f
Cw_a_in a in 0.129f
Cw_a_m a m 0.018f
Cw_a_s a s 0.068f
Cw_m_vss m VSS 0.003f
Cw_m_vbp m vbp 0.002f
Cw_m_out m out 0.001f
Cw_m_s m s 0.003f
* s: vbn's poly bar and m2 drop beside s's contacts and strap, the unit's largest coupling to a bias line
Cw_s_vdd s VDD 0.046f
Cw_s_vss s VSS 0.257f
Cw_s_clrb s clrb 0.003f
Cw_s_vbn s vbn 0.245f
Cw_s_vbp s vbp 0.019f
Cw_s_out s out 0.004f
Cw_s_in s in 0.109f
* out: the next unit's input wire runs on m1 over the well (to VDD), clear of vbp and s (layout/guetra_unit.tcl)
Cw_out_vdd out VDD 1.017f
Cw_out_vss out VSS 0.633f
Cw_out_clrb out clrb 0.074f
Cw_out_vbn out vbn 0.117f
Cw_out_vbp out vbp 0.061f
Cw_out_in out in 0.021f
.ends guetra_unit
