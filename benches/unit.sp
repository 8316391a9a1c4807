guetra unit delay, fine and coarse, on units with real neighbours (middle of an 8-unit line)
* Two copies of guetra_line8, each with its own guetra_bias (IREF = 1 uA from the bench): rng=0 and rng=1.
* The unit delay is the time from the output of unit 2 to the output of unit 6, over 4.
.option num_threads=1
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
XBC clrs VSS VSS VDD VDD clr sky130_fd_sc_hd__buf_2
XB1 ins VSS VSS VDD VDD inb sky130_fd_sc_hd__inv_1
XB2 inb VSS VSS VDD VDD in sky130_fd_sc_hd__inv_2
Cw1 clr 0 2f
Cw2 in 0 1f
* fine
I1 VDD iref_f 1u
XBF iref_f rngf vbn_f vbp_f VDD VSS guetra_bias
XLF in outf clr vbn_f vbp_f VDD VSS guetra_line8
* coarse
I2 VDD iref_c 1u
XBCR iref_c rngc vbn_c vbp_c VDD VSS guetra_bias
XLC in outc clr vbn_c vbp_c VDD VSS guetra_line8
.save v(VDD) v(in) v(outf) v(outc) v(xlf.xc.x1.mid) v(xlf.xc.x2.mid) v(xlc.xc.x1.mid) v(xlc.xc.x2.mid)
.control
set num_threads=1
tran 0.2n 1.12u 0.99u
meas tran vdv find v(VDD) at=1u
let vh = vdv/2
meas tran tf2 when v(xlf.xc.x1.mid)=vh rise=1
meas tran tf6 when v(xlf.xc.x2.mid)=vh rise=1
meas tran tc2 when v(xlc.xc.x1.mid)=vh rise=1
meas tran tc6 when v(xlc.xc.x2.mid)=vh rise=1
let uf = (tf6-tf2)/4*1e9
let uc = (tc6-tc2)/4*1e9
let rt = uc/uf
echo "unit_fine_ns = $&uf"
echo "unit_coarse_ns = $&uc"
echo "ratio = $&rt"
.endc
.end
