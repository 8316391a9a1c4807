* guetra_capture_cosim: bench harness (not IP) that runs rtl/guetra_capture.sv in
* ngspice's d_cosim with Icarus. Needs build/rtl/guetra_capture.vvp (make rtl).
* Inputs enter through adc_bridge at VDD/2 (the deck's param vdd); outputs leave
* through dac_bridge with 100 ps edges; clr reaches the core through a kit
* buffer, so the core sees a real edge and source impedance.
* d_cosim's own output delay is 0: with a delay (10-300 ps) and a 5 ps print step,
* ngspice 45 stopped with "Timestep too small" at a clock edge. So the RTL path from
* DONE to CLR (flop, XOR, AND, OR: about 1 ns at tt, 2 ns slow) is not in ack_delay;
* the bridges (10 ps), dac edge (100 ps) and kit buffer are.
* The RTL's timescale is 1ns/10ps: at 1 ps, each step that ngspice rejected after
* Icarus had moved on printed "Error: time reversal ... in Icarus Shim VPI!", and an
* Error line voids a signoff run.
* Deck use: .include benches/lib/capture_cosim.sp, and an instance
*   xcap clk rst_n done b6 b5 b4 b3 b2 b1 b0 ovr busy clr code6 code5 code4 code3
*   + code2 code1 code0 ovr_q valid timeout vdd 0 guetra_capture_cosim
* run through signoff, which puts the project's root for $ROOT below.
.subckt guetra_capture_cosim clk rst_n done b6 b5 b4 b3 b2 b1 b0 ovr busy range_sel clr
+ code6 code5 code4 code3 code2 code1 code0 ovr_q valid timeout VDD VSS
aadc [clk rst_n done b6 b5 b4 b3 b2 b1 b0 ovr busy range_sel] [dclk drst_n ddone db6 db5 db4 db3 db2 db1 db0 dovr dbusy drange] capture_adc
.model capture_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
acap [dclk drst_n ddone db6 db5 db4 db3 db2 db1 db0 dovr dbusy drange] [dclr dc6 dc5 dc4 dc3 dc2 dc1 dc0 dovr_q dvalid dtimeout] capture_rtl
.model capture_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/guetra_capture.vvp"] delay=0)
adac [dclr dc6 dc5 dc4 dc3 dc2 dc1 dc0 dovr_q dvalid dtimeout] [clr_raw code6 code5 code4 code3 code2 code1 code0 ovr_q valid timeout] capture_dac
.model capture_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
* the clear net to the core: kit buffer, strong enough for every stage's clr pins
xclrbuf clr_raw VSS VSS VDD VDD clr sky130_fd_sc_hd__buf_4
.ends
