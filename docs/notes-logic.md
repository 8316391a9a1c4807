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
- The first handshake deck named the stage's `z` and `e` as inner nodes (`xs5.z`); they are ports and
  take the deck's net names (`z5`): ngspice's "RHS invalid" error voided the run. Fixed.
- `run_cost.py` first counted 5,153 devices on the handshake deck: the kit cells file repeats some
  subcircuits and ngspice keeps the first one ("redefinition ... ignored"); the count now does the
  same (1,273 devices). A test covers both orders.
- ngspice's default maximum step is the print step: `.tran 20p 3700n` would take 20 ps steps through
  the 3 us reset hold. The decks give tmax = 1 ns.

## Known limits
- An idle range change races with a TIN that arrives within the two-flop latency of BUSY: that pulse
  is cleared with no VALID and no TIMEOUT. The controller should change RANGE between pulses.
- The hold request is a single flop sampling the CLK-side `rng_pend` on DONE rising (a crossing); its
  outcome either way is safe (a missed request is caught by the idle path), metastability aside.
- d_cosim's output delay is 0: the RTL's DONE-to-CLR gates (about 1 ns at tt, 2 ns slow once
  synthesised) are not in `ack_delay_ns` (0.21 ns at tt, 0.30 ns at ss_cold: bridges, dac edge and
  kit buffer only).
