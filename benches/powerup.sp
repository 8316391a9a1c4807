GUETRA power-up: the whole core and the capture logic from VDD = 0, reset, then the first conversion
* V6: VDD and IREF ramp from 0 (uic: every node, latch and the bias start at 0 V), RST_N is released
* soon after, while the bias is still starting, and TIN pulses of 40.4 ns (40.4 LSB at the nominal
* 1 ns LSB, fine range) come every 500 ns (2 MS/s) from 0.25 us on. The reset hold keeps CLR high
* for the logic's settle hold (2.6 us, 1.5x the bias's settling) and until DONE is low, so every
* pulse inside it starts nothing; the first pulse after it converts. The first code must be within
* 1 of floor(width / LSB), the LSB measured in that conversion from stage 1's and stage 2's lines
* (s to dd: 64 and 32 units with the same overhead, so the slope removes it). Both stages start for
* any width under 64 LSB; stage 7 does not when a zero in an earlier stage kills it (ss_cold, 40.4 ns). Prints expected and
* got, the CLR release time, how far vbn and vbp still move between the release and the first TIN
* (the conversion itself kicks them, so the reference is taken before it), one VALID and no
* TIMEOUT. A whole-converter run: devices, sim_s, time points and memory come from the post script.
*
* RST_N is driven high for 1 ns at t = 0 and then low (the flops' asynchronous reset needs that
* edge: d_cosim starts its inputs with no edge), and released at 150 ns. RANGE comes from the
* logic's range register; range_req is tied low (fine).
.option num_threads=1
.include spice/guetra_line1.spice
.include spice/guetra_line2.spice
.include spice/guetra_line4.spice
.include spice/guetra_line16.spice
.include spice/guetra_line32.spice
.include spice/guetra_line64.spice
.include spice/guetra_chain16.spice
.include spice/guetra_chain32.spice
.include spice/guetra_chain64.spice
.include spice/guetra_stage1.spice
.include spice/guetra_stage2.spice
.include spice/guetra_stage4.spice
.include spice/guetra_stage16.spice
.include spice/guetra_stage32.spice
.include spice/guetra_stage64.spice
.include spice/guetra_core.spice
.include benches/lib/capture_cosim.sp

* supply and reference from 0: VDD in 100 ns from 1 ns, IREF with it
vdd vdd 0 pwl(0 0 1n 0 101n {vdd})
Iref vdd iref pwl(0 0 1n 0 101n 1u)
* RST_N: an edge at 1 ns for the asynchronous reset, released at 150 ns
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 150n 0 150.1n {vdd})
* TIN: 40.4 ns pulses every 500 ns from 250 ns, through a kit inverter pair on VDD; the reset hold ends
* near 2.8 us (65 cycles of the bench's 40 ns clock, 2.6 us, for BIAS_SETTLE_NS = 1730 in
* rtl/guetra_capture.sv, after RST_N's release at 150 ns and the clock's sync), so the pulse at
* 2.75 us starts nothing (inside the hold, or still high when it ends) and the one at 3.25 us is the
* first to convert; the run ends 400 ns later (the conversion, VALID 2 to 3 bench clocks after DONE)
vtin tins 0 pulse(0 {vdd} 250n 50p 50p 40.35n 500n 8)
xtin1 tins 0 0 vdd vdd tinx sky130_fd_sc_hd__inv_1
xtin2 tinx 0 0 vdd vdd tin sky130_fd_sc_hd__inv_2
* tie low for range_req (fine)
xhi 0 0 0 vdd vdd hi sky130_fd_sc_hd__inv_1
xlo hi 0 0 vdd vdd lo sky130_fd_sc_hd__inv_1

xcore tin rng iref clr b6 b5 b4 b3 b2 b1 b0 ovr done busy vdd 0 guetra_core
xcap rst_n done b6 b5 b4 b3 b2 b1 b0 ovr busy lo clr rng code6 code5 code4 code3 code2 code1 code0
+ ovr_q valid timeout vdd 0 guetra_capture_cosim

.save v(vdd) v(tin) v(rst_n) v(clr) v(done) v(busy) v(valid) v(timeout) v(ovr_q)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xcore.vbp) v(xcore.d0) v(xcore.vbn) v(xcore.xs1.s) v(xcore.xs1.dd) v(xcore.xs2.s) v(xcore.xs2.dd)
.tran 0.1n 3650n 0 1n uic

.control
set num_threads=1
run
rusage all
let vddv = vecmax(v(vdd))
let half = vddv / 2
* measures: each one is used below, so a missing one voids the run
meas tran t_release when v(clr)=$&half fall=1 td=150n
meas tran t_rst when v(rst_n)=$&half rise=1 td=100n
let td_conv = t_release
meas tran w_d0 trig v(xcore.d0) val=$&half rise=1 td=$&td_conv targ v(xcore.d0) val=$&half fall=1 td=$&td_conv
meas tran t_tin when v(tin)=$&half rise=1 td=$&td_conv
meas tran t_s1 when v(xcore.xs1.s)=$&half rise=1 td=$&td_conv
meas tran t_dd1 when v(xcore.xs1.dd)=$&half rise=1 td=$&td_conv
meas tran t_s2 when v(xcore.xs2.s)=$&half rise=1 td=$&td_conv
meas tran t_dd2 when v(xcore.xs2.dd)=$&half rise=1 td=$&td_conv
meas tran t_valid when v(valid)=$&half rise=1 td=$&td_conv
let t_pre = t_tin - 1n
meas tran vbn_rel find v(xcore.vbn) at=$&t_release
meas tran vbn_pre find v(xcore.vbn) at=$&t_pre
meas tran vbp_rel find v(xcore.vbp) at=$&t_release
meas tran vbp_pre find v(xcore.vbp) at=$&t_pre
let tq = t_valid + 15n
meas tran c6 find v(code6) at=$&tq
meas tran c5 find v(code5) at=$&tq
meas tran c4 find v(code4) at=$&tq
meas tran c3 find v(code3) at=$&tq
meas tran c2 find v(code2) at=$&tq
meas tran c1 find v(code1) at=$&tq
meas tran c0 find v(code0) at=$&tq
meas tran co find v(ovr_q) at=$&tq
let code_first = (c6 gt half)*64 + (c5 gt half)*32 + (c4 gt half)*16 + (c3 gt half)*8 + (c2 gt half)*4 + (c1 gt half)*2 + (c0 gt half)
let ovr_first = co gt half
let n = length(time)
let bv = v(valid) gt half
let bt = v(timeout) gt half
let valid_count = floor(mean(bv[1,n-1] gt bv[0,n-2]) * (n-1) + 0.5)
let timeout_count = floor(mean(bt) * n + 0.5)
let lsb_ns = ((t_dd1 - t_s1) - (t_dd2 - t_s2)) / 32 * 1e9
let width_ns = w_d0 * 1e9
let code_expected = floor(width_ns / lsb_ns)
let code_err = abs(code_first - code_expected)
let release_after_rst_ns = (t_release - t_rst) * 1e9
let tin_after_release_ns = (t_tin - t_release) * 1e9
let vbn_drift_pct = (vbn_pre - vbn_rel) / vbn_pre * 100
let vbp_drift_pct = (vbp_pre - vbp_rel) / vbp_pre * 100
let failures = (code_err gt 1) + ovr_first + abs(valid_count - 1) + (timeout_count gt 0) + (release_after_rst_ns lt 2595) + (lsb_ns le 0)
echo "first conversion: d0 $&width_ns ns, LSB $&lsb_ns ns, expected $&code_expected, got $&code_first"
echo "lsb_ns = $&lsb_ns"
echo "width_ns = $&width_ns"
echo "code_expected = $&code_expected"
echo "code_first = $&code_first"
echo "code_err = $&code_err"
echo "valid_count = $&valid_count"
echo "release_after_rst_ns = $&release_after_rst_ns"
echo "tin_after_release_ns = $&tin_after_release_ns"
echo "vbn_drift_pct = $&vbn_drift_pct"
echo "vbp_drift_pct = $&vbp_drift_pct"
echo "failures = $&failures"
.endc
.end
