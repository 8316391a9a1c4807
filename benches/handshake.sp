GUETRA handshake on real stages: front end, the last three stages (weights 4, 2, 1), completion detector, bias and capture logic (d_cosim)
* What it shows, at one corner (run at tt and ss_cold):
*   - reset: RST_N high for 1 ns, low 1-30 ns (the flops' asynchronous reset needs that edge), then
*     released; the reset hold keeps CLR high for the logic's settle hold (2.6 us: 65 cycles of the
*     bench's 40 ns clock for BIAS_SETTLE_NS = 1730); a TIN pulse in reset and one inside the reset
*     hold start nothing; the five pulses start at 2.94 us, 200 ns apart;
*   - five conversions on real stages: P1 5.5 ns, P2 0.2 ns (stretched to >= 0.5 ns, code 0),
*     P3 2.5 ns with a second 1 ns pulse inside its conversion (starts nothing), P4 40 ns (over
*     range: 7 with OVR; the still-high TIN starts nothing), P5 3.5 ns. One VALID per pulse; each
*     code within 1 of floor(width / LSB), the LSB measured from stage 5's line in P1 and stage 7's
*     in the first conversion that fires it to dd (in P1 at ss_cold, not at tt), each s to dd
*     (the slope of 4 and 1 units removes the line's fixed overhead);
*   - ACK (DONE to CLR) delay; DONE at least 1.2 ns after the first e7 (bundling); DONE falls only after
*     CLR rose (done_after_clr_ns) and after every idle report is high;
*   - at each CLR fall (the reset hold's end and the five ACKs), every state node listed below is
*     at its idle level within 10% of VDD (restore_failures, restore_worst_pct): the lines' inner
*     nodes (each unit's starved node a, each unit output, the dummy driver unit and the load unit;
*     m and s, at VSS when idle, of each line's first unit, its driver unit and the a path's first
*     unit), the a path's two units (a), the resgen's
*     latches and C-element (s, a, b, their latch nodes, ab/cb, f, pn/nn, pos/neg), the trigger
*     latches, replica latch and mutex (posf/negf, tp/tn/tr and their qb, r1/r2, g1/g2, e, z), and
*     the front end's busy latch and stretch.
* The stages are the core's stages 5 to 7 (weights 4, 2, 1), wired as in guetra_core; the missing
* MSB stages' completion flags are tied low and their idle reports high, so the code is 3 bits
* (B2..B0) and OVR is the AND of those bits, as in the core. RANGE comes from the logic's range
* register (rng) through the front end's latch; range_req is tied low (fine).
.option num_threads=1
.include spice/guetra_line4.spice
.include spice/guetra_line2.spice
.include spice/guetra_line1.spice
.include spice/guetra_stage4.spice
.include spice/guetra_stage2.spice
.include spice/guetra_stage1.spice
.include benches/lib/capture_cosim.sp

vdd vdd 0 {vdd}
Iref vdd iref dc 1u

* ---- stimulus, each through a kit inverter pair (real edges, real source impedance)
vtin tins 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0
+ 1000n 0 1000.05n {vdd} 1005n {vdd} 1005.05n 0
+ 2940n 0 2940.05n {vdd} 2945.55n {vdd} 2945.6n 0
+ 3140n 0 3140.05n {vdd} 3140.25n {vdd} 3140.3n 0
+ 3340n 0 3340.05n {vdd} 3342.55n {vdd} 3342.6n 0 3344n 0 3344.05n {vdd} 3345.05n {vdd} 3345.1n 0
+ 3540n 0 3540.05n {vdd} 3580.05n {vdd} 3580.1n 0
+ 3740n 0 3740.05n {vdd} 3743.55n {vdd} 3743.6n 0)
xtin1 tins 0 0 vdd vdd tinx sky130_fd_sc_hd__inv_1
xtin2 tinx 0 0 vdd vdd tin sky130_fd_sc_hd__inv_2
* RST_N: high 0-1 ns (an edge for the flops' asynchronous reset), low to 30 ns, then high
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 30n 0 30.1n {vdd})
* tie levels
xhi 0 0 0 vdd vdd hi sky130_fd_sc_hd__inv_1
xlo hi 0 0 vdd vdd lo sky130_fd_sc_hd__inv_1

* ---- the blocks under test
xbias iref rngc vbn vbp vdd 0 guetra_bias
xfront tin rng clr d0 rngc busy fidle vdd 0 guetra_front
xs5 d0 vdd clr lo d5 bit2 k5 z5 e5 idle5 vbn vbp vdd 0 guetra_stage4
xs6 d5 bit2 clr k5 d6 bit1 k6 z6 e6 idle6 vbn vbp vdd 0 guetra_stage2
xs7 d6 bit1 clr k6 d7 bit0 k7 z7 e7 idle7 vbn vbp vdd 0 guetra_stage1
xd7load d7 0 0 vdd vdd d7_nc sky130_fd_sc_hd__inv_1
xdone lo lo lo lo z5 z6 z7 e7 hi hi hi hi idle5 idle6 idle7 fidle clr done vdd 0 guetra_done
xovr bit2 bit1 bit0 0 0 vdd vdd ovr_i sky130_fd_sc_hd__and3_1
xob2 bit2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xob1 bit1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xob0 bit0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xoovr ovr_i 0 0 vdd vdd ovr sky130_fd_sc_hd__buf_2
xcap rst_n done lo lo lo lo b2 b1 b0 ovr busy lo clr rng code6 code5 code4 code3 code2 code1 code0
+ ovr_q valid timeout vdd 0 guetra_capture_cosim
* estimated wire loads of the glue nets, as in guetra_core
cw_d0 d0 0 3f
cw_d5 d5 0 3f
cw_d6 d6 0 3f
cw_k5 k5 0 3f
cw_k6 k6 0 3f
cw_b2 bit2 0 5f
cw_b1 bit1 0 5f
cw_b0 bit0 0 5f
cw_z5 z5 0 5f
cw_z6 z6 0 5f
cw_z7 z7 0 5f
cw_e7 e7 0 5f
cw_clr clr 0 20f
cw_vbn vbn 0 50f
cw_vbp vbp 0 50f

.save v(vdd) v(tin) v(rst_n) v(clr) v(done) v(fidle) v(idle5) v(idle6) v(idle7) v(e7) v(valid)
+ v(timeout) v(code2) v(code1) v(code0) v(ovr_q) v(vbn)
.save v(xs5.xline.xc.x1.mid) v(xs5.xline.xc.mid) v(xs5.xline.xc.x2.mid) v(xs5.dd) v(xs5.xline.nc_ld)
+ v(xs5.xline.c0) v(xs5.s) v(xs5.xrg.se) v(xs5.xrg.a1e) v(xs5.xrg.ax) v(xs5.xrg.ay) v(xs5.a)
+ v(xs5.b) v(xs5.xrg.ab) v(xs5.f) v(xs5.pos) v(xs5.neg) v(xs5.xtr.posf) v(xs5.xtr.negf)
+ v(xs5.xtr.tp) v(xs5.xtr.tn) v(xs5.xtr.tr) v(xs5.xtr.r1) v(xs5.xtr.r2) v(xs5.xtr.g1) v(xs5.xtr.g2)
+ v(z5) v(e5) v(xs6.xline.xc.mid) v(xs6.dd) v(xs6.xline.nc_ld) v(xs6.xline.c0) v(xs6.s)
+ v(xs6.xrg.se) v(xs6.xrg.a1e) v(xs6.xrg.ax) v(xs6.xrg.ay) v(xs6.a) v(xs6.b) v(xs6.xrg.ab) v(xs6.f)
+ v(xs6.pos) v(xs6.neg) v(xs6.xtr.posf) v(xs6.xtr.negf) v(xs6.xtr.tp) v(xs6.xtr.tn) v(xs6.xtr.tr)
+ v(xs6.xtr.r1) v(xs6.xtr.r2) v(xs6.xtr.g1) v(xs6.xtr.g2) v(z6) v(e6) v(xs7.dd)
+ v(xs7.xline.nc_ld) v(xs7.xline.c0) v(xs7.s) v(xs7.xrg.se) v(xs7.xrg.a1e) v(xs7.xrg.ax)
+ v(xs7.xrg.ay) v(xs7.a) v(xs7.b) v(xs7.xrg.ab) v(xs7.f) v(xs7.pos) v(xs7.neg) v(xs7.xtr.posf)
+ v(xs7.xtr.negf) v(xs7.xtr.tp) v(xs7.xtr.tn) v(xs7.xtr.tr) v(xs7.xtr.r1) v(xs7.xtr.r2)
+ v(xs7.xtr.g1) v(xs7.xtr.g2) v(z7) v(e7) v(xfront.s) v(xfront.sd1) v(xfront.sdel) v(busy)
+ v(d0) v(xs5.xline.xc.x1.x1.x1.a) v(xs5.xline.xc.x1.x2.x1.a) v(xs5.xline.xc.x2.x1.x1.a)
+ v(xs5.xline.xc.x2.x2.x1.a) v(xs5.xline.xld.a) v(xs5.xline.xdu.a) v(xs5.xrg.qbs) v(xs5.xrg.qba1)
+ v(xs5.xrg.qba) v(xs5.xrg.qbb) v(xs5.xrg.cb) v(xs5.xrg.pn) v(xs5.xrg.nn) v(xs5.xtr.qbtp)
+ v(xs5.xtr.qbtn) v(xs5.xtr.qbtr) v(xs5.xtr.qbe) v(xs5.xtr.qbz) v(xs5.xtr.g1b) v(xs5.xtr.g2b)
+ v(xs6.xline.xc.x1.x1.a) v(xs6.xline.xc.x2.x1.a) v(xs6.xline.xld.a) v(xs6.xline.xdu.a) v(xs6.xrg.qbs)
+ v(xs6.xrg.qba1) v(xs6.xrg.qba) v(xs6.xrg.qbb) v(xs6.xrg.cb) v(xs6.xrg.pn) v(xs6.xrg.nn)
+ v(xs6.xtr.qbtp) v(xs6.xtr.qbtn) v(xs6.xtr.qbtr) v(xs6.xtr.qbe) v(xs6.xtr.qbz) v(xs6.xtr.g1b)
+ v(xs6.xtr.g2b) v(xs7.xline.xc.x1.a) v(xs7.xline.xld.a) v(xs7.xline.xdu.a) v(xs7.xrg.qbs)
+ v(xs7.xrg.qba1) v(xs7.xrg.qba) v(xs7.xrg.qbb) v(xs7.xrg.cb) v(xs7.xrg.pn) v(xs7.xrg.nn)
+ v(xs7.xtr.qbtp) v(xs7.xtr.qbtn) v(xs7.xtr.qbtr) v(xs7.xtr.qbe) v(xs7.xtr.qbz) v(xs7.xtr.g1b)
+ v(xs7.xtr.g2b) v(xfront.sx)
* the third cut's unit: a line's first unit, its dummy driver and the a path's first unit have m and s
* at VSS when idle (W2); the a path's two units have a high
.save v(xs5.xline.xc.x1.x1.x1.m) v(xs5.xline.xc.x1.x1.x1.s) v(xs5.xline.xdu.m) v(xs5.xline.xdu.s) v(xs5.xrg.xru.m) v(xs5.xrg.xru.s) v(xs6.xline.xc.x1.x1.m) v(xs6.xline.xc.x1.x1.s) v(xs6.xline.xdu.m)
+ v(xs6.xline.xdu.s) v(xs6.xrg.xru.m) v(xs6.xrg.xru.s) v(xs7.xline.xc.x1.m) v(xs7.xline.xc.x1.s) v(xs7.xline.xdu.m) v(xs7.xline.xdu.s) v(xs7.xrg.xru.m) v(xs7.xrg.xru.s)
+ v(xs5.xrg.xru.a) v(xs5.xrg.xrl.a) v(xs6.xrg.xru.a) v(xs6.xrg.xrl.a) v(xs7.xrg.xru.a) v(xs7.xrg.xrl.a)
* the time step is bounded by the truncation error and the logic's events; tmax 1 ns keeps the
* 3.99 us run from taking 20 ps steps through the idle reset hold
.tran 0.1n 3990n 0 1n

.control
set num_threads=1
run
rusage all
let half = mean(v(vdd)) / 2
let vddv = mean(v(vdd))
* measures: each one is used below, so a missing one voids the run
meas tran w_tin1 trig v(tin) val=$&half rise=1 td=2890n targ v(tin) val=$&half fall=1 td=2890n
meas tran w_d01 trig v(d0) val=$&half rise=1 td=2890n targ v(d0) val=$&half fall=1 td=2890n
meas tran w_d02 trig v(d0) val=$&half rise=1 td=3090n targ v(d0) val=$&half fall=1 td=3090n
meas tran w_d03 trig v(d0) val=$&half rise=1 td=3290n targ v(d0) val=$&half fall=1 td=3290n
meas tran w_d05 trig v(d0) val=$&half rise=1 td=3690n targ v(d0) val=$&half fall=1 td=3690n
meas tran t_s5 when v(xs5.s)=$&half rise=1 td=2890n
meas tran t_dd5 when v(xs5.dd)=$&half rise=1 td=2890n
* stage 7's line from the first conversion in which it fires to dd: a zero granted in stage 6 clears
* stage 7's line after its s rose (P1 at tt, third cut), so s is taken as its rise in the 3 ns before
* that dd (one unit, about 1 ns fine, before it)
meas tran t_dd7 when v(xs7.dd)=$&half rise=1 td=2890n
let td_s7 = t_dd7 - 3n
meas tran t_s7 when v(xs7.s)=$&half rise=1 td=$&td_s7
meas tran t_ack trig v(done) val=$&half rise=1 td=2890n targ v(clr) val=$&half rise=1 td=2890n
* bundling: from e7's first rise to the DONE rise that follows it (a conversion whose stage 7 grants z
* has no e7; some pulse here grants e7: P4 over range at least)
meas tran t_e7 when v(e7)=$&half rise=1 td=2890n
meas tran t_bundle trig v(e7) val=$&half rise=1 td=2890n targ v(done) val=$&half rise=1 td=$&t_e7
meas tran t_done_fall when v(done)=$&half fall=1 td=2890n
meas tran t_clr_rise when v(clr)=$&half rise=1 td=2890n
meas tran t_idle5 when v(idle5)=$&half rise=1 td=2890n
meas tran t_idle6 when v(idle6)=$&half rise=1 td=2890n
meas tran t_idle7 when v(idle7)=$&half rise=1 td=2890n
meas tran t_reset_end when v(clr)=$&half fall=1 td=30n
* codes after each conversion, from the CODE and OVR_Q bridges
let pk = vector(5) * 200n + 3130n
let codes = vector(5)
let ovrs = vector(5)
let j = 0
while j < 5
  let tj = pk[j]
  meas tran c2 find v(code2) at=$&tj
  meas tran c1 find v(code1) at=$&tj
  meas tran c0 find v(code0) at=$&tj
  meas tran co find v(ovr_q) at=$&tj
  let codes[j] = (c2 gt half) * 4 + (c1 gt half) * 2 + (c0 gt half)
  let ovrs[j] = co gt half
  let j = j + 1
end
* edge counts: 0/1 vector, then the 0->1 steps
let n = length(time)
let bv = v(valid) gt half
let bd = v(d0) gt half
let bt = v(timeout) gt half
let bc = v(clr) gt half
let valid_count = floor(mean(bv[1,n-1] gt bv[0,n-2]) * (n-1) + 0.5)
let d0_count = floor(mean(bd[1,n-1] gt bd[0,n-2]) * (n-1) + 0.5)
let timeout_count = floor(mean(bt) * n + 0.5)
let clr_falls = floor(mean(bc[0,n-2] gt bc[1,n-1]) * (n-1) + 0.5)
* the corner's LSB: stage 5's line is 4 units, stage 7's 1 unit, both with the same overhead
let lsb_ns = ((t_dd5 - t_s5) - (t_dd7 - t_s7)) / 3 * 1e9
let wd = vector(5)
let wd[0] = w_d01 * 1e9
let wd[1] = w_d02 * 1e9
let wd[2] = w_d03 * 1e9
let wd[3] = 1000
let wd[4] = w_d05 * 1e9
let expect = floor(wd / lsb_ns)
let expect[3] = 7
let code_err = abs(codes - expect)
let code_err_max = vecmax(code_err)
let ovr_err = abs(ovrs - (vector(5) eq 3))
let d0_err_ps = (w_d01 - w_tin1) * 1e12
let d0_short_ns = w_d02 * 1e9
let ack_delay_ns = t_ack * 1e9
let bundle_ns = t_bundle * 1e9
let done_after_clr_ns = (t_done_fall - t_clr_rise) * 1e9
let t_idle_last = max(t_idle5, max(t_idle6, t_idle7))
let done_after_idle_ns = (t_done_fall - t_idle_last) * 1e9
let reset_release_ns = t_reset_end * 1e9
* ---- restore check at each CLR fall: the time point just before the crossing
let nclr = 6
let kidx = vector(6)
let j = 0
while j < 6
  let jf = j + 1
  meas tran tcf when v(clr)=$&half fall=$&jf td=30n
  let kidx[j] = mean(time lt tcf) * n - 1
  let j = j + 1
end
set lownodes = ( xs5.xline.xc.x1.mid xs5.xline.xc.mid xs5.xline.xc.x2.mid xs5.dd xs5.xline.nc_ld xs5.xline.c0 xs5.s xs5.xrg.se )
set lownodes = ( $lownodes xs5.xrg.a1e xs5.xrg.ax xs5.xrg.ay xs5.a xs5.b xs5.xrg.ab xs5.f xs5.pos )
set lownodes = ( $lownodes xs5.neg xs5.xtr.posf xs5.xtr.negf xs5.xtr.tp xs5.xtr.tn xs5.xtr.tr xs5.xtr.r1 xs5.xtr.r2 )
set lownodes = ( $lownodes xs5.xtr.g1 xs5.xtr.g2 z5 e5 xs6.xline.xc.mid xs6.dd xs6.xline.nc_ld xs6.xline.c0 )
set lownodes = ( $lownodes xs6.s xs6.xrg.se xs6.xrg.a1e xs6.xrg.ax xs6.xrg.ay xs6.a xs6.b xs6.xrg.ab )
set lownodes = ( $lownodes xs6.f xs6.pos xs6.neg xs6.xtr.posf xs6.xtr.negf xs6.xtr.tp xs6.xtr.tn xs6.xtr.tr )
set lownodes = ( $lownodes xs6.xtr.r1 xs6.xtr.r2 xs6.xtr.g1 xs6.xtr.g2 z6 e6 xs7.dd xs7.xline.nc_ld )
set lownodes = ( $lownodes xs7.xline.c0 xs7.s xs7.xrg.se xs7.xrg.a1e xs7.xrg.ax xs7.xrg.ay xs7.a xs7.b )
set lownodes = ( $lownodes xs7.xrg.ab xs7.f xs7.pos xs7.neg xs7.xtr.posf xs7.xtr.negf xs7.xtr.tp xs7.xtr.tn )
set lownodes = ( $lownodes xs7.xtr.tr xs7.xtr.r1 xs7.xtr.r2 xs7.xtr.g1 xs7.xtr.g2 z7 e7 xfront.s )
set lownodes = ( $lownodes xfront.sd1 xfront.sdel busy d0 )
set lownodes = ( $lownodes xs5.xline.xc.x1.x1.x1.m xs5.xline.xc.x1.x1.x1.s xs5.xline.xdu.m xs5.xline.xdu.s xs5.xrg.xru.m xs5.xrg.xru.s xs6.xline.xc.x1.x1.m xs6.xline.xc.x1.x1.s xs6.xline.xdu.m )
set lownodes = ( $lownodes xs6.xline.xdu.s xs6.xrg.xru.m xs6.xrg.xru.s xs7.xline.xc.x1.m xs7.xline.xc.x1.s xs7.xline.xdu.m xs7.xline.xdu.s xs7.xrg.xru.m xs7.xrg.xru.s )
set highnodes = ( xs5.xline.xc.x1.x1.x1.a xs5.xline.xc.x1.x2.x1.a xs5.xline.xc.x2.x1.x1.a xs5.xline.xc.x2.x2.x1.a xs5.xline.xld.a xs5.xline.xdu.a xs5.xrg.qbs xs5.xrg.qba1 )
set highnodes = ( $highnodes xs5.xrg.qba xs5.xrg.qbb xs5.xrg.cb xs5.xrg.pn xs5.xrg.nn xs5.xtr.qbtp xs5.xtr.qbtn xs5.xtr.qbtr )
set highnodes = ( $highnodes xs5.xtr.qbe xs5.xtr.qbz xs5.xtr.g1b xs5.xtr.g2b xs6.xline.xc.x1.x1.a xs6.xline.xc.x2.x1.a xs6.xline.xld.a xs6.xline.xdu.a )
set highnodes = ( $highnodes xs6.xrg.qbs xs6.xrg.qba1 xs6.xrg.qba xs6.xrg.qbb xs6.xrg.cb xs6.xrg.pn xs6.xrg.nn xs6.xtr.qbtp )
set highnodes = ( $highnodes xs6.xtr.qbtn xs6.xtr.qbtr xs6.xtr.qbe xs6.xtr.qbz xs6.xtr.g1b xs6.xtr.g2b xs7.xline.xc.x1.a xs7.xline.xld.a )
set highnodes = ( $highnodes xs7.xline.xdu.a xs7.xrg.qbs xs7.xrg.qba1 xs7.xrg.qba xs7.xrg.qbb xs7.xrg.cb xs7.xrg.pn xs7.xrg.nn )
set highnodes = ( $highnodes xs7.xtr.qbtp xs7.xtr.qbtn xs7.xtr.qbtr xs7.xtr.qbe xs7.xtr.qbz xs7.xtr.g1b xs7.xtr.g2b xfront.sx )
set highnodes = ( $highnodes xs5.xrg.xru.a xs5.xrg.xrl.a xs6.xrg.xru.a xs6.xrg.xrl.a xs7.xrg.xru.a xs7.xrg.xrl.a )
let restore_failures = 0
let restore_worst_pct = 0
set worst_node = none
foreach nd $lownodes
  let vn = v($nd)
  let j = 0
  while j < 6
    let kk = kidx[j]
    let dev = vn[kk] / vddv * 100
    if dev > restore_worst_pct
      let restore_worst_pct = dev
      set worst_node = $nd
    end
    if dev > 10
      let restore_failures = restore_failures + 1
      let jc = j + 1
      echo "not restored: $nd at clear $&jc, $&dev % of VDD from idle"
    end
    let j = j + 1
  end
end
foreach nd $highnodes
  let vn = v($nd)
  let j = 0
  while j < 6
    let kk = kidx[j]
    let dev = (vddv - vn[kk]) / vddv * 100
    if dev > restore_worst_pct
      let restore_worst_pct = dev
      set worst_node = $nd
    end
    if dev > 10
      let restore_failures = restore_failures + 1
      let jc = j + 1
      echo "not restored: $nd at clear $&jc, $&dev % of VDD from idle"
    end
    let j = j + 1
  end
end
let failures = abs(valid_count - 5) + abs(d0_count - 5) + (timeout_count gt 0) + abs(clr_falls - 6) + (code_err_max gt 1) + vecmax(ovr_err) + (abs(d0_err_ps) gt 20) + (d0_short_ns lt 0.5) + (ack_delay_ns gt 5) + (bundle_ns lt 1.2) + (done_after_clr_ns le 0) + (done_after_idle_ns lt 0) + (restore_failures gt 0) + (lsb_ns le 0)
* codes, expected codes and OVR of P1..P5 (a table, not figures)
let j = 0
while j < 5
  let jp = j + 1
  let cj = codes[j]
  let ej = expect[j]
  let oj = ovrs[j]
  let wj = wd[j]
  echo "P$&jp: d0 $&wj ns, code $&cj, expected $&ej, ovr $&oj"
  let j = j + 1
end
echo "worst restored node: $worst_node"
echo "lsb_ns = $&lsb_ns"
echo "valid_count = $&valid_count"
echo "d0_count = $&d0_count"
echo "clr_falls = $&clr_falls"
echo "code_err_max = $&code_err_max"
echo "d0_err_ps = $&d0_err_ps"
echo "d0_short_ns = $&d0_short_ns"
echo "ack_delay_ns = $&ack_delay_ns"
echo "bundle_ns = $&bundle_ns"
echo "done_after_clr_ns = $&done_after_clr_ns"
echo "done_after_idle_ns = $&done_after_idle_ns"
echo "reset_release_ns = $&reset_release_ns"
echo "restore_failures = $&restore_failures"
echo "restore_worst_pct = $&restore_worst_pct"
echo "failures = $&failures"
.endc
.end
