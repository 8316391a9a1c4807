* guetra_stage64: one GUETRA stage of weight 64 LSB: residue generator, event triggers and decision,
* and the 64-unit line (guetra_line64). The seven stage files are identical but for the line.
* Ports: din bin clr kin dout bout kout z e idle vbn vbp VDD VSS
*   din   in   input pulse (width w); dout out: residue |w - W|
*   bin   in   previous stage's bit; bout out: this stage's bit (z | e & (bin ? not neg : not pos))
*   clr   in   clear; kin in: kill from the previous stage (a zero there); internal clear clrb = not (clr | kin)
*   kout  out  kin | z: a zero here holds every later stage clear
*   z, e  out  zero / event, exactly one per started stage, set until clear
*   idle  out  high when no node of the stage is set (s, a, b, f, pos, neg, e, z, line output)
*   vbn, vbp   the unit cells' starving bias
* A parent: decks include spice/guetra_line64.spice and its chains; guetra_resgen, guetra_trig,
* guetra_unit come from the configuration's library.
* Wire loads of the stage's glue (the Cw_ capacitors at the end): the budget that the redrawn stage must
* meet (architecture, wire loads; design review W1, W4), not an extraction: 12 fF on the long net clrb
* (every unit's clear and the logic's), 3 fF on the others. dd carries the same 3 fF as the residue
* generator's ay, the a path's copy of it. The drawn stage drops them (its extraction replaces it).
.subckt guetra_stage64 din bin clr kin dout bout kout z e idle vbn vbp VDD VSS
* internal clear, active low: not (clr or kill). It drives the clear PMOS of every unit of the line and the
* latches' clear gates of the residue generator and the triggers, which take it as it is. nor2_4: its rise (two
* PMOS in series) ends the clear, and the s latch's enable waits for it: with the drawn clear line (43.5 fF on
* the weight-8 stage) a nor2_2 left the s latch slow for a din 0.65 ns after CLR fell (dead_zone at ss_cold:
* stage weight +0.48 LSB, +0.066 with the nor2_4; docs/design-notes.md, power)
xclr clr kin VSS VSS VDD VDD clrb sky130_fd_sc_hd__nor2_4
xrg din dd clrb s a b f dout pos neg vbn vbp VDD VSS guetra_resgen
xline s dd clrb vbn vbp VDD VSS guetra_line64
xtr pos neg a b bin clrb z e bout VDD VSS guetra_trig
* kill chain
xko kin z VSS VSS VDD VDD kout sky130_fd_sc_hd__or2_1
* idle = no node set
xi1 s a b f VSS VSS VDD VDD n1 sky130_fd_sc_hd__nor4_1
xi2 pos neg e z VSS VSS VDD VDD n2 sky130_fd_sc_hd__nor4_1
xi3 dd VSS VSS VDD VDD n3 sky130_fd_sc_hd__inv_1
xi4 n1 n2 n3 VSS VSS VDD VDD idle sky130_fd_sc_hd__and3_1
* estimated wire loads (budget of the redrawn stage, not an extraction; see the header)
Cw_clrb clrb VSS 12f  $ long net: the line's clear runs the whole line
Cw_dd dd VSS 3f  $ the line's output to the b latch and the idle sense; as ay in guetra_resgen
Cw_kout kout VSS 3f
Cw_n1 n1 VSS 3f
Cw_n2 n2 VSS 3f
Cw_n3 n3 VSS 3f
Cw_idle idle VSS 3f
.ends guetra_stage64
