GUETRA handshake: front end, completion detector and capture logic (d_cosim) with stage stand-ins
* Shows, at one corner: the first conversion after reset completes with the right code;
* d0 width against TIN for a 5 ns and a 0.2 ns pulse (stretched to >= 0.5 ns); DONE -> CLR
* (ACK) delay; DONE falls only after CLR rises and every idle report is high; one VALID per
* pulse; DONE at least 1.2 ns after z1 (bits settle within 1 ns, 200 ps margin);
* a TIN pulse during reset, a second pulse inside a conversion and a TIN still high
* after an over-range conversion start nothing.
*
* Stage stand-in (bench only): "ended" = busy AND NOT d0, delayed by eight dlygate4sd3
* (about 3 ns, a stage chain's tail), clocks a flop that sets z1 until clr; idle1 = NOT z1
* delayed by one dlygate4sd3 (a clear that takes time). e7 = busy AND fs, where fs is a
* window that stands for full scale during the long (over-range) pulse. Bits are a fixed
* code, 1011001 = 89, from tie cells; the checks are of the handshake, not of conversion.
.option num_threads=1
.include benches/lib/capture_cosim.sp

vdd vdd 0 {vdd}

* ---- stimulus, each through a kit inverter pair (real edges, real source impedance)
* TIN: during reset 10-15 ns; P1 5 ns at 100; P2 0.2 ns at 200; P3 5 ns at 300 with a
* second 1 ns pulse at 306.5 (inside its conversion); P4 40 ns at 400 (over range, ends
* by full scale at 420); P5 3 ns at 500.
vtin tins 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0
+ 100n 0 100.05n {vdd} 105.0n {vdd} 105.05n 0
+ 200n 0 200.05n {vdd} 200.2n {vdd} 200.25n 0
+ 300n 0 300.05n {vdd} 305n {vdd} 305.05n 0 306.5n 0 306.55n {vdd} 307.5n {vdd} 307.55n 0
+ 400n 0 400.05n {vdd} 440n {vdd} 440.05n 0
+ 500n 0 500.05n {vdd} 503n {vdd} 503.05n 0)
xtin1 tins 0 0 vdd vdd tinx sky130_fd_sc_hd__inv_1
xtin2 tinx 0 0 vdd vdd tin sky130_fd_sc_hd__inv_2
vclk clks 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
xclk1 clks 0 0 vdd vdd clkx sky130_fd_sc_hd__inv_1
xclk2 clkx 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
vrst rsts 0 pwl(0 0 30n 0 30.1n {vdd})
xrst1 rsts 0 0 vdd vdd rstx sky130_fd_sc_hd__inv_1
xrst2 rstx 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1
vfs fss 0 pwl(0 0 420n 0 420.05n {vdd} 432n {vdd} 432.05n 0)
xfs1 fss 0 0 vdd vdd fsx sky130_fd_sc_hd__inv_1
xfs2 fsx 0 0 vdd vdd fs sky130_fd_sc_hd__inv_1
* tie levels for the fixed bits, RANGE (fine) and unused flags
xhi 0 0 0 vdd vdd hi sky130_fd_sc_hd__inv_1
xlo hi 0 0 vdd vdd lo sky130_fd_sc_hd__inv_1

* ---- the blocks under test
xfront tin lo clr d0 rng busy fidle vdd 0 guetra_front
xdone z1 lo lo lo lo lo lo e7 idle1 hi hi hi hi hi idle7 fidle clr done vdd 0 guetra_done
xcap clk rst_n done hi lo hi hi lo lo hi lo busy lo clr code6 code5 code4 code3 code2 code1 code0
+ ovr_q valid timeout vdd 0 guetra_capture_cosim

* ---- d0 load: the weight-64 stage's input, a kit gate input and its wire
xd0load d0 0 0 vdd vdd d0l sky130_fd_sc_hd__inv_2
cd0 d0 0 2f
cd0l d0l 0 1f

* ---- stage stand-in (bench only)
xd0b d0 0 0 vdd vdd d0b sky130_fd_sc_hd__inv_1
xend busy d0b 0 0 vdd vdd ended sky130_fd_sc_hd__and2_1
xe1 ended 0 0 vdd vdd en1 sky130_fd_sc_hd__dlygate4sd3_1
xe2 en1 0 0 vdd vdd en2 sky130_fd_sc_hd__dlygate4sd3_1
xe3 en2 0 0 vdd vdd en3 sky130_fd_sc_hd__dlygate4sd3_1
xe4 en3 0 0 vdd vdd en4 sky130_fd_sc_hd__dlygate4sd3_1
xe5 en4 0 0 vdd vdd en5 sky130_fd_sc_hd__dlygate4sd3_1
xe6 en5 0 0 vdd vdd en6 sky130_fd_sc_hd__dlygate4sd3_1
xe7 en6 0 0 vdd vdd en7 sky130_fd_sc_hd__dlygate4sd3_1
xe8 en7 0 0 vdd vdd en8 sky130_fd_sc_hd__dlygate4sd3_1
xclrb clr 0 0 vdd vdd clrb sky130_fd_sc_hd__inv_1
xz1 en8 hi clrb 0 0 vdd vdd z1 sky130_fd_sc_hd__dfrtp_1
xi1a z1 0 0 vdd vdd z1b sky130_fd_sc_hd__inv_1
xi1b z1b 0 0 vdd vdd idle1 sky130_fd_sc_hd__dlygate4sd3_1
xe7g busy fs 0 0 vdd vdd e7 sky130_fd_sc_hd__and2_1
xi7 e7 0 0 vdd vdd idle7 sky130_fd_sc_hd__inv_1
cz1 z1 0 1f
ce7 e7 0 1f

.save v(vdd) v(tin) v(d0) v(busy) v(fidle) v(z1) v(e7) v(idle1) v(done) v(clr) v(valid) v(timeout)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(ovr_q) v(rst_n)
.tran 20p 560n


.control
set num_threads=1
run
let half = mean(v(vdd)) / 2
* measures: each one is used below, so a missing one voids the run
meas tran w_tin1 trig v(tin) val=$&half rise=1 td=90n targ v(tin) val=$&half fall=1 td=90n
meas tran w_d01 trig v(d0) val=$&half rise=1 td=90n targ v(d0) val=$&half fall=1 td=90n
meas tran w_tin2 trig v(tin) val=$&half rise=1 td=190n targ v(tin) val=$&half fall=1 td=190n
meas tran w_d02 trig v(d0) val=$&half rise=1 td=190n targ v(d0) val=$&half fall=1 td=190n
meas tran t_ack trig v(done) val=$&half rise=1 td=90n targ v(clr) val=$&half rise=1 td=90n
meas tran t_bundle trig v(z1) val=$&half rise=1 td=90n targ v(done) val=$&half rise=1 td=90n
meas tran t_done_fall when v(done)=$&half fall=1 td=90n
meas tran t_clr_rise when v(clr)=$&half rise=1 td=90n
meas tran t_idle_rise when v(idle1)=$&half rise=1 td=90n
meas tran t_valid1 when v(valid)=$&half rise=1 td=90n
meas tran t_clr_end when v(clr)=$&half fall=1 td=30n
meas tran code_first_6 find v(code6) at=150n
meas tran code_first_5 find v(code5) at=150n
meas tran code_first_4 find v(code4) at=150n
meas tran code_first_3 find v(code3) at=150n
meas tran code_first_2 find v(code2) at=150n
meas tran code_first_1 find v(code1) at=150n
meas tran code_first_0 find v(code0) at=150n
meas tran code_first_pre find v(code6) at=99n
* rising edges of a node: 0/1 vector, then count the 0->1 steps
let n = length(time)
let bv = v(valid) gt half
let bd = v(d0) gt half
let bt = v(timeout) gt half
let valid_count = mean(bv[1,n-1] gt bv[0,n-2]) * (n-1)
let d0_count = mean(bd[1,n-1] gt bd[0,n-2]) * (n-1)
let timeout_count = mean(bt) * n
let code_first = (code_first_6 gt half)*64 + (code_first_5 gt half)*32 + (code_first_4 gt half)*16 + (code_first_3 gt half)*8 + (code_first_2 gt half)*4 + (code_first_1 gt half)*2 + (code_first_0 gt half)
let code_before = (code_first_pre gt half)*64
let d0_err_ps = (w_d01 - w_tin1) * 1e12
let d0_short_ns = w_d02 * 1e9
let tin_short_ns = w_tin2 * 1e9
let ack_delay_ns = t_ack * 1e9
let bundle_ns = t_bundle * 1e9
let done_after_clr_ns = (t_done_fall - t_clr_rise) * 1e9
let done_after_idle_ns = (t_done_fall - t_idle_rise) * 1e9
let reset_release_ns = t_clr_end * 1e9
let valid_after_done_ns = (t_valid1 - t_clr_rise) * 1e9
let failures = abs(valid_count - 5) + abs(d0_count - 5) + (timeout_count gt 0) + (code_first ne 89) + (code_before ne 0) + (abs(d0_err_ps) gt 20) + (d0_short_ns lt 0.5) + (ack_delay_ns gt 5) + (bundle_ns lt 1.2) + (done_after_clr_ns le 0) + (done_after_idle_ns lt 0)
echo "valid_count = $&valid_count"
echo "d0_count = $&d0_count"
echo "code_first = $&code_first"
echo "d0_err_ps = $&d0_err_ps"
echo "d0_short_ns = $&d0_short_ns"
echo "tin_short_ns = $&tin_short_ns"
echo "ack_delay_ns = $&ack_delay_ns"
echo "bundle_ns = $&bundle_ns"
echo "done_after_clr_ns = $&done_after_clr_ns"
echo "done_after_idle_ns = $&done_after_idle_ns"
echo "valid_after_ack_ns = $&valid_after_done_ns"
echo "reset_release_ns = $&reset_release_ns"
echo "failures = $&failures"
.endc
.end
