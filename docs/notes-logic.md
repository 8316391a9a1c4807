# Notes: capture logic, handshake and power-up (V5, V6, V9, V10)

Short notes for `docs/design-notes.md`. Runs are `signoff sim signoff/guetra.toml BENCH --corner C` from
the worktree's root, schematic only; cost figures are ngspice's `rusage all` as the deck's log printed it.

## What changed
- `rtl/guetra_capture.sv`: the core's RANGE now comes from the range register `rng`. It moves only
  inside a settle hold (CLR high for at least a clock first), and every move restarts the hold's count.
  A hold starts on DONE rising when a range change is pending (the hold request flips on the same edge
  as the capture toggle, so CLR is high from ACK to the end of the hold with no gap), or at once when
  idle (BUSY and DONE low, synchronised). It lasts `SETTLE_HOLD_CYCLES` = 1.5 x `BIAS_SETTLE_NS` /
  10 ns; `BIAS_SETTLE_NS` = 2000 (the architecture's limit) until the bias's measured figure comes:
  300 cycles. The reset hold uses the same count from RST_N rising, and also waits for DONE low.
  Every flop is `logic` with an asynchronous reset (no `bit`). The watchdog is 141 cycles: 1.5 x
  508 ns x 1.15 (corners) x 1.15 (+3 sigma of a 5% LSB) = 1008 ns = 101 cycles, plus 40.
- `tests/capture_reset_tb.sv`: unknown outputs after reset (DONE low and DONE high across reset),
  the reset hold's length, an idle range change, a range change inside a conversion (CLR from ACK
  to the hold's end with no drop, code captured, one VALID), a change inside the reset hold
  (restarts the count), and a monitor that RNG moves only after CLR has been high a clock. It exits
  non-zero on any failure. Mutants tried by hand: no reset on `tog`, `code`, `hold_req` or `rng`;
  the DONE-side hold left out of CLR; no pending request; the reset hold not waiting for the count:
  each one fails the test. A missing reset on the capture register `cap_b` alone is invisible at the
  outputs (CODE loads it only after a capture, which writes it first), so no test can see it.
- `benches/lib/capture_cosim_top.sv` (bench wrapper) makes CLK in Icarus; `benches/lib/capture_cosim.sp`
  has the port list `rst_n done b6..b0 ovr busy range_req clr rng code6..code0 ovr_q valid timeout VDD
  VSS`, clr through buf_4 and rng through buf_2. `make rtl` compiles wrapper and RTL into
  `build/rtl/guetra_capture.vvp` (the path the converter benches already use).
- `benches/handshake.sp`: the front end, the core's last three stages (weights 4, 2, 1), the bias,
  the completion detector and the logic; every state node of the stages and the front end's latch
  is checked at each CLR fall.
- `benches/powerup.sp`: the whole core and the logic from VDD = 0 with uic.
- `benches/run_cost.py` (post script, tests in `tests/test_run_cost.py`): devices, sim_s, time
  points, rejected points and memory from the run folder.

## Design failures met
- Residue generator C-element at ss_cold (handshake, ss_cold, 3-stage chain): after the first
  conversion, every stage's `cb` stays at 0.452 V (72% of VDD from its idle level) and `ab` at VDD
  with `a` and `b` both at 0 V; it was still there 6 ns after CLR fell (dumped waveform of the
  same deck), so it is a stable ratioed state, not a slow restore. Cause (reading): the C-element's
  keeper NMOS (0.42/1.0, gate ab) holds cb low against the two series PMOS (0.84/0.15); at ss_cold,
  -40 C, 1.62 V they balance near 0.45 V, below the ab inverter's trip point. f = cb & se then never
  pulses again; f only feeds the stage's idle report, so the codes were still right, but the node
  holds state across the clear. At tt the same check reads 0.1% at worst. Fix (for the resgen's
  owner, not made here): a weaker keeper (longer L) or a keeper cut by the set path, then rerun
  the handshake at ss_cold. The bench fails at ss_cold until then (restore_failures = 30).
  Reproduced on the C-element alone (its eight devices copied from guetra_resgen, a and b from
  sources, 3 fF on ab, 30 ns; scratch deck, not kept): with both keepers 0.42/1.0, cb ends at
  0.452 V at ss -40 C 1.62 V and 0.328 V at sf -40 C 1.62 V (stuck), and restores at fs, ff 125 C
  1.98 V and tt. Both keepers at L = 2.0 already restore at ss; at L = 4.0 ab falls 0.57 ns after
  a and b at ss_cold (1.0 ns at fs -40 C) and rises 0.31 ns after the second input at ss_cold
  (0.15 ns with L = 1.0). No other node of the three stages or the front end failed the 10% check
  at ss_cold, so no longer clear is needed from guetra_done.
  With the 8-device unit merged the failure is the same, and also at the reset's end (clear 1): the
  C-element's two states with a = b = 0 are both stable there, and the initial operating point picks
  the wrong one (restore_failures = 36). The same handshake deck at ss_cold with both keepers at
  L = 4.0 (edited in a scratch copy of the run folder, not in spice/) restored every node:
  restore_failures = 0, worst 0.39% of VDD (xs5.xrg.cb), every other check met.
- The deck's edge counts came out as 5 + 9e-16 (a mean times a length): a failure sum of 8.9e-16
  printed in the keeper run above. Counts are rounded now (floor of x + 0.5).
- The first handshake deck named the stage's `z` and `e` as inner nodes (`xs5.z`); they are ports and
  take the deck's net names (`z5`): ngspice's "RHS invalid" error voided the run. Fixed.
- `run_cost.py` first counted 5,153 devices on the handshake deck: the kit cells file repeats some
  subcircuits and ngspice keeps the first one ("redefinition ... ignored"); the count now does the
  same (1,273 devices). A test covers both orders.
- ngspice's default maximum step is the print step: `.tran 20p 3700n` would take 20 ps steps through
  the 3 us reset hold. The decks give tmax = 1 ns.

## Power-up (whole core, 8-device unit merged)
- First run at tt stopped at 3.65 us before the first VALID: with the new unit the core's LSB is
  1.30 ns (stage 1's and stage 7's lines, s to dd), so the conversion and its VALID ran past the
  window; a failed measure then voided the figures. The first accepted pulse now comes at 3.25 us
  and the run stops at 3.55 us.
- tt (3,179 devices, 616 s of analysis, 5,891 time points, 705 rejected, 2.42 GB): the reset hold
  released CLR 3,005 ns after RST_N rose, the pulse came 95 ns later, one VALID, no TIMEOUT, but the
  first code was 37 against 31 expected (d0 40.41 ns, LSB 1.302 ns): code_err = 6, failures = 1.
  vbn at the release was 0.78% under its value at 3.54 us.
- ss_cold: release 3,005 ns after RST_N, one VALID, no TIMEOUT, first code 36 (0100100: a zero in
  an earlier stage killed stage 7), so stage 7's line never started and the LSB measure failed:
  the figures that rest on it (expected code, failures) were void. Stage 1's line alone gives
  87.26 ns for 64 units plus its overhead, about 1.36 ns a unit, so about 29 was expected: the
  same +6 to +7 LSB as at tt. vbn was within 0.2% of its end value at the release. The bench now
  takes the LSB from stages 1 and 2 (64 and 32 units), which start for any width under 64 LSB.
- Settled start, same deck at tt with VDD and IREF constant from an operating point (scratch copy of
  the run folder, plain ngspice with signoff's start-up file; 790 s, 5,936 points): first code 35
  against 29 expected (LSB 1.379 ns). So the +6 LSB error is the converter's at this width, not the
  power-up's; it is for the stages' owners (weights or replica trim with the new unit), and the
  code benches should show it too.
- The same comparison shows the power-up is not settled at the release at tt: vbn at the release
  is the same in both runs (0.75071 and 0.75073 V), yet stage 1's 64-unit line takes 84.9 ns after
  the ramp against 89.9 ns from the settled start (5.6% faster units), so another bias node (vbp,
  the new unit's cascode gate, was the first suspect; not saved in those runs) is still moving 3 us
  after RST_N. The ss_cold rerun below saw vbn and vbp move by 0.0001% and 0.002% between the release
  and the first TIN, so the bias's two outputs are settled there; the next suspect is the unit's
  inner nodes (between switch, cascode and starver), which start at 0 V under uic and which the clear
  does not drive (not shown). The bench's own check cannot see this (it measures the LSB inside the same
  conversion); it now prints vbn's and vbp's drift from the release to the first TIN. The bias's
  measured settling from power-up should set BIAS_SETTLE_NS.
- ss_cold rerun with the LSB from stages 1 and 2 (3,179 devices, 616 s, 5,611 points, 625 rejected,
  2.42 GB): release 3,005 ns after RST_N, one VALID, no TIMEOUT, first code 36 against 40 expected,
  LSB 0.997 ns: code_err = 4, failures = 1. The two lines disagree: stage 1's 64 units took 87.3 ns
  (1.36 ns a unit with the overhead) and stage 2's 32 units 55.3 ns (1.73 ns a unit), stage 2's
  line running while stage 1's still ran (V3's interaction, or the lines' weights): for the stages'
  and bias's owners. vbn_drift_pct = 0.0001, vbp_drift_pct = -0.002.
- The first vbn figure (release against 3.54 us) read -0.78% after the ramp and -0.88% from a settled
  start: the conversion itself moves vbn, so a reference taken after it is no reference.

## Known limits
- An idle range change races with a TIN that arrives within the two-flop latency of BUSY: that pulse
  is cleared with no VALID and no TIMEOUT. The controller should change RANGE between pulses.
- The hold request is a single flop sampling the CLK-side `rng_pend` on DONE rising (a crossing); its
  outcome either way is safe (a missed request is caught by the idle path), metastability aside.
- d_cosim's output delay is 0: the RTL's DONE-to-CLR gates (about 1 ns at tt, 2 ns slow once
  synthesised) are not in `ack_delay_ns` (0.21 ns at tt, 0.30 ns at ss_cold: bridges, dac edge and
  kit buffer only).

## Cost of the harness (handshake deck at tt, 1,273 devices, one thread, plain ngspice with signoff's start-up file)
Same deck and stimulus, 3.7 us (3 us of it the reset hold), four runs side by side on the shared
machine (so the seconds are loaded-machine figures; the points and iterations are not):

| variant | time points | rejected | iterations | analysis s | memory MB |
|---|---|---|---|---|---|
| logic, CLK made in Icarus (this harness) | 7,078 | 903 | 23,553 | 196 | 1,030 |
| logic, CLK a zero-width pulse in Icarus (rising edges only) | 7,051 | 883 | 23,426 | 242 | 1,030 |
| logic, CLK an analog PULSE through adc_bridge (the first cut's harness) | 19,220 | 970 | 74,907 | 679 | 1,049 |
| no logic: CLR = a reset pulse or DONE through kit gates | 4,352 | 115 | 14,549 | 121 | 955 |

Where the points go (accepted points by window, from a saved time vector): idle stretches cost the
same with and without the logic (the 1 ns tmax sets the step; the clock's events add no points
there), while the 510 ns holding the five conversions took 2,716 points with the logic against 937
without. The remaining cost of the logic is in the conversions, where its bridges switch (CLR, VALID,
the code bits; 100 ps dac edges) and the 10 ps adc edges of DONE, BUSY and the bits; halving the
clock's events changed nothing. The event-domain clock cut the harness's cost from 4.4x the points
of the no-logic run (analog clock) to 1.6x.
