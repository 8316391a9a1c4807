* guetra_core: the GUETRA converter, seven time-domain-subtraction stages with their bias, front end,
* completion detector and a weight-1 stage behind stage 7 for OVR, glued with sky130_fd_sc_hd cells.
* Ports: TIN RANGE IREF CLR B6..B0 OVR DONE BUSY VDD VSS.
* A parent: decks include spice/guetra_line*.spice, spice/guetra_stage*.spice and this file; the leaf
* cells (guetra_bias, guetra_unit, guetra_resgen, guetra_trig, guetra_front, guetra_done) come from
* the configuration's library.
*
* Supply split for the power bench: each group of blocks takes VDD through a 0 V source that only
* measures its current (a wire electrically; a schematic-level probe, not part of any drawn block).
* Internal nets are named apart from the ports in more than case (bit6, not b6): SPICE names are
* case-blind, so an internal b6 would be the port B6 itself.
* Estimated wire loads: Cw_* (schematic only) stand for the routing and junctions of the glue nets
* between blocks, about 0.2 fF/um over the estimated run plus the pins they reach.
.subckt guetra_core TIN RANGE IREF CLR B6 B5 B4 B3 B2 B1 B0 OVR DONE BUSY VDD VSS
Vi_bias VDD vdd_bias 0
Vi_front VDD vdd_front 0
Vi_stages VDD vdd_stages 0
Vi_done VDD vdd_done 0
Vi_glue VDD vdd_glue 0

* one starving bias pair for every unit cell of every line
xbias IREF rng vbn vbp vdd_bias VSS guetra_bias

* armed edge capture: d0 is the pulse to convert; rng is RANGE taken while CLR is high
xfront TIN RANGE CLR d0 rng busy_i fidle vdd_front VSS guetra_front

* the seven stages, MSB first; bin of stage 1 is 1 (the input is positive), kin of stage 1 is 0
xs1 d0 vdd_stages CLR VSS d1 bit6 k1 z1 e1 idle1 vbn vbp vdd_stages VSS guetra_stage64
xs2 d1 bit6 CLR k1 d2 bit5 k2 z2 e2 idle2 vbn vbp vdd_stages VSS guetra_stage32
xs3 d2 bit5 CLR k2 d3 bit4 k3 z3 e3 idle3 vbn vbp vdd_stages VSS guetra_stage16
xs4 d3 bit4 CLR k3 d4 bit3 k4 z4 e4 idle4 vbn vbp vdd_stages VSS guetra_stage8
xs5 d4 bit3 CLR k4 d5 bit2 k5 z5 e5 idle5 vbn vbp vdd_stages VSS guetra_stage4
xs6 d5 bit2 CLR k5 d6 bit1 k6 z6 e6 idle6 vbn vbp vdd_stages VSS guetra_stage2
xs7 d6 bit1 CLR k6 d7 bit0 k7 z7 e7 idle7 vbn vbp vdd_stages VSS guetra_stage1
* the OVR check: an eighth stage of weight 1 on stage 7's residue d7. Only when every event was positive
* (w > 127 LSB) does OVR depend on it: d7 is then w - 127 LSB wide, and stage 8's bit (bin = bit0 = 1, so
* bit8 = not a negative event) is 1 for d7 of 1 LSB or more, i.e. w >= 128 LSB. Its own residue d8 is
* dropped; stage 8 is cleared with the rest (CLR, kill k7) and its idle joins the whole-clear.
xs8 d7 bit0 CLR k7 d8 bit8 k8 z8 e8 idle8 vbn vbp vdd_stages VSS guetra_stage1
* d8 is dropped; it sees a load like a next stage's input: inv_2 (gate width 3.3 um against the 2.9 um
* that a residue generator's din reaches: i0 0.5 + 1.0, s latch 1.0 + 0.42)
xd8load d8 VSS VSS vdd_glue vdd_glue d8_nc sky130_fd_sc_hd__inv_2

* completion: DONE after the bits have settled; falls only while CLR is high and all is idle
* completion: DONE after the bits have settled; falls only while CLR is high and all is idle. guetra_done's
* e7 input takes stage 7's completion term t7, its idle7 input idle7 AND idle8 (guetra_done's ports as
* they were): t7 = allpos ? (z8 | e8) : e7 delayed, so DONE waits for stage 8 only when OVR depends on it
xdone z1 z2 z3 z4 z5 z6 z7 t7 idle1 idle2 idle3 idle4 idle5 idle6 idle78 fidle CLR done_i vdd_done VSS guetra_done
xidle78 idle7 idle8 VSS VSS vdd_glue vdd_glue idle78 sky130_fd_sc_hd__and2_1
* e7 delayed past allpos: allpos rises after e7 through stage 7's bout gate (a21o), and4 and and2, about
* three gate delays; two dlygate4sd3 (about 0.8 ns at tt; guetra_done's comment gives 0.37-0.41 ns each,
* 0.30 at ff_hot) make e7d rise after allpos has settled, so the mux's A0 = e7d is still low when its
* select rises (no runt on t7 when every event is positive)
xe7d1 e7 VSS VSS vdd_glue vdd_glue e7d1 sky130_fd_sc_hd__dlygate4sd3_1
xe7d2 e7d1 VSS VSS vdd_glue vdd_glue e7d sky130_fd_sc_hd__dlygate4sd3_1
xdec8 z8 e8 VSS VSS vdd_glue vdd_glue dec8 sky130_fd_sc_hd__or2_1
xt7 e7d dec8 allpos VSS VSS vdd_glue vdd_glue t7 sky130_fd_sc_hd__mux2_1

* OVR: the input was 128 LSB or more: every event positive (allpos) and stage 8's bit 1. Every bit 1 means
* no zero before the last stage and stages 1 to 6 positive; stage 7 sets its bit for a positive event or a
* zero, so e7 (an event, not a zero) is the eighth input of allpos (docs/design-notes.md, whole converter,
* second cut, note 12). allpos alone flagged every input from 127 to 128 LSB; bit8 (stage 8: d7 of 1 LSB
* or more) moves the threshold to 128 LSB (docs/design-notes.md, OVR's weight-1 check). OVR settles about
* 0.3 ns after z8 or e8 (a21o, and2, buf_2), DONE at least guetra_done's bundling delay after t7 does.
xovr1 bit6 bit5 bit4 bit3 VSS VSS vdd_glue vdd_glue ovr_a sky130_fd_sc_hd__and4_1
xovr2 bit2 bit1 bit0 e7 VSS VSS vdd_glue vdd_glue ovr_b sky130_fd_sc_hd__and4_1
xovr3 ovr_a ovr_b VSS VSS vdd_glue vdd_glue allpos sky130_fd_sc_hd__and2_1
xovr4 allpos bit8 VSS VSS vdd_glue vdd_glue ovr_i sky130_fd_sc_hd__and2_1

* output drivers: the bits, OVR, DONE and BUSY leave the block to the capture logic's pins
xob6 bit6 VSS VSS vdd_glue vdd_glue B6 sky130_fd_sc_hd__buf_2
xob5 bit5 VSS VSS vdd_glue vdd_glue B5 sky130_fd_sc_hd__buf_2
xob4 bit4 VSS VSS vdd_glue vdd_glue B4 sky130_fd_sc_hd__buf_2
xob3 bit3 VSS VSS vdd_glue vdd_glue B3 sky130_fd_sc_hd__buf_2
xob2 bit2 VSS VSS vdd_glue vdd_glue B2 sky130_fd_sc_hd__buf_2
xob1 bit1 VSS VSS vdd_glue vdd_glue B1 sky130_fd_sc_hd__buf_2
xob0 bit0 VSS VSS vdd_glue vdd_glue B0 sky130_fd_sc_hd__buf_2
xoovr ovr_i VSS VSS vdd_glue vdd_glue OVR sky130_fd_sc_hd__buf_2
xodone done_i VSS VSS vdd_glue vdd_glue DONE sky130_fd_sc_hd__buf_2
xobusy busy_i VSS VSS vdd_glue vdd_glue BUSY sky130_fd_sc_hd__buf_2

* estimated wire loads of the glue nets (schematic only)
Cw_d0 d0 VSS 3f
Cw_d1 d1 VSS 3f
Cw_d2 d2 VSS 3f
Cw_d3 d3 VSS 3f
Cw_d4 d4 VSS 3f
Cw_d5 d5 VSS 3f
Cw_d6 d6 VSS 3f
Cw_k1 k1 VSS 3f
Cw_k2 k2 VSS 3f
Cw_k3 k3 VSS 3f
Cw_k4 k4 VSS 3f
Cw_k5 k5 VSS 3f
Cw_k6 k6 VSS 3f
Cw_d7 d7 VSS 3f
Cw_k7 k7 VSS 3f
Cw_b6 bit6 VSS 5f
Cw_b5 bit5 VSS 5f
Cw_b4 bit4 VSS 5f
Cw_b3 bit3 VSS 5f
Cw_b2 bit2 VSS 5f
Cw_b1 bit1 VSS 5f
Cw_b0 bit0 VSS 5f
Cw_z1 z1 VSS 5f
Cw_z2 z2 VSS 5f
Cw_z3 z3 VSS 5f
Cw_z4 z4 VSS 5f
Cw_z5 z5 VSS 5f
Cw_z6 z6 VSS 5f
Cw_z7 z7 VSS 5f
Cw_e7 e7 VSS 5f
Cw_z8 z8 VSS 5f
Cw_e8 e8 VSS 5f
Cw_b8 bit8 VSS 5f
Cw_t7 t7 VSS 5f
Cw_ap allpos VSS 5f
Cw_clr CLR VSS 20f
Cw_vbn vbn VSS 50f
Cw_vbp vbp VSS 50f
.ends guetra_core
