history: the 64-unit line's delay after a settled start, 500 ns and 5 us after a firing, and after a range change (W2)
* One guetra_line64 on one guetra_bias (IREF = 1 uA, fine), the bias loaded by the rest of the converter's
* units (idle units, benches/lib/guetra_bias_load.sp: the line's 66 + 94 = 160 units on vbn and its 65 + 79
* = 144 on vbp, where the dummy loads are not, as in the converter). One sequence, fine throughout except where said:
*   A   the line fires from the operating point (settled start), at 60 ns;
*   B   500 ns after A (2 MS/s), after A's clear;
*   C   5 us after B, after B's clear;
*   D   after C's clear the clear stays high while RANGE goes to coarse and, one settle hold later, back to
*       fine; the clear falls one more hold later and the line fires 20 ns after that.
* Each clear is what the converter gives: CLR rises (ACK, a fraction of a ns after DONE) once the line's
* out has risen, and falls only once every stage reports idle, which takes a few ns: 3 ns here. The line's
* input (the stage's s) falls with the clear, as the residue generator's s does.
* The settle hold is 1.5x the bias's settling, as the capture logic counts it (rtl/guetra_capture.sv,
* BIAS_SETTLE_NS = 1730, hold 2595 ns): change `hold` with it.
* Delay of the line: from its chain input (after the dummy driver, c0) to out, at VDD/2, as line_kick.
* Figures: delay_settled_ns, delay_500ns_ns, delay_5us_ns, delay_range_ns, and
* spread_pct = 100 (largest - smallest) / settled (W2: at most 0.3 at every corner).
* m_unit1_*_v: diagnostics, unit 1's node m just before each firing.
.option num_threads=1 klu
.param hold=2595e-9
.csparam holdc={hold}
.include spice/guetra_chain1.spice
.include spice/guetra_chain2.spice
.include spice/guetra_chain4.spice
.include spice/guetra_chain8.spice
.include spice/guetra_chain16.spice
.include spice/guetra_chain32.spice
.include spice/guetra_chain64.spice
.include spice/guetra_line64.spice
.include benches/lib/guetra_bias_load.sp
VDD VDD 0 {vdd}
VSS VSS 0 0
* clear: high at the start, 3 ns clears after A (140 ns) and B (640 ns), then from C's clear (5640 ns)
* through two settle holds
VCLR clrs 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 140n 0 140.1n {vdd} 143n {vdd} 143.1n 0
+ 640n 0 640.1n {vdd} 643n {vdd} 643.1n 0 5640n 0 5640.1n {vdd} {5650e-9+2*hold} {vdd} {5650.1e-9+2*hold} 0)
* line input (the stage's s): rises at A, B, C, D; falls with each clear
VIN ins 0 PWL(0 0 60n 0 60.1n {vdd} 140.3n {vdd} 140.4n 0 560n 0 560.1n {vdd} 640.3n {vdd} 640.4n 0
+ 5560n 0 5560.1n {vdd} 5640.3n {vdd} 5640.4n 0 {5670e-9+2*hold} 0 {5670.1e-9+2*hold} {vdd})
* RANGE (the logic's range register, inside the hold): coarse at 5650 ns, fine one hold later
VRS rngs 0 PWL(0 0 5650n 0 5650.1n {vdd} {5650e-9+hold} {vdd} {5650.1e-9+hold} 0)
XBR rngs VSS VSS VDD VDD rng sky130_fd_sc_hd__buf_1
XBC clrs VSS VSS VDD VDD clrb sky130_fd_sc_hd__inv_4
XB1 ins VSS VSS VDD VDD inb sky130_fd_sc_hd__inv_1
XB2 inb VSS VSS VDD VDD in sky130_fd_sc_hd__inv_2
Cw1 clrb 0 4f
Cw2 in 0 2f
Cw3 rng 0 2f
I1 VDD iref 1u
XB iref rng vbn vbp VDD VSS guetra_bias
XL in out clrb vbn vbp VDD VSS guetra_line64
XLD vbn vbp VDD VSS guetra_bias_load n=94 np=79
.save v(VDD) v(xl.c0) v(out) v(vbn) v(vbp) v(xl.xc.x1.x1.x1.x1.x1.x1.x1.m)
.control
set num_threads=1
let tstop = 5800e-9+2*holdc
tran 0.1n $&tstop 0 0.2n
meas tran vdv find v(VDD) at=30n
let vh = vdv/2
meas tran ta0 when v(xl.c0)=vh rise=1
meas tran ta1 when v(out)=vh rise=1
meas tran tb0 when v(xl.c0)=vh rise=2
meas tran tb1 when v(out)=vh rise=2
meas tran tc0 when v(xl.c0)=vh rise=3
meas tran tc1 when v(out)=vh rise=3
meas tran td0 when v(xl.c0)=vh rise=4
meas tran td1 when v(out)=vh rise=4
meas tran ma find v(xl.xc.x1.x1.x1.x1.x1.x1.x1.m) at=59n
meas tran mb find v(xl.xc.x1.x1.x1.x1.x1.x1.x1.m) at=559n
meas tran mc find v(xl.xc.x1.x1.x1.x1.x1.x1.x1.m) at=5559n
let tdr = 5669e-9+2*holdc
meas tran md find v(xl.xc.x1.x1.x1.x1.x1.x1.x1.m) at=tdr
* each firing must come after its own start (a measure that found an earlier edge is no figure)
if (ta0 > 55e-9) & (tb0 > 555e-9) & (tc0 > 5555e-9) & (td0 > 5660e-9+2*holdc) & (tb1 < 640e-9) & (tc1 < 5640e-9)
  let da = (ta1-ta0)*1e9
  let db = (tb1-tb0)*1e9
  let dc = (tc1-tc0)*1e9
  let dd = (td1-td0)*1e9
  let dmax = max(max(da, db), max(dc, dd))
  let dmin = min(min(da, db), min(dc, dd))
  let sp = 100*(dmax-dmin)/da
  echo "delay_settled_ns = $&da"
  echo "delay_500ns_ns = $&db"
  echo "delay_5us_ns = $&dc"
  echo "delay_range_ns = $&dd"
  echo "spread_pct = $&sp"
end
echo "m_unit1_settled_v = $&ma"
echo "m_unit1_500ns_v = $&mb"
echo "m_unit1_5us_v = $&mc"
echo "m_unit1_range_v = $&md"
.endc
.end
