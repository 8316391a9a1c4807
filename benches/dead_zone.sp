dead_zone: residue dead zone, decision and bit of the weight-8 stage (guetra_stage8), fine range
* One guetra_stage8 with its guetra_bias (IREF 1 uA), din through a kit buffer, dout loaded by the next
* stage's residue generator (its s shows that the residue was taken) and its wire. The bias carries the
* rest of the converter's idle units on vbn and vbp (benches/lib/guetra_bias_load.sp), as in the
* converter: 160 units there (127 line units; in each of the 7 stages the line's dummy driver and
* load units and the a path's two units; the weight-1 OVR stage's 5), less the 14 in this deck (12 in
* the stage, 2 in the next residue generator): n = 146 on vbn; on vbp 144 (the dummy loads XLD and XRL
* have their cascode's gate on VSS), less this deck's 11: np = 133 (V3, W3).
* Run 0 measures the stage's own weight in this run, fine: W8 = (b - din rise) - (a - din fall), the din
* width at which a and b come together (8 units of this corner, the a-path copy of the fixed overhead
* cancelling the line's); weight_err compares it with 8 unit delays, the slope of the chain from unit 1's
* output to unit 7's (units8_ns), as the converter's LSB is a slope; line8_ns is the chain c0 to dd, which
* also holds the last unit's extra load (dd's latch and idle sense), copied by the a path. Run 1 does the
* same in the coarse range (RANGE high into the bias). weight_err_ps is the fine range's figure.
* Then, fine, with delta = din width - W8 (din width measured at the stage's pin):
*  - coarse sweep, delta -1.5 .. +1.5 ns, in 0.1 ns steps with bin = 1 (31 runs) and in 0.3 ns
*    steps with bin = 0 (11 runs; bin changes only the bit rule);
*  - bisection (bin = 1, from the coarse brackets) of both edges of the dead zone (dout does not set
*    the next stage's s; to 3 ps) and of both edges of the zero zone (z granted, not e; to 6 ps);
*  - fine points at the zero-zone edges (the late-trigger race: a trigger fires almost with
*    "both came", the mutex grants z; bout must still read 1), both values of bin.
* The look and the clear follow the converter's handshake (W3):
*  - the grant (z or e), the bit and the triggers are read at the look, the earliest time at which DONE
*    could come in the converter: the second event at the stage's a/b latches, plus three stage delays
*    (stages 5, 6 and 7 passing the residue's end on; each taken as this stage's own pass delay, din fall
*    to dout fall with a second in run 0), plus 3.4 ns for stage 7's decision and guetra_done's bundling
*    delay (design review W3: at least about 3.4 ns plus three stage delays, for stage 4). A grant later
*    than that would come after DONE: the point fails (no_grant_points).
*  - the clear is taken 0.2 ns after the look (ACK after DONE, about 0.22 ns at tt) and held to the run's
*    end, 10 ns later: in the converter it lasts until every stage reports idle (DONE falls only then,
*    guetra_done), so the bench measures the time idle takes to come back (idle_max_ns) and counts a point
*    whose idle never comes back within the 10 ns (idle_fail).
* Every run checks: exactly one of z, e (the other never above 10% of VDD), no short or runt kout
* pulse, the bit rule (bout = z ? 1 : bin xor (delta < 0)), no e without the next stage started
* (a hang), idle back after the clear, and the residue width against |delta|.
* A measure that fails sets mfail and the figures are not printed.
* Probes: ports of the stage (din, dout, z, e, bout, kout, idle), and its nets a, b, dd, the line's c0 and
* unit taps, and the triggers' tp, tn as in the schematic (signoff maps them on the extracted stage).
.option num_threads=1 klu chgtol=1e-16 reltol=5e-4
.include spice/guetra_chain1.spice
.include spice/guetra_chain2.spice
.include spice/guetra_chain4.spice
.include spice/guetra_chain8.spice
.include spice/guetra_line8.spice
.include spice/guetra_stage8.spice
.include benches/lib/guetra_bias_load.sp
.param wid=10n bin=1 tc2=20n rng=0
.csparam vddc={vdd}

VDD VDD 0 {vdd}
VSS VSS 0 0
* bias: IREF from outside; RANGE through a kit buffer (0 fine, 1 coarse); the rest of the converter's
* idle units on vbn and vbp
IREF VDD iref 1u
Vrng rngs 0 {rng*vdd}
xbr rngs VSS VSS VDD VDD rng sky130_fd_sc_hd__buf_1
xbias iref rng vbn vbp VDD VSS guetra_bias
xbl vbn vbp VDD VSS guetra_bias_load n=146 np=133
* clear until 0.8 ns, released, taken again at tc2 (0.2 ns after the look, placed from run 0's figures)
* and held to the run's end (10 ns): the stage must report idle within it
Vclr clrs 0 PWL(0 {vdd} 0.8n {vdd} 0.85n 0 {tc2} 0 {tc2+0.05n} {vdd})
xbc clrs VSS VSS VDD VDD clr sky130_fd_sc_hd__buf_2
* din: rises at 1.5 ns, width wid, through a kit buffer
Vin dins 0 PWL(0 0 1.5n 0 1.55n {vdd} {1.55n+wid} {vdd} {1.6n+wid} 0)
xbd dins VSS VSS VDD VDD din sky130_fd_sc_hd__buf_2
Vbin bins 0 {bin*vdd}
xbb bins VSS VSS VDD VDD bin sky130_fd_sc_hd__buf_1

* the stage under test (kin = 0)
x1 din bin clr VSS dout bout kout z e idle vbn vbp VDD VSS guetra_stage8
* the next stage's input: its residue generator (sn = its s), cleared by that stage's clear NOR of clr and this
* stage's kout (the kill), which is also kout's load; its bin load
xn dout VSS clrbn sn an bn fn doutn posn negn vbn vbp VDD VSS guetra_resgen
xlb bout VSS VSS VDD VDD nc_lb sky130_fd_sc_hd__inv_1
xlk clr kout VSS VSS VDD VDD clrbn sky130_fd_sc_hd__nor2_4
* estimated wire loads of the glue nets between blocks (the converter's, outside the stage)
Cw_din din VSS 2f
Cw_dout dout VSS 2f
Cw_bout bout VSS 2f
Cw_kout kout VSS 2f
Cw_z z VSS 2f
Cw_e e VSS 2f

.save v(din) v(dout) v(z) v(e) v(bout) v(kout) v(sn) v(idle) v(x1.a) v(x1.b) v(x1.dd) v(x1.xline.c0)
.save v(x1.xtr.tp) v(x1.xtr.tn) v(x1.xline.xc.x1.x1.mid) v(x1.xline.xc.x2.x2.mid)

.control
set num_threads=1
setplot const
let vh = vddc/2
let lo10 = 0.1*vddc
let hi90 = 0.9*vddc
set vhs = "$&vh"
let mfail = 0
let weff = 0
let wcorr = 0
let chain8 = 0
let units8 = 0
let adel = 0
let weffc = 0
let weff0 = 0
let weffc0 = 0
let wcorrc = 0
let chain8c = 0
let units8c = 0
let tdr0 = 0
let tpass = 0
let rngv = 0
let nogrant = 0
let idlemax = 0
let tlookv = 0
let ph = 0
let ci = 0
let bi = 0
let it = 0
let fi = 0
let nb = 5
let far = 0
let near = 0
let edge = vector(4)*0
let cres = vector(42)*0
let cgr = vector(42)*0
let npts = 0
let onehot = 0
let nz = 0
let nztrig = 0
let biterr = 0
let hang = 0
let kmin = 1
let nrunt = 0
let rerr = 0
let sdel = 0
let idlefail = 0
* results of one run, copied out of its plot (they must exist in const before)
let r_tdr = 0
let r_tdf = 0
let r_ta = 0
let r_tb = 0
let r_tc0 = 0
let r_tdd = 0
let r_tu1 = 0
let r_tu7 = 0
let r_tdof = 0
let r_tidl = 0
let r_reach = 0
let r_zmax = 0
let r_emax = 0
let r_kmax = 0
let r_dmax = 0
let r_zend = 0
let r_eend = 0
let r_bend = 0
let r_tpend = 0
let r_tnend = 0
let r_iend = 0
let r_tor = 0
let r_tof = 0
let r_kr = 0
let r_kf = 0
let r_tg = 0
let d = 0
let bn = 1
let wset = 10e-9
let run = 1
while run gt 0.5
  setplot const
  * ---------------- choose the point ----------------
  let rngv = 0
  if ph eq 0
    * 12 ns: a residue of 1.5 ns or more at every corner, so that dout's fall times the pass delay (at
    * 10 ns the drawn stage's weight, 10.1 ns at ss_cold, left no residue and no dout pulse)
    let wset = 12e-9
    let bn = 1
  end
  if ph eq 5
    let wset = weff0 - wcorr
    let bn = 1
  end
  if ph eq 4
    let wset = 40e-9
    let bn = 1
    let rngv = 1
  end
  if ph eq 6
    let wset = weffc0 - wcorrc
    let bn = 1
    let rngv = 1
  end
  if ph eq 1
    if ci lt 31
      let bn = 1
      let d = -1.5e-9 + 0.1e-9*ci
    else
      let bn = 0
      let d = -1.5e-9 + 0.3e-9*(ci - 31)
    end
  end
  if ph eq 2
    let d = (far + near)/2
    let bn = 1
  end
  if ph eq 3
    let k = 2 + floor(fi/4)
    let j4 = fi - 4*floor(fi/4)
    let bn = floor(j4/2)
    let d = edge[k] + 8e-12*(j4 - 2*bn) - 4e-12
  end
  if (ph ge 1) & (ph le 3)
    let wset = weff + d - wcorr
  end
  * the look: second event at the a/b latches, plus 3.4 ns and three stage delays (see the header)
  let wpin = wset + wcorr
  let tlookv = tdr0 + (wpin + weff + abs(wpin - weff))/2 + adel + 3.4e-9 + 3*tpass
  let tc2v = tlookv + 0.2e-9
  let tstopv = tc2v + 10e-9
  if (ph eq 0) | (ph ge 4)
    let tc2v = 1.5e-9 + 1.3*wset + 6e-9
    let tstopv = tc2v + 2.0e-9
    let tlookv = tc2v - 0.1e-9
  end
  let tendv = tlookv
  set wsets = "$&wset"
  set bns = "$&bn"
  set rngs = "$&rngv"
  set tc2s = "$&tc2v"
  set tstops = "$&tstopv"
  set tends = "$&tendv"
  alterparam wid = $wsets
  alterparam bin = $bns
  alterparam rng = $rngs
  alterparam tc2 = $tc2s
  reset
  tran 100p $tstops
  * ---------------- measure (sentinels catch a failed meas) ----------------
  let const.r_tdr = -1
  let const.r_tdf = -1
  meas tran tdr when v(din)=$vhs rise=1
  meas tran tdf when v(din)=$vhs fall=1
  let const.r_tdr = tdr
  let const.r_tdf = tdf
  if (const.ph eq 0) | (const.ph ge 4)
    let const.r_ta = -1
    let const.r_tb = -1
    let const.r_tc0 = -1
    let const.r_tdd = -1
    let const.r_tu1 = -1
    let const.r_tu7 = -1
    meas tran ta when v(x1.a)=$vhs rise=1
    meas tran tb when v(x1.b)=$vhs rise=1
    meas tran tc0 when v(x1.xline.c0)=$vhs rise=1
    meas tran tdd when v(x1.dd)=$vhs rise=1
    meas tran tu1 when v(x1.xline.xc.x1.x1.mid)=$vhs rise=1
    meas tran tu7 when v(x1.xline.xc.x2.x2.mid)=$vhs rise=1
    let const.r_ta = ta
    let const.r_tb = tb
    let const.r_tc0 = tc0
    let const.r_tdd = tdd
    let const.r_tu1 = tu1
    let const.r_tu7 = tu7
    let const.r_tdof = -1
    if const.ph eq 0
      meas tran tdof when v(dout)=$vhs fall=1
      let const.r_tdof = tdof
    end
  end
  let const.r_reach = vecmax(v(sn)) gt const.vh
  let const.r_zmax = vecmax(v(z))
  let const.r_emax = vecmax(v(e))
  let const.r_kmax = vecmax(v(kout))
  let const.r_dmax = vecmax(v(dout))
  let const.r_zend = -1
  let const.r_eend = -1
  let const.r_bend = -1
  let const.r_tpend = -1
  let const.r_tnend = -1
  meas tran zend find v(z) at=$tends
  meas tran eend find v(e) at=$tends
  meas tran bend find v(bout) at=$tends
  meas tran tpend find v(x1.xtr.tp) at=$tends
  meas tran tnend find v(x1.xtr.tn) at=$tends
  let const.r_zend = zend
  let const.r_eend = eend
  let const.r_bend = bend
  let const.r_tpend = tpend
  let const.r_tnend = tnend
  let const.r_iend = v(idle)[length(v(idle))-1]
  let const.r_tidl = -1
  if const.ph ge 1
    if const.ph le 3
      meas tran tidl when v(idle)=$vhs rise=1 td=$tc2s
      let const.r_tidl = tidl
    end
  end
  let const.r_tor = -1
  let const.r_tof = -1
  if const.r_dmax gt const.vh
    meas tran tor when v(dout)=$vhs rise=1
    meas tran tof when v(dout)=$vhs fall=1
    let const.r_tor = tor
    let const.r_tof = tof
  end
  let const.r_kr = -1
  let const.r_kf = -1
  if const.r_kmax gt const.vh
    meas tran kr when v(kout)=$vhs rise=1
    meas tran kf when v(kout)=$vhs fall=1
    let const.r_kr = kr
    let const.r_kf = kf
  end
  let const.r_tg = -1
  if const.r_zend gt const.vh
    meas tran tg when v(z)=$vhs rise=1
    let const.r_tg = tg
  end
  if const.r_eend gt const.vh
    meas tran tg when v(e)=$vhs rise=1
    let const.r_tg = tg
  end
  setplot const
  destroy all
  * ---------------- check and book ----------------
  if (r_tdr lt 0) | (r_tdf lt 0) | (r_zend lt -0.5) | (r_eend lt -0.5) | (r_bend lt -0.5) | (r_tpend lt -0.5) | (r_tnend lt -0.5)
    let mfail = 1
    echo "measure failed at phase $&ph, delta $&d"
  end
  if (ph eq 0) | (ph ge 4)
    if (r_ta lt 0) | (r_tb lt 0) | (r_tc0 lt 0) | (r_tdd lt 0) | (r_tu1 lt 0) | (r_tu7 lt 0) | ((ph eq 0) & (r_tdof lt 0))
      let mfail = 1
      echo "weight run $&ph (range $&rngv): a, b, dout or the line did not come"
    end
    * runs 0 and 4 (a 2 ns / 8 ns after b) give a first estimate; runs 5 and 6 take the weight where it is
    * decided, with a and b together (din width = the estimate), as the converter's thresholds are
    if ph eq 0
      let weff0 = (r_tb - r_tdr) - (r_ta - r_tdf)
      let wcorr = (r_tdf - r_tdr) - wset
      let adel = r_ta - r_tdf
      let tdr0 = r_tdr
      let tpass = r_tdof - r_tdf
      let ph = 5
    else
      if ph eq 5
        let weff = (r_tb - r_tdr) - (r_ta - r_tdf)
        let chain8 = r_tdd - r_tc0
        let units8 = 8*(r_tu7 - r_tu1)/6
        let ph = 4
      else
        if ph eq 4
          let weffc0 = (r_tb - r_tdr) - (r_ta - r_tdf)
          let wcorrc = (r_tdf - r_tdr) - wset
          let ph = 6
        else
          let weffc = (r_tb - r_tdr) - (r_ta - r_tdf)
          let chain8c = r_tdd - r_tc0
          let units8c = 8*(r_tu7 - r_tu1)/6
          let ph = 1
        end
      end
    end
  else
    let npts = npts + 1
    let dact = (r_tdf - r_tdr) - weff
    let zon = r_zend gt vh
    let eon = r_eend gt vh
    if ((r_zend gt hi90) & (r_emax lt lo10)) | ((r_eend gt hi90) & (r_zmax lt lo10))
      let onehot = onehot + 1
    end
    if zon
      let nz = nz + 1
      if (r_tpend gt vh) | (r_tnend gt vh)
        let nztrig = nztrig + 1
      end
    end
    * bit rule: z -> 1; e -> bin for a positive residue (w > W), not bin for a negative one
    let bexp = 1
    if eon
      let bexp = bn
      if dact lt 0
        let bexp = 1 - bn
      end
    end
    let bgot = r_bend gt vh
    if bgot ne bexp
      let biterr = biterr + 1
      echo "bit error: delta $&dact bin $&bn z $&zon e $&eon bout $&r_bend"
    end
    if (eon gt 0.5) & (r_reach lt 0.5)
      let hang = hang + 1
      echo "hang: e without the next stage started at delta $&dact"
    end
    if r_kmax gt lo10
      if r_kmax lt hi90
        let nrunt = nrunt + 1
        let kmin = 0
      else
        if (r_kr lt 0) | (r_kf lt 0)
          let mfail = 1
        end
        let kp = r_kf - r_kr
        if kp lt kmin
          let kmin = kp
        end
      end
    end
    * idle must come back under the held clear (r_tidl < 0: it never rose after the clear)
    if (r_iend lt vh) | (r_tidl lt 0)
      let idlefail = idlefail + 1
      echo "idle not back within 10 ns of the clear at delta $&dact bin $&bn"
    else
      if (r_tidl - tc2v) gt idlemax
        let idlemax = r_tidl - tc2v
      end
    end
    * residue width against |delta|, coarse points whose residue reached the next stage
    if (ph eq 1) & (r_reach gt 0.5)
      let rw = 0
      if r_dmax gt vh
        if (r_tor lt 0) | (r_tof lt 0)
          let mfail = 1
        end
        let rw = r_tof - r_tor
      end
      let re = abs(rw - abs(dact))
      if re gt rerr
        let rerr = re
      end
    end
    * stage delay: from the second event (din fall, or din rise + W8) to the grant and to dout's fall
    let tsec = r_tdr + ((r_tdf - r_tdr) + weff + abs((r_tdf - r_tdr) - weff))/2
    if r_tg gt 0
      if (r_tg - tsec) gt sdel
        let sdel = r_tg - tsec
      end
    else
      let nogrant = nogrant + 1
      echo "no grant by the look at delta $&dact bin $&bn"
    end
    if r_tof gt 0
      if (r_tof - tsec) gt sdel
        let sdel = r_tof - tsec
      end
    end
    * ---------------- next point ----------------
    if ph eq 1
      let cres[ci] = r_reach
      let cgr[ci] = eon
      let ci = ci + 1
      if ci eq 42
        let ph = 2
        let bi = 0
        let it = 0
      end
    else
      if ph eq 2
        let crit = r_reach
        if bi ge 2
          let crit = eon
        end
        if crit gt 0.5
          let far = d
        else
          let near = d
        end
        let it = it + 1
        let nbi = nb
        if bi ge 2
          let nbi = nb - 1
        end
        if it eq nbi
          let edge[bi] = (far + near)/2
          let bi = bi + 1
          let it = 0
          if bi eq 4
            let ph = 3
          end
        end
      else
        let fi = fi + 1
        if fi eq 8
          let run = 0
        end
      end
    end
  end
  * brackets for the next bisection from the coarse sweep (bin = 1 part, d = -1.5 + 0.1 j)
  if (ph eq 2) & (it eq 0)
    let cv = cres
    if bi ge 2
      let cv = cgr
    end
    if cv[15] gt 0.5
      let mfail = 1
      echo "delta = 0 is not in the zone (edge $&bi)"
    end
    let found = 0
    if (bi eq 0) | (bi eq 2)
      let j = 14
      while j ge 0
        if (found eq 0) & (cv[j] gt 0.5)
          let found = 1
          let far = -1.5e-9 + 0.1e-9*j
          let near = far + 0.1e-9
        end
        let j = j - 1
      end
    else
      let j = 16
      while j le 30
        if (found eq 0) & (cv[j] gt 0.5)
          let found = 1
          let far = -1.5e-9 + 0.1e-9*j
          let near = far - 0.1e-9
        end
        let j = j + 1
      end
    end
    if found eq 0
      let mfail = 1
      let run = 0
      echo "no bracket for edge $&bi"
    end
  end
end
setplot const
let line8_ns = chain8*1e9
let w8_ns = weff*1e9
let units8_ns = units8*1e9
let weight_err_fine_ps = (weff - units8)*1e12
let weight_err_coarse_ps = (weffc - units8c)*1e12
let weight_err_ps = weight_err_fine_ps
let lsb_fine_ns = units8/8*1e9
let lsb_coarse_ns = units8c/8*1e9
let weight_err_fine_lsb = (weff - units8)/(units8/8)
let weight_err_coarse_lsb = (weffc - units8c)/(units8c/8)
let w8_coarse_ns = weffc*1e9
let line8_coarse_ns = chain8c*1e9
let pass_ns = tpass*1e9
let look_after_second_ns = (3.4e-9 + 3*tpass)*1e9
let idle_max_ns = idlemax*1e9
let dz_lo_ns = edge[0]*1e9
let dz_hi_ns = edge[1]*1e9
let dz_ns = (edge[1] - edge[0])*1e9
let zero_zone_ns = (edge[3] - edge[2])*1e9
let m1 = edge[0] - edge[2]
let m2 = edge[3] - edge[1]
let trig_margin_ps = 1e12*(m1 + m2 - abs(m1 - m2))/2
let min_kout_pulse_ns = kmin*1e9
let resid_err_ps = rerr*1e12
let stage_delay_ns = sdel*1e9
* the checks' counts are printed whatever happened; a figure taken from measures only when every measure
* that it rests on succeeded (a failed ngspice meas keeps its old value: each was checked above)
echo "sweep_points = $&npts"
echo "one_hot_points = $&onehot"
echo "bit_errors = $&biterr"
echo "z_points = $&nz"
echo "z_with_trigger_points = $&nztrig"
echo "kout_runts = $&nrunt"
echo "hang_points = $&hang"
echo "idle_fail = $&idlefail"
echo "no_grant_points = $&nogrant"
if mfail eq 0
  echo "w8_ns = $&w8_ns"
  echo "line8_ns = $&line8_ns"
  echo "units8_ns = $&units8_ns"
  echo "lsb_fine_ns = $&lsb_fine_ns"
  echo "w8_coarse_ns = $&w8_coarse_ns"
  echo "line8_coarse_ns = $&line8_coarse_ns"
  echo "lsb_coarse_ns = $&lsb_coarse_ns"
  echo "weight_err_ps = $&weight_err_ps"
  echo "weight_err_fine_ps = $&weight_err_fine_ps"
  echo "weight_err_coarse_ps = $&weight_err_coarse_ps"
  echo "weight_err_fine_lsb = $&weight_err_fine_lsb"
  echo "weight_err_coarse_lsb = $&weight_err_coarse_lsb"
  echo "pass_ns = $&pass_ns"
  echo "look_after_second_ns = $&look_after_second_ns"
  echo "dz_lo_ns = $&dz_lo_ns"
  echo "dz_hi_ns = $&dz_hi_ns"
  echo "zero_zone_ns = $&zero_zone_ns"
  echo "trig_margin_ps = $&trig_margin_ps"
  echo "idle_max_ns = $&idle_max_ns"
  echo "stage_delay_ns = $&stage_delay_ns"
  echo "min_kout_pulse_ns = $&min_kout_pulse_ns"
  echo "resid_err_ps = $&resid_err_ps"
else
  echo "a measure failed: figures withheld"
end
* the stage's own checks gate the row's figure: a wrong bit, a hang, a kout runt, a point without exactly
* one of z and e, a stage not idle after its clear, no grant by the look, or a trigger margin under 30 ps
* (V10) withholds dz_ns, so the row fails rather than passing on the dead zone alone
let sfail = (biterr gt 0) + (hang gt 0) + (nrunt gt 0) + (idlefail gt 0) + (onehot lt npts) + (trig_margin_ps lt 30) + (nogrant gt 0)
if sfail gt 0
  echo "the stage failed its own checks: dz_ns withheld"
end
if (mfail eq 0) & (sfail eq 0)
  echo "dz_ns = $&dz_ns"
end
.endc
.end
