# Notes: whole-converter benches and their cost

Short notes from building the whole-converter benches (benches/guetra_deck.py and one script a bench:
completion.py, power.py, burst.py, code.py), for docs/design-notes.md.  Runs named here are
`signoff sim signoff/guetra.toml BENCH --corner tt` from the worktree's root unless said; each run's
cost is ngspice's elapsed time and peak resident memory from /usr/bin/time -v, one thread.

## How the benches are built

- One deck module writes two kinds of deck.  A clear deck drives CLR from a timed source through a kit
  buffer and runs several transients in one ngspice process (a .control list of `tran`, each from its
  own operating point): the calibration first, then one run a width.  A logic deck has the capture
  logic acting through d_cosim and one transient holding every pulse (the burst).
- The corner's LSB comes from the converter itself: an over-range calibration conversion (every event
  positive, so no stage sees a zero and stage 7's line runs), stage 1's line (64 units) and stage 7's
  line (1 unit) timed from s to dd; LSB = (t64 - t1) / 63.  The later runs of the same process place
  their TIN and CLR edges in that LSB with `alter @vtin[pwl]`.
- Code benches read B[6:0] and OVR at the core's pins when DONE rises (and again just before the next
  clear: they must agree); the capture logic is exercised by the burst.

## Failures met on the way (what failed, cause, fix)

1. d_cosim can't run twice in one process: a second `tran` printed "This VVP simulation has already
   run and can not be reused" and the logic's outputs stayed unknown.  Fix: the decks that run several
   transients (calibration, code, completion, power) leave the capture logic out and take CLR from a
   timed source; only the burst, one transient, has the logic acting, with its LSB from a separate
   calibration process.
2. A vector made by `let` belongs to the run (plot) that was current: the LSB computed after the
   calibration was gone in the next run.  Fix: the LSB is kept in a control variable (`set`), which
   keeps six significant digits (1.02346E-09); the bench checks that the LSB the deck used matches the
   edges it printed within 2e-5.
3. `alter @vtin[pwl] = [ ... {expr} ... ]` does not evaluate braces: ngspice only warned
   "non-increasing PWL time points" and the pulse was wrong.  Fix: every time is computed with `let`
   and substituted with `$&name`.
4. A `meas` prints its own `name = value` line: echoing the same name gave two values and the bench's
   printed-once check failed.  Fix: the edges are echoed as edge_RANGE_NODE.
5. The first calibration pulse, 200 nominal LSB, was not over range on the 8-device unit (the converter
   reads 1.77 ns an LSB at tt against 1.00 nominal), so stage 7 never started and its measures failed.
   Fix: a 400-nominal-LSB pulse, over range for any LSB up to 3x nominal; the run's tail after stage 7
   costs little (nothing switches until TIN falls).
6. Over range, DONE comes before TIN falls (run below: -17.5 ns at 140 LSB): the last stage grants e7
   on its positive event, not when TIN falls.  The architecture's "w + 7 stage delays over range" does
   not hold on this core; the completion bench fails such an input, as it must.

## Runs (tt, schematic)

| run | core | figures | devices | cost |
|---|---|---|---|---|
| completion (first cut, 4-device-per-finger unit) | old | calibration only: lsb 1.128 ns | (not printed: the run stopped at the duplicate echo) | 289 s for setup, calibration and one conversion; 3.83 GB |
| completion | 8-device unit | lsb_ns 1.77348, code 125, t_done_ns 6.047 | 3153 | 124.4 s (calibration run 57 s, conversion 52 s); 2.34 GB |
| completion.py --width-lsb 140 (over range, by hand with signoff's environment) | 8-device unit | code 127 OVR 1, t_done_ns -17.466: FAILS ("DONE came 17.466 ns before TIN fell; OVR is set"), exit 1 | 3153 | 116.4 s; 2.34 GB |
