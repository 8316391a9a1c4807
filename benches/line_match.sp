guetra line match: 64-unit line against the six lower lines and one unit cell in series, fine range
* One guetra_bias (IREF = 1 uA, rng = 0) feeds both paths (about 140 units of starvers in all).
* Path A: guetra_line64. Path B: guetra_line32, 16, 8, 4, 2, 1 and one guetra_unit (loaded by another unit).
* Figures: msb_minus_rest_lsb = (delay64 - delay_rest)/LSB, LSB = delay64/64; lsb_ns.
* The mean holds six more dummy drivers on path B (their overhead); the sigma over samples is the figure judged.
* The time step is held to 0.1 ns: with the default (tstop/50) the crossings were interpolated over 1-5 ns
* steps and some samples read +-1 LSB from that alone. The run ends at 140 ns: the latest output
* edge of the 30 samples at tt came at 101 ns (CI on edc7d04); a run to 260 ns spent its last 120 ns
* at the 0.1 ns step with nothing moving, and sample 1 read the same ta, tb and figure to 7 digits
* both ways (docs/design-notes.md).
* KLU as the sparse solver (as every other deck here): sample 1 at tt printed the same msb_minus_rest_lsb
* and lsb_ns (six digits) with and without it, in the same 4,925 iterations, and took 81 s instead of 157 s
* (dev runs of CI's sample-1 deck on 8fa79fd: the factor and solve times fell from 59 s to 8 s).
.option num_threads=1 klu
.include spice/guetra_chain1.spice
.include spice/guetra_chain2.spice
.include spice/guetra_chain4.spice
.include spice/guetra_chain8.spice
.include spice/guetra_chain16.spice
.include spice/guetra_chain32.spice
.include spice/guetra_chain64.spice
.include spice/guetra_line1.spice
.include spice/guetra_line2.spice
.include spice/guetra_line4.spice
.include spice/guetra_line8.spice
.include spice/guetra_line16.spice
.include spice/guetra_line32.spice
.include spice/guetra_line64.spice
VDD VDD 0 {vdd}
VSS VSS 0 0
VRF rng 0 0
VCLR clrs 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
VIN ins 0 PWL(0 0 30n 0 30.1n {vdd})
XBC clrs VSS VSS VDD VDD clrb sky130_fd_sc_hd__inv_4
XB1 ins VSS VSS VDD VDD inb sky130_fd_sc_hd__inv_1
XB2 inb VSS VSS VDD VDD in sky130_fd_sc_hd__inv_2
Cw1 clrb 0 4f
Cw2 in 0 2f
I1 VDD iref 1u
XB iref rng vbn vbp VDD VSS guetra_bias
* path A
XA in outa clrb vbn vbp VDD VSS guetra_line64
XOA outa VSS VSS VDD VDD oab sky130_fd_sc_hd__inv_1
* path B
XR32 in r1 clrb vbn vbp VDD VSS guetra_line32
XR16 r1 r2 clrb vbn vbp VDD VSS guetra_line16
XR8 r2 r3 clrb vbn vbp VDD VSS guetra_line8
XR4 r3 r4 clrb vbn vbp VDD VSS guetra_line4
XR2 r4 r5 clrb vbn vbp VDD VSS guetra_line2
XR1 r5 r6 clrb vbn vbp VDD VSS guetra_line1
XU r6 outb clrb vbn vbp VDD VSS guetra_unit
XUL outb nc_ul clrb vbn vbp VDD VSS guetra_unit
XOB outb VSS VSS VDD VDD obb sky130_fd_sc_hd__inv_1
.save v(VDD) v(in) v(outa) v(outb)
.control
set num_threads=1
tran 0.05n 140n 0 0.1n
meas tran vdv find v(VDD) at=25n
let vh = vdv/2
meas tran tin when v(in)=vh rise=1
meas tran ta when v(outa)=vh rise=1
meas tran tb when v(outb)=vh rise=1
let lsb = (ta-tin)/64
let mr = ((ta-tin)-(tb-tin))/lsb
let lsbns = lsb*1e9
echo "msb_minus_rest_lsb = $&mr"
echo "lsb_ns = $&lsbns"
.endc
.end
