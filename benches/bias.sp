guetra bias: power-up and RANGE-change settling of vbn/vbp with about 140 units of starvers, IREF pin, static current
* guetra_bias (IREF = 1 uA from the bench) loaded by guetra_line64 + guetra_line32 + guetra_line32 + guetra_line8
* (136 units + 4 dummy loads = 140 units), held idle by clr. The delay error is read from probe starvers:
* one unit's NMOS starver (5 fingers 0.42/0.5) on vbn and one PMOS twin (3 fingers 1.0/0.5) on vbp, at VDS = VDD/2.
* A unit's delay goes as 1/I, so settled = |I/I_final - 1| < 0.5%.
* Times: power-up at 0 (fine), RANGE 0->1 at 3 us (coarse), 1->0 at 6 us (fine). settle_fine_us is the worse of
* power-up and the return to fine; each is measured from its own event.
.option num_threads=1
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
XL1 VSS o1 VDD vbn vbp VDD VSS guetra_line64
XL2 VSS o2 VDD vbn vbp VDD VSS guetra_line32
XL3 VSS o3 VDD vbn vbp VDD VSS guetra_line32
XL4 VSS o4 VDD vbn vbp VDD VSS guetra_line8
* probes (bench only): one unit's starvers at a fixed drain voltage
VPN pn 0 {vdd/2}
XPN1 pn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN2 pn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN3 pn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN4 pn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN5 pn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VPP pp 0 {vdd/2}
XPP1 pp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP2 pp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPP3 pp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.save v(iref) v(vbn) v(vbp) i(vpn) i(vpp) i(vddb)
.control
set num_threads=1
tran 5n 9u
let in = -i(vpn)
let ip = i(vpp)
meas tran inf1 find in at=2.95u
meas tran inc find in at=5.95u
meas tran inf2 find in at=8.95u
meas tran ipf1 find ip at=2.95u
meas tran ipc find ip at=5.95u
meas tran ipf2 find ip at=8.95u
let en1 = abs(in/inf1-1)
let en2 = abs(in/inc-1)
let en3 = abs(in/inf2-1)
let ep1 = abs(ip/ipf1-1)
let ep2 = abs(ip/ipc-1)
let ep3 = abs(ip/ipf2-1)
meas tran tn1 when en1=0.005 cross=last from=20n to=2.99u
meas tran tn2 when en2=0.005 cross=last from=3u to=5.99u
meas tran tn3 when en3=0.005 cross=last from=6u to=8.99u
meas tran tp1 when ep1=0.005 cross=last from=20n to=2.99u
meas tran tp2 when ep2=0.005 cross=last from=3u to=5.99u
meas tran tp3 when ep3=0.005 cross=last from=6u to=8.99u
meas tran vpin find v(iref) at=8.95u
meas tran ib avg i(vddb) from=8.5u to=8.95u
meas tran ibc avg i(vddb) from=5.5u to=5.95u
let sf = max(max(tn1-10n, tp1-10n), max(tn3-6u, tp3-6u))*1e6
let sc = max(tn2-3u, tp2-3u)*1e6
let st = max(-ib, -ibc)*1e6
echo "iref_pin_v = $&vpin"
echo "static_ua = $&st"
echo "settle_fine_us = $&sf"
echo "settle_coarse_us = $&sc"
.endc
.end
