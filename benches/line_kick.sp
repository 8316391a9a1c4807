line_kick: the 32-unit line alone, then beside a running 64-unit line, both on one guetra_bias (V3)
* Two copies of the same circuit, each with its own guetra_bias (IREF = 1 uA, fine) carrying a guetra_line32,
* a guetra_line64 and the rest of the converter's load on vbn and vbp (the other 60 of its 160 units on vbn,
* beside the two lines' 100, and 46 of its 144 on vbp, beside the lines' 98, the dummy loads' cascode gates
* being on VSS: their starvers' and cascodes' gates, idle: benches/lib/guetra_bias_load.sp),
* so each bias sees the converter's load. In copy A the 64-unit line
* stays idle; in copy B its input rises 10 ns before the 32-unit line's, so it runs through the whole of the
* 32-unit line's run.
* Delay of the 32-unit line: from its chain input (after the dummy driver, c0) to its out, at VDD/2.
* Figures: delay32_alone_ns, delay32_beside_ns, kick_pct = 100 (beside - alone) / alone, and its magnitude
* kick_abs_pct (V3: at most 0.3, the row line_kick).
.option num_threads=1 klu
.include spice/guetra_chain1.spice
.include spice/guetra_chain2.spice
.include spice/guetra_chain4.spice
.include spice/guetra_chain8.spice
.include spice/guetra_chain16.spice
.include spice/guetra_chain32.spice
.include spice/guetra_chain64.spice
.include spice/guetra_line32.spice
.include spice/guetra_line64.spice
.include benches/lib/guetra_bias_load.sp
VDD VDD 0 {vdd}
VSS VSS 0 0
VRF rng 0 0
VCLR clrs 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
* the 32-unit line's input at 40 ns; the 64-unit line's (copy B only) at 30 ns
VIN ins 0 PWL(0 0 40n 0 40.1n {vdd})
VIN64 ins64 0 PWL(0 0 30n 0 30.1n {vdd})
XBC clrs VSS VSS VDD VDD clrb sky130_fd_sc_hd__inv_4
XB1 ins VSS VSS VDD VDD inb sky130_fd_sc_hd__inv_1
XB2 inb VSS VSS VDD VDD in sky130_fd_sc_hd__inv_2
XB3 ins64 VSS VSS VDD VDD inb64 sky130_fd_sc_hd__inv_1
XB4 inb64 VSS VSS VDD VDD in64 sky130_fd_sc_hd__inv_2
Cw1 clrb 0 4f
Cw2 in 0 2f
Cw3 in64 0 2f
* copy A: the 64-unit line idle (input held low)
I1 VDD irefa 1u
XBA irefa rng vbna vbpa VDD VSS guetra_bias
XA32 in outa clrb vbna vbpa VDD VSS guetra_line32
XA64 VSS oa64 clrb vbna vbpa VDD VSS guetra_line64
XLDA vbna vbpa VDD VSS guetra_bias_load n=60 np=46
* copy B: the 64-unit line running
I2 VDD irefb 1u
XBB irefb rng vbnb vbpb VDD VSS guetra_bias
XB32 in outb clrb vbnb vbpb VDD VSS guetra_line32
XB64 in64 ob64 clrb vbnb vbpb VDD VSS guetra_line64
XLDB vbnb vbpb VDD VSS guetra_bias_load n=60 np=46
.save v(VDD) v(xa32.c0) v(outa) v(xb32.c0) v(outb) v(in64) v(ob64) v(vbna) v(vbnb) v(vbpa) v(vbpb)
.save v(xb64.c0) v(xb64.xc.x1.mid) v(xb64.xc.mid) v(xb64.xc.x2.mid)
.control
set num_threads=1
tran 0.1n 130n
meas tran vdv find v(VDD) at=25n
let vh = vdv/2
meas tran ta0 when v(xa32.c0)=vh rise=1
meas tran ta1 when v(outa)=vh rise=1
meas tran tb0 when v(xb32.c0)=vh rise=1
meas tran tb1 when v(outb)=vh rise=1
meas tran t64 when v(ob64)=vh rise=1
* the 64-unit line must still be running when the 32-unit line ends
let late = (t64-tb1)*1e9
let da = (ta1-ta0)*1e9
let db = (tb1-tb0)*1e9
let kp = 100*(db-da)/da
* how far vbn and vbp of copy B move from copy A's while the 32-unit line runs (diagnostics)
let dvn = v(vbnb)-v(vbna)
let dvp = v(vbpb)-v(vbpa)
meas tran dvnmax max dvn from=40n to=tb1
meas tran dvnmin min dvn from=40n to=tb1
meas tran dvpmin min dvp from=40n to=tb1
let dvnm = 1000*max(abs(dvnmax), abs(dvnmin))
let dvpm = 1000*dvpmin
echo "vbn_shift_mv = $&dvnm"
echo "vbp_shift_mv = $&dvpm"
echo "delay32_alone_ns = $&da"
echo "delay32_beside_ns = $&db"
echo "kick_pct = $&kp"
let kpa = abs(kp)
echo "kick_abs_pct = $&kpa"
echo "line64_after_ns = $&late"
* droop along the running 64-unit line (copy B): vbp before it starts and when it ends, and the mean unit
* delay of each quarter of it (units 1-16, 17-32, 33-48, 49-64)
meas tran q0 when v(xb64.c0)=vh rise=1
meas tran q1 when v(xb64.xc.x1.mid)=vh rise=1
meas tran q2 when v(xb64.xc.mid)=vh rise=1
meas tran q3 when v(xb64.xc.x2.mid)=vh rise=1
meas tran vp0 find v(vbpb) at=29n
meas tran vp1 find v(vbpb) at=t64
let droop = 1000*(vp1-vp0)
let u1 = (q1-q0)/16*1e9
let u2 = (q2-q1)/16*1e9
let u3 = (q3-q2)/16*1e9
let u4 = (t64-q3)/16*1e9
let uspread = 100*(u4-u1)/u1
echo "vbp_droop64_mv = $&droop"
echo "unit_q1_ns = $&u1"
echo "unit_q2_ns = $&u2"
echo "unit_q3_ns = $&u3"
echo "unit_q4_ns = $&u4"
echo "unit_q4_vs_q1_pct = $&uspread"
.endc
.end
