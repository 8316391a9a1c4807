* guetra_done: completion detector and whole-clear C-element of GUETRA (R5).
*
* any   = z1 + ... + z7 + e7 (two NOR4, one NAND2). In guetra_core the e7 port takes stage 7's
*         completion term t7 (e7 delayed, or, when every event was positive, stage 8's z or e, so
*         OVR has settled), and the idle7 port idle7 AND idle8: stage 8 is cleared wholly too.
* anyd  = any AND any delayed by four dlygate4sd3 (0.30 ns each at ff_hot,
*         0.37-0.41 ns elsewhere): DONE is set at least 1.2 ns after the first
*         z or e at the fast corner, so bits that settle within 1 ns of it keep
*         >= 200 ps of margin. The AND makes anyd fall as soon as any falls,
*         so a delayed tail can't set DONE again after CLR falls.
* set   = anyd AND NOT clr (active low sb); reset = clr AND idle1..7 AND fidle
*         (active low rb). Set needs clr low and reset needs clr high, so they
*         never meet; DONE falls only once the whole core is idle under CLR.
* State: a NAND latch (q), buffered to DONE.
*
.subckt guetra_done z1 z2 z3 z4 z5 z6 z7 e7 idle1 idle2 idle3 idle4 idle5 idle6 idle7 fidle clr DONE VDD VSS
* ---- OR of the eight completion flags: minimum cells, not timing-critical
xna z1 z2 z3 z4 VSS VSS VDD VDD na sky130_fd_sc_hd__nor4_1
xnb z5 z6 z7 e7 VSS VSS VDD VDD nb sky130_fd_sc_hd__nor4_1
xany na nb VSS VSS VDD VDD any sky130_fd_sc_hd__nand2_1
* ---- bundling delay: four dlygate4sd3, which vary little over corners
xd1 any VSS VSS VDD VDD ad1 sky130_fd_sc_hd__dlygate4sd3_1
xd2 ad1 VSS VSS VDD VDD ad2 sky130_fd_sc_hd__dlygate4sd3_1
xd3 ad2 VSS VSS VDD VDD ad3 sky130_fd_sc_hd__dlygate4sd3_1
xd4 ad3 VSS VSS VDD VDD ad4 sky130_fd_sc_hd__dlygate4sd3_1
* ---- set (active low): any, its delayed copy, and clr low
xclrb clr VSS VSS VDD VDD clrb sky130_fd_sc_hd__inv_1
xsb any ad4 clrb VSS VSS VDD VDD sb sky130_fd_sc_hd__nand3_1
* ---- reset (active low): clr and every idle report
xia idle1 idle2 idle3 idle4 VSS VSS VDD VDD ia sky130_fd_sc_hd__and4_1
xib idle5 idle6 idle7 fidle VSS VSS VDD VDD ib sky130_fd_sc_hd__and4_1
xrb ia ib clr VSS VSS VDD VDD rb sky130_fd_sc_hd__nand3_1
* ---- NAND latch: q set by sb low, reset by rb low
xq sb qn VSS VSS VDD VDD q sky130_fd_sc_hd__nand2_1
xqn rb q VSS VSS VDD VDD qn sky130_fd_sc_hd__nand2_1
* ---- output buffer: DONE drives the capture logic's input and its wire
xout q VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
.ends
