* guetra_capture_cosim: bench harness (not IP) that runs the capture logic (rtl/guetra_capture.sv,
* inside benches/lib/capture_cosim_top.sv) in ngspice's d_cosim with Icarus.
* Needs build/rtl/guetra_capture.vvp (`make rtl` compiles the wrapper and the RTL into it).
*
* CLK (100 MHz) is made inside the wrapper, in the event domain: no clock port, no analog PULSE
* through a bridge (V1: that doubled a conversion's time points). An event only forces a time
* point; it is no analog edge for the solver to follow.
* Inputs enter through adc_bridge at VDD/2 (the deck's param vdd); outputs leave through dac_bridge
* with 100 ps edges (clr and rng through a unity VCVS each, see below). clr and rng reach the core through kit buffers (buf_4 for clr: it drives every
* stage's clear; buf_2 for rng), so the core sees real edges and source impedance.
*
* rst_n is an analog node. The deck must drive it high for about 1 ns and then low, then release it
* high: the asynchronous resets of the four-state flops act on RST_N falling, and d_cosim starts
* its inputs with no edge, so a rst_n that starts low would leave the flops unknown (V9).
*
* Known traps kept: d_cosim's own output delay is 0 (with a delay of 10-300 ps and a 5 ps print
* step ngspice 45 stopped with "Timestep too small" at a clock edge), so the RTL's DONE-to-CLR path
* (a flop, an XOR, an AND, an OR: about 1 ns at tt, 2 ns slow, once synthesised) is not modelled;
* the bridges (10 ps), the dac edge (100 ps) and the kit buffer are. The RTL's timescale is
* 1ns/10ps: at 1 ps, each step that ngspice rejected after Icarus had moved on printed "Error: time
* reversal ... in Icarus Shim VPI!", and an Error line voids a signoff run.
*
* Deck use: .include benches/lib/capture_cosim.sp, and an instance
*   xcap rst_n done b6 b5 b4 b3 b2 b1 b0 ovr busy range_req clr rng code6 code5 code4 code3 code2
*   + code1 code0 ovr_q valid timeout vdd 0 guetra_capture_cosim
* run through signoff, which puts the project's root for $ROOT below.
.subckt guetra_capture_cosim rst_n done b6 b5 b4 b3 b2 b1 b0 ovr busy range_req clr rng code6 code5 code4 code3 code2 code1 code0 ovr_q valid timeout VDD VSS
aadc [rst_n done b6 b5 b4 b3 b2 b1 b0 ovr busy range_req] [drst_n ddone db6 db5 db4 db3 db2 db1 db0 dovr dbusy drange] capture_adc
.model capture_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
acap [drst_n ddone db6 db5 db4 db3 db2 db1 db0 dovr dbusy drange] [dclr drng dc6 dc5 dc4 dc3 dc2 dc1 dc0 dovr_q dvalid dtimeout] capture_rtl
.model capture_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/guetra_capture.vvp"] delay=0)
adac [dclr drng dc6 dc5 dc4 dc3 dc2 dc1 dc0 dovr_q dvalid dtimeout] [clr_dac rng_dac code6 code5 code4 code3 code2 code1 code0 ovr_q valid timeout] capture_dac
.model capture_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
* The two outputs that reach the core are copied by unity-gain VCVSs before their kit buffers: with a
* dac_bridge output on a buffer's gate the idle converter took 18 Newton iterations a time point
* (a constant dac into RANGE's path: 6,937 iterations over 382 points, 400 ns at tt) against 3 with
* the VCVS between them (1,043 over 351), the same as a plain 0 V source; the whole logic deck of
* 700 ns ran in 34 s with them against over 30 minutes (unfinished) without (docs/design-notes.md,
* whole converter, second cut, note 9). The copy is exact, so the dac's 100 ps edges reach the buffers.
Eclr clr_raw 0 clr_dac 0 1
Erng rng_raw 0 rng_dac 0 1
* the clear net to the core: kit buffer, strong enough for every stage's clr pins
xclrbuf clr_raw VSS VSS VDD VDD clr sky130_fd_sc_hd__buf_4
* the range register's output to the core's RANGE pin (one latch input in the front end)
xrngbuf rng_raw VSS VSS VDD VDD rng sky130_fd_sc_hd__buf_2
.ends
