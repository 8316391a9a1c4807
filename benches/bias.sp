guetra bias: power-up and RANGE-change settling of vbn/vbp with 144 units of starvers, IREF pin, static current
* guetra_bias (IREF = 1 uA from the bench) loaded by guetra_line64 + guetra_line32 + guetra_line32 + guetra_line8
* (136 line units + 4 dummy drivers + 4 dummy loads = 144 units on vbn; 140 on vbp, the dummy loads' cascode gates
* being on VSS), held
* cleared (clrb low). The delay error is read from a probe: one unit's
* cascode (vbp) and starver (vbn) in series, drain at VDD/2. A unit's delay goes as 1/I, so settled =
* |I/I_final - 1| < 0.5% (the probe carries both vbn's and vbp's settling).
* Times: power-up at 0 (fine), RANGE 0->1 at 3 us (coarse), 1->0 at 6 us (fine). settle_fine_ns is the worse of
* power-up and the return to fine; each is measured from its own event, against the settled value before
* the next event (power-up against the final fine value at 8.95 us).
.option num_threads=1 klu
.include spice/guetra_chain1.spice
.include spice/guetra_chain2.spice
.include spice/guetra_chain4.spice
.include spice/guetra_chain8.spice
.include spice/guetra_chain16.spice
.include spice/guetra_chain32.spice
.include spice/guetra_chain64.spice
.include spice/guetra_line8.spice
.include spice/guetra_line32.spice
.include spice/guetra_line64.spice
* supplies: the bias alone on VDDB (its static current, IREF's source included), the rest on VDD
VDDB VDDB 0 PWL(0 0 10n {vdd})
VDD VDD 0 PWL(0 0 10n {vdd})
VSS VSS 0 0
I1 VDDB iref PWL(0 0 10n 1u)
VRS rngs 0 PWL(0 0 3u 0 3.001u {vdd} 6u {vdd} 6.001u 0)
XBR rngs VSS VSS VDD VDD rng sky130_fd_sc_hd__buf_1
Cwr rng 0 2f
XB iref rng vbn vbp VDDB VSS guetra_bias
XL1 VSS o1 VSS vbn vbp VDD VSS guetra_line64
XL2 VSS o2 VSS vbn vbp VDD VSS guetra_line32
XL3 VSS o3 VSS vbn vbp VDD VSS guetra_line32
XL4 VSS o4 VSS vbn vbp VDD VSS guetra_line8
* probe (bench only): one unit's cascode (gate vbp) and starver (gate vbn), drain held at VDD/2
VPN pn 0 {vdd/2}
XPK pn vbp ps VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XPN1 ps vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XPN2 ps vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XPN3 ps vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
.save v(iref) v(vbn) v(vbp) i(vpn) i(vddb)
.control
set num_threads=1
tran 5n 9u
let in = -i(vpn)
meas tran inf1 find in at=2.95u
meas tran inc find in at=5.95u
meas tran inf2 find in at=8.95u
let en1 = abs(in/inf2-1)
let en2 = abs(in/inc-1)
let en3 = abs(in/inf2-1)
meas tran tn1 when en1=0.005 cross=last from=20n to=2.99u
meas tran tn2 when en2=0.005 cross=last from=3u to=5.99u
meas tran tn3 when en3=0.005 cross=last from=6u to=8.99u
meas tran vpin find v(iref) at=8.95u
meas tran ib avg i(vddb) from=8.5u to=8.95u
meas tran ibc avg i(vddb) from=5.5u to=5.95u
* each settling time counts only if the probe is inside the band at the end of its window (a last crossing
* on the way out of the band is no settling); otherwise the figure is not printed, which fails the run
meas tran e1end find en1 at=2.95u
meas tran e2end find en2 at=5.95u
meas tran e3end find en3 at=8.95u
let spu = (tn1-10n)*1e9
let sbf = (tn3-6u)*1e9
let sc = (tn2-3u)*1e9
let st = max(-ib, -ibc)*1e6
let e1p = 100*e1end
echo "iref_pin_v = $&vpin"
echo "static_ua = $&st"
echo "powerup_error_at_2950ns_pct = $&e1p"
if e1end < 0.005
  echo "settle_powerup_ns = $&spu"
end
if e3end < 0.005
  echo "settle_to_fine_ns = $&sbf"
end
if e2end < 0.005
  echo "settle_to_coarse_ns = $&sc"
end
if (e1end < 0.005) & (e3end < 0.005)
  let sf = max(spu, sbf)
  echo "settle_fine_ns = $&sf"
end
.endc
.end
