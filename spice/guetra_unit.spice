* guetra_unit: current-starved unit delay (one LSB) with no memory, 11 device instances
* (and the wiring capacitors of the drawn unit's extraction, between the nets they join).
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
* Junction areas and perimeters (ad as pd ps) are the drawn unit's, as its extraction gives them for a middle
* unit: neighbours share their s and VSS contacts, and xp is the 2.4 um2 of diffusion between XPA and XPC.
* restore of a while in is low. L=1.5: long enough that its off-leakage into a at 125 C, against the coarse
* current, keeps the ratio at ff_hot in its limit (4.09 with the drawn wiring; L=1.35 read 4.21 there on the
* first cut, L=0.5 4.37-4.49); its gate, most of the previous unit's out load, is a fixed part of the delay,
* so a shorter L raises the ratio (1.5, 1.6, 1.7 read 3.92, 3.90, 3.89 at tt with XCA trimmed to match)
XMP a in VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
* timed capacitance on a: a kit NMOS used as a gate capacitor (source, drain and body at VSS), inverted over
* a's window (a stays above about 0.6 V until the trip); 0.42/0.52 (about 2 fF) with XMP's 1.5 sets the fine
* LSB at 1.03 ns in lsb_ratio's 8-unit line (tt, with the drawn wiring). With it and the drawn wiring a
* holds about 5 fF at 6 uA. Its width is the row's (drawn in the NOR's NMOS island, whose VSS contact
* beside it allows L up to 0.60)
XCA VSS a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.52 ad=0.0861 as=0 pd=0.83 ps=0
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
* out = NOR(a, clr). The a-side PMOS is 1.26 wide: out (about 2.1 fF of drawn wiring and the next unit's input
* gates) rises quickly, so the fixed part of the delay, which pulls the coarse/fine ratio down most at ss_cold,
* stays small (0.84 wide: ratio 3.87 at ss_cold); its gate on a is now a small part of a's capacitance. The
* a-side NMOS (0.46) is kept from the earlier cut. The clr PMOS is wide (it loads only clr) so the a-side PMOS
* sees a stiff source
XPC xp clr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.2063 as=1.14 pd=5.295 ps=8.57
XPA out a xp VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3591 as=1.2063 pd=3.09 ps=5.295
XNA out a VSS VSS sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 ad=0.1311 as=0.08195 pd=1.49 ps=0.825
XNC out clr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.0861 pd=1.41 ps=0.83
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
Cw_a_vdd a VDD 0.315f
Cw_a_vss a VSS 0.442f
Cw_a_clr a clr 0.058f
Cw_a_vbn a vbn 0.121f
Cw_a_vbp a vbp 0.060f
Cw_a_out a out 0.158f
Cw_a_in a in 0.123f
Cw_a_m a m 0.018f
Cw_a_s a s 0.067f
Cw_m_vss m VSS 0.003f
Cw_m_vbp m vbp 0.002f
Cw_m_out m out 0.001f
Cw_m_s m s 0.003f
* s: vbn's poly bar and m2 drop beside s's contacts and strap, the unit's largest coupling to a bias line
Cw_s_vdd s VDD 0.048f
Cw_s_vss s VSS 0.256f
Cw_s_clr s clr 0.002f
Cw_s_vbn s vbn 0.244f
Cw_s_vbp s vbp 0.019f
Cw_s_out s out 0.004f
Cw_s_in s in 0.109f
Cw_xp_vdd xp VDD 0.072f
Cw_xp_vss xp VSS 0.016f
Cw_xp_clr xp clr 0.043f
Cw_xp_vbp xp vbp 0.009f
Cw_xp_out xp out 0.063f
Cw_xp_in xp in 0.002f
* out: the next unit's input wire runs on m1 over the well (to VDD), clear of vbp and s (layout/guetra_unit.tcl)
Cw_out_vdd out VDD 0.960f
Cw_out_vss out VSS 0.670f
Cw_out_clr out clr 0.105f
Cw_out_vbn out vbn 0.117f
Cw_out_vbp out vbp 0.061f
Cw_out_in out in 0.021f
.ends guetra_unit
