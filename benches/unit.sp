guetra unit delay, fine and coarse, on units with real neighbours (middle of an 8-unit line)
* Two copies of guetra_line8, each with its own guetra_bias (IREF = 1 uA from the bench): rng=0 and rng=1.
* unit_*_ns: the time from the output of unit 2 to the output of unit 6, over 4.
* window_*_v: on unit 3's starved node a, from a's level 0.1 ns (fine) or 0.4 ns (coarse) after its in
* crosses VDD/2 (after the switch's charge-sharing step) to a's level when its out crosses VDD/2 (the trip).
* istarve_*_ua: a bench-only copy of a unit's starver and cascode (gate vbn, vbp) with its drain at VDD/2.
* unit_devices: kit device instances in spice/guetra_unit.spice (lines naming a sky130_fd_pr device).
.option num_threads=1 klu
.include spice/guetra_chain1.spice
.include spice/guetra_chain2.spice
.include spice/guetra_chain4.spice
.include spice/guetra_chain8.spice
.include spice/guetra_line8.spice
VDD VDD 0 {vdd}
VSS VSS 0 0
* control levels
VRF rngf 0 0
VRC rngc 0 {vdd}
VCLR clrs 0 PWL(0 {vdd} 0.9u {vdd} 0.9001u 0)
VIN ins 0 PWL(0 0 1u 0 1.0001u {vdd})
* inputs through kit cells (real edges and source impedance)
XBC clrs VSS VSS VDD VDD clrb sky130_fd_sc_hd__inv_2
XB1 ins VSS VSS VDD VDD inb sky130_fd_sc_hd__inv_1
XB2 inb VSS VSS VDD VDD in sky130_fd_sc_hd__inv_2
Cw1 clrb 0 2f
Cw2 in 0 1f
* fine
I1 VDD iref_f 1u
XBF iref_f rngf vbn_f vbp_f VDD VSS guetra_bias
XLF in outf clrb vbn_f vbp_f VDD VSS guetra_line8
* coarse
I2 VDD iref_c 1u
XBCR iref_c rngc vbn_c vbp_c VDD VSS guetra_bias
XLC in outc clrb vbn_c vbp_c VDD VSS guetra_line8
* starver probes (bench only): a unit's cascode and starver, drain held at VDD/2
VPF pf 0 {vdd/2}
XPKF pf vbp_f psf VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XPNF1 psf vbn_f VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XPNF2 psf vbn_f VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XPNF3 psf vbn_f VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
VPC pc 0 {vdd/2}
XPKC pc vbp_c psc VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.18 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XPNC1 psc vbn_c VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XPNC2 psc vbn_c VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
XPNC3 psc vbn_c VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
.save v(VDD) v(in) v(outf) v(outc) v(xlf.xc.x1.x1.mid) v(xlf.xc.x1.mid) v(xlf.xc.x1.x2.mid) v(xlf.xc.x2.mid)
+ v(xlc.xc.x1.x1.mid) v(xlc.xc.x1.mid) v(xlc.xc.x1.x2.mid) v(xlc.xc.x2.mid)
+ v(xlf.xc.x1.x2.x1.x1.a) v(xlc.xc.x1.x2.x1.x1.a) i(vpf) i(vpc)
.control
set num_threads=1
tran 0.02n 1.04u 0.99u
meas tran vdv find v(VDD) at=1u
let vh = vdv/2
* unit 2's out is xc.x1.mid, unit 3's is xc.x1.x2.mid, unit 6's is xc.x2.mid
meas tran tf2 when v(xlf.xc.x1.mid)=vh rise=1
meas tran tf6 when v(xlf.xc.x2.mid)=vh rise=1
meas tran tc2 when v(xlc.xc.x1.mid)=vh rise=1
meas tran tc6 when v(xlc.xc.x2.mid)=vh rise=1
meas tran tf3 when v(xlf.xc.x1.x2.mid)=vh rise=1
meas tran tc3 when v(xlc.xc.x1.x2.mid)=vh rise=1
let uf = (tf6-tf2)/4*1e9
let uc = (tc6-tc2)/4*1e9
let rt = uc/uf
let tfa = tf2+0.1n
let tca = tc2+0.4n
meas tran af0 find v(xlf.xc.x1.x2.x1.x1.a) at=tfa
meas tran ac0 find v(xlc.xc.x1.x2.x1.x1.a) at=tca
meas tran aft find v(xlf.xc.x1.x2.x1.x1.a) at=tf3
meas tran act find v(xlc.xc.x1.x2.x1.x1.a) at=tc3
let wf = af0-aft
let wc = ac0-act
meas tran ipf find i(vpf) at=0.995u
meas tran ipc find i(vpc) at=0.995u
let isf = -ipf*1e6
let isc = -ipc*1e6
let irt = isf/isc
echo "unit_fine_ns = $&uf"
echo "unit_coarse_ns = $&uc"
echo "ratio = $&rt"
echo "window_fine_v = $&wf"
echo "window_coarse_v = $&wc"
echo "trip_fine_v = $&aft"
echo "trip_coarse_v = $&act"
echo "istarve_fine_ua = $&isf"
echo "istarve_coarse_ua = $&isc"
echo "istarve_ratio = $&irt"
set nd = `grep -c sky130_fd_pr__ $ROOT/spice/guetra_unit.spice`
echo "unit_devices = $nd"
.endc
.end
