* guetra_front: armed edge capture, pulse stretch and RANGE latch of GUETRA (R3, R4).
*
* ARM  set while CLR, TIN and S (busy) are all low; reset by CLR, or by TIN low once
*      S is set (the pulse has ended), so a TIN edge during CLR, a TIN still high
*      after a conversion, or a second pulse inside a conversion starts nothing.
* sn   = NAND(TIN, ARM): the pulse itself while armed (active low).
* S    set by sn low, reset by CLR: the conversion has started (BUSY).
* pb   = NAND(S, not S delayed): a low pulse from S rising (dlygate4sd3, whose delay
*      moves little over corners, and dlygate4sd2), the stretch: a TIN shorter than it
*      reads as the stretch (a 0.2 ns source pulse through kit inv_1 and inv_2 gave d0
*      0.77 ns wide at tt in the handshake bench). A TIN too short to set S starts
*      nothing: no BUSY, DONE or VALID.
* d0   = NAND(sn, pb) = TIN.ARM + stretch. Both edges of a long pulse pass the
*      same two NAND2 cells in turn (rise: n1 falls, n3 rises; fall: n1 rises,
*      n3 falls), so their rise/fall asymmetries cancel and d0's width follows TIN.
* rng  = RANGE through a latch transparent while CLR is high (R4).
* fidle = no state held: S, its delayed copy and d0 all low (ARM may be set).
*
.subckt guetra_front TIN RANGE CLR d0 rng busy fidle VDD VSS
* ---- clear and TIN complements: minimum cells, they time nothing
xclrb CLR VSS VSS VDD VDD clrb sky130_fd_sc_hd__inv_1
xtinb TIN VSS VSS VDD VDD tinb sky130_fd_sc_hd__inv_1
* ---- ARM: NOR latch, set = CLR'.TIN'.S', reset = CLR + S.TIN'
xaset CLR TIN busy VSS VSS VDD VDD aset sky130_fd_sc_hd__nor3_1
xarst busy tinb CLR VSS VSS VDD VDD arst sky130_fd_sc_hd__a21o_1
xarmb aset arm VSS VSS VDD VDD armb sky130_fd_sc_hd__nor2_1
xarm arst armb VSS VSS VDD VDD arm sky130_fd_sc_hd__nor2_1
* ---- pulse gate n1: TIN on A, the same pin and cell as n3 so the edges match
xn1 TIN arm VSS VSS VDD VDD sn sky130_fd_sc_hd__nand2_1
* ---- S (busy): NAND latch, set by sn low, reset by CLR
* s carries only the latch's own gate, pb and one buffer, so the latch closes within a
* short sn pulse (about 0.1 ns at ss_cold) and pb follows at once (no gap on d0)
xs sn sx VSS VSS VDD VDD s sky130_fd_sc_hd__nand2_1
xsx s clrb VSS VSS VDD VDD sx sky130_fd_sc_hd__nand2_1
xsq s VSS VSS VDD VDD busy sky130_fd_sc_hd__buf_2
* ---- stretch: S delayed by dlygate4sd3 (0.30-0.41 ns over corners) and dlygate4sd2
xdl1 busy VSS VSS VDD VDD sd1 sky130_fd_sc_hd__dlygate4sd3_1
xdl2 sd1 VSS VSS VDD VDD sdel sky130_fd_sc_hd__dlygate4sd2_1
xsdb sdel VSS VSS VDD VDD sdelb sky130_fd_sc_hd__inv_1
xpb s sdelb VSS VSS VDD VDD pb sky130_fd_sc_hd__nand2_1
* ---- output gate n3: sn on A, as TIN on n1. nand2_2: d0 carries the stage's input and
* fidle, about twice n1's load, so twice the drive keeps the two gates' rise/fall
* asymmetries equal (nand2_1 here gave -27 ps at ff_hot and -49 ps at ss_cold)
xn3 sn pb VSS VSS VDD VDD d0 sky130_fd_sc_hd__nand2_2
* ---- status outputs
xidle busy sdel d0 VSS VSS VDD VDD fidle sky130_fd_sc_hd__nor3_1
* ---- RANGE latch, transparent while CLR is high
xrng RANGE CLR VSS VSS VDD VDD rng sky130_fd_sc_hd__dlxtp_1
.ends
