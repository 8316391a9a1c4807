lsb_ratio: coarse over fine LSB on the 8-unit line of guetra_stage8
* Two guetra_stage8, each with its own guetra_bias (IREF = 1 uA from the bench each): rng = 0 (fine)
* and rng = 1 (coarse). din is one long pulse, so s rises and the line's step runs through its eight
* units to dd; the stage's a then comes long after b (an AND event). The LSB of each range is the
* delay of the eight units, from the line's chain input (after its dummy driver) to dd, over 8; the
* driver's overhead is matched by the residue generator's a path and is not part of the weight.
* The ratio is coarse LSB over fine LSB.  Each stage's dout is loaded by a next stage's residue
* generator, and its glue nets by estimated wire loads.
* Each bias also carries the rest of the converter's load on vbn and vbp (the other 146 of its 160
* units on vbn, beside the stage's 12 and the next residue generator's 2 in each copy, and the other 133
* of its 144 on vbp, where the dummy loads are not: their starvers' and cascodes' gates, idle), as in the
* converter: the units'
* switching kicks and the bias's settling depend on that load (V3, V4): benches/lib/guetra_bias_load.sp.
.option num_threads=1 klu
.include spice/guetra_chain1.spice
.include spice/guetra_chain2.spice
.include spice/guetra_chain4.spice
.include spice/guetra_chain8.spice
.include spice/guetra_line8.spice
.include benches/lib/guetra_bias_load.sp
VDD VDD 0 {vdd}
.csparam vddc={vdd}
VSS VSS 0 0
VRF rngf_s 0 0
VRC rngc_s 0 {vdd}
XRF rngf_s VSS VSS VDD VDD rngf sky130_fd_sc_hd__buf_1
XRC rngc_s VSS VSS VDD VDD rngc sky130_fd_sc_hd__buf_1
* clear for the first 20 ns, then din rises at 25 ns and stays high 80 ns (longer than 8 coarse LSB)
VCLR clrs 0 PWL(0 {vdd} 20n {vdd} 20.05n 0)
VIN ins 0 PWL(0 0 25n 0 25.05n {vdd} 105n {vdd} 105.05n 0)
XBC clrs VSS VSS VDD VDD clr sky130_fd_sc_hd__buf_2
XB1 ins VSS VSS VDD VDD inb sky130_fd_sc_hd__inv_1
XB2 inb VSS VSS VDD VDD din sky130_fd_sc_hd__inv_2
VBIN binh 0 {vdd}
I1 VDD iref_f 1u
XBF iref_f rngf vbn_f vbp_f VDD VSS guetra_bias
XSF din binh clr VSS doutf boutf koutf zf ef idlef vbn_f vbp_f VDD VSS guetra_stage8
XLDF vbn_f vbp_f VDD VSS guetra_bias_load n=146 np=133
* the next stage's clear NOR (clr, kill) and its residue generator, the stage's load
XKF clr koutf VSS VSS VDD VDD clrbf sky130_fd_sc_hd__nor2_4
XNF doutf VSS clrbf snf anf bnf fnf dnf pnf nnf vbn_f vbp_f VDD VSS guetra_resgen
I2 VDD iref_c 1u
XBCR iref_c rngc vbn_c vbp_c VDD VSS guetra_bias
XSC din binh clr VSS doutc boutc koutc zc ec idlec vbn_c vbp_c VDD VSS guetra_stage8
XLDC vbn_c vbp_c VDD VSS guetra_bias_load n=146 np=133
* the same for the coarse copy
XKC clr koutc VSS VSS VDD VDD clrbc sky130_fd_sc_hd__nor2_4
XNC doutc VSS clrbc snc anc bnc fnc dnc pnc nnc vbn_c vbp_c VDD VSS guetra_resgen
Cw_din din 0 3f
Cw_clr clr 0 5f
Cw_df doutf 0 2f
Cw_dc doutc 0 2f
.save v(din) v(xsf.xline.c0) v(xsf.dd) v(xsc.xline.c0) v(xsc.dd)
.control
set num_threads=1
tran 0.1n 80n
let vh = vddc/2
meas tran tf0 when v(xsf.xline.c0)=vh rise=1
meas tran tf8 when v(xsf.dd)=vh rise=1
meas tran tc0 when v(xsc.xline.c0)=vh rise=1
meas tran tc8 when v(xsc.dd)=vh rise=1
let lf = (tf8 - tf0)/8*1e9
let lc = (tc8 - tc0)/8*1e9
let rt = lc/lf
echo "lsb_fine_ns = $&lf"
echo "lsb_coarse_ns = $&lc"
echo "ratio = $&rt"
.endc
.end
