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

## Converter failures the benches found on the 8-device unit (tt, schematic)

7. code_fine: widths under 64 LSB (17.61, 33.29, 47.83) read 127 with OVR; 2.37 and 64.0 have bits
   that move after DONE; 79.47 has B4 at 1.18 V when DONE rises; 100.0 reads 98, 118.71 reads 119.
   Traced at 17.61 LSB (a deck saving stage 1's inner nodes): stage 1 sees its NOR event correctly
   (neg 62.00 ns, tn 62.27 ns, e1 granted 62.51 ns), but the bit reads 1.  In guetra_trig, bitd (tn
   through the AOI22) falls at 62.35 ns and gopen (tn through the mutex, g1 at 62.48 ns) closes the
   kit bitOut latch (dlxtp_1) at 62.48 ns: 0.13 ns of setup, too little for the latch, which keeps its
   old 1 (bq never falls).  Every negative event whose bit should be 0 can read 1.  Cause: the bit
   and the latch's closing come from the same trigger by paths of nearly equal delay.  Fix (for the
   trig's owner): delay the latch's closing past bitd by at least the latch's setup at ss_cold, or
   latch tn/tp themselves.
8. The LSB of a conversion that follows another is shorter than that of a conversion from the
   operating point: in the power train (126.5 LSB, 500 ns apart) the first read 124, the second DONE
   came 29 ns before TIN fell, with OVR (195 ns against 231 ns from TIN rising to DONE).  The
   calibration's LSB (from the operating point) then does not hold inside a burst.  The power bench
   now prints each conversion's own LSB from its stage 1 and stage 7 lines.
9. The 8-device unit reads 1.773 ns an LSB inside the converter at tt (stage 1's line 113.6 ns s to
   dd), against 1.04 ns in the 8-unit line: the widths follow (they are in the measured LSB), but
   the burst's code error is taken at the nominal 1 ns and 4 ns (the locked row's words), so it
   can't be met until the converter's LSB is near nominal.
10. code_coarse at tt: in all four conversions B1 crosses VDD/2 11 ps before DONE does and is still at
    1.18 to 1.34 V 0.3 ns after DONE: no bundling margin on stage 6's bit (the architecture asks for at
    least 200 ps at the fast corner).  The fine run shows the same at 2.37 LSB.  The capture logic
    takes B on DONE rising, so such a code is not captured intact.  The settled codes (6, 86, 95, 119
    for 5.43, 41.77, 86.29, 119.61 LSB) fit with a gain of 0.891, err_lsb 28.7: the coarse range is
    wrong as well as late (41.77 LSB reads 86: the bit race of note 7).

## Cost (tt, 8-device unit, one thread)

- 3153 kit device instances in the core (the first cut: about 4,300), 17,533 circuit equations.
- From `rusage all` of the completion process (124 s in all): subcircuit expansion 14.6 s, parsing
  5.4 s, analysis 109 s of which transient 94.4 s and the two operating points about 15 s.  So a
  further run in the same process costs its operating point (about 7.5 s) where a further process
  would cost 20 s of setup more; one long transient with every pulse would save the operating points
  but make each conversion follow another, and the LSB of a conversion that follows another is 11%
  short on this core (note 8): the code benches keep one run a width, as the locked rows describe.
- One ngspice process: setup and parse about 20 s; the calibration run 57 s (fine) including its
  operating point; each fine conversion about 50 s including its operating point (completion: 52 s;
  code_fine: 8 conversions and the calibration in 442 s); each coarse conversion about 75 s
  (code_coarse: 4 conversions and the calibration in 375 s, 2,713 time points).  Several runs in one
  process save the 15 s of setup a run.
- Peak memory 2.34 GB a process (the first cut: 3.83 GB in the same deck).
- Budget "a fine conversion at tt <= 5 min and <= 2.5 GB on one thread": met (about 50 s, 2.34 GB).
- The first cut, in the same clear deck with KLU: calibration run 132 s, the whole process 289 s
  (not the 13 to 17 min a conversion once measured with SPARSE, an analog clock and the capture logic).

## The transient's largest step decides the LSB (the most important note)

11. The whole-converter decks took the transient's step (and so ngspice's largest step) from the first
    cut: 2 ns.  The completion bench at tt on the 8-device unit, by hand with signoff's environment,
    with nothing changed but GUETRA_TMAX_NS:

    | tmax | lsb_ns (calibration) | code of 127 of those LSB | t_done_ns | process s |
    |---|---|---|---|---|
    | 2 ns | 1.77348 | 125 | 6.047 | 124 |
    | 1 ns | 1.16405 | 103 | 26.512 | 157 |
    | 0.5 ns | 1.24064 | 111 | 18.504 | 207 |
    | 0.25 ns | 1.22496 | 111 | 21.883 | 279 |
    | 2 ns, trtol 1 | 1.24069 | 109 | 22.470 | 371 |
    | 0.1 ns | (stopped unfinished to free a slot) | | | |

    At 5 ns the bits were not settled at DONE.  The LSB moves by 45% between 2 ns and 0.25 ns and
    converges only below about 0.5 ns: ngspice's error control (trtol 7) takes long steps over the
    starved node's linear ramp and misses where the sensing NOR trips.  So every whole-converter
    figure above taken at 2 ns (notes 5, 7 to 10 and the runs' table) is a figure of the step, not of
    the circuit, and must be taken again at a step that has converged.  The unit helper's benches use
    0.02 to 0.1 ns.  The XSPICE (logic) decks run at trtol 1, which ngspice forces for 'A' devices.
    Fix: clear decks run at 0.25 ns (GUETRA_TMAX_NS); the burst's logic deck at 2 ns with the trtol 1
    that XSPICE forces, and its calibration with the same numerics (GUETRA_LOGIC_TMAX_NS, trtol 1),
    so the LSB it sets its widths in is the one its own deck reads.  Whether 0.25 ns has fully
    converged is not shown (0.5 and 0.25 ns differ by 1.3% in the LSB; the 0.1 ns run was not
    finished).  The calibration pulse is now 250 nominal LSB (over range up to 1.9x nominal).
    Also: the code of a 127-LSB input (111 at 0.25 ns) does not follow from the LSB the calibration
    reads in the same process (1.225 ns): either the converter's codes are wrong or a conversion's
    LSB differs from the calibration's; the code bench at 0.25 ns will tell which.
12. code_fine at tt at 0.25 ns (signoff sim): LSB 1.22496 ns; codes 60, 109, 123, 125, 95, 84, 94, 103
    for 2.37, 17.61, 33.29, 47.83, 64.0, 79.47, 100.0, 118.71 LSB; every bit settled at DONE, no OVR;
    fit_gain 0.0523, err_lsb 36.2: the converter does not convert (the codes are not monotonic in the
    width).  The bench fails on the gain.  Cost: 943.6 s for the calibration and eight conversions
    (about 100 s a conversion, 10,109 time points in the last run), 2.34 GB, 3153 devices.  The 2 ns
    run's story of note 7 (the bit latch's 0.13 ns of setup) was read at a step that had not
    converged and is not confirmed; the trig's bit timing should be looked at again at 0.25 ns or
    less, beside the stages' residues.
13. burst at tt at trtol 1 and 2 ns (shortened case list, eight conversions, one RANGE change): its
    calibration read lsb_fine 1.24069 ns and lsb_coarse 3.94650 ns (ratio 3.18); its transient (11.8 us,
    2 ns, trtol 1) had not finished when signoff stopped the bench at 30 minutes (about 23 minutes of
    transient after the calibration).  The burst needs a cheaper run: fewer RANGE changes (each
    costs the 3 us settle hold), or the row's bench split in two.
14. power at tt at 0.25 ns (signoff sim): p_uw 35.377 (iref 1.800, bias 4.002, front 0.735, stages
    27.875, done 0.655, glue 0.310; the parts add up to the total), codes 110 and 108 for 120.5 LSB
    (no OVR); each conversion's own LSB 1.22118 and 1.16517 ns: the second, 500 ns after the first,
    is 4.6% short (note 8's effect, smaller at a converged step).  456.7 s, 2.34 GB, 3153 devices.

## Second round: the whole-converter benches inside CI's time

After merging main (the trig's bit latch now closes on the held grant through a kit delay gate; the
resgen's C-element keepers at L = 4).  Runs are `signoff sim signoff/guetra.toml BENCH --corner tt`
with GUETRA_JOBS set as said, one thread an ngspice process; wall time from /usr/bin/time around
signoff; at most three ngspice processes of this part at once, beside the other helpers' runs (the
machine's load was 7 to 10 ngspice processes, so every time here is a loaded machine's).

15. code_fine at tt, GUETRA_JOBS=3 (three processes, each calibrating, then 3, 3 and 2 widths):
    6 min 57 s wall, sim_s 1152.9 (415.9, 414.6 and 322.5 s), 2375 MB a process, 3209 devices,
    17,841 equations, 3471 to 4601 time points a process with 98 to 137 rejected.  So a process
    costs about 136 s (setup about 20 s and the calibration) plus about 93 s a width: GUETRA_JOBS=2
    would take about 8.5 min wall (17 core-min), 3 about 7 min (19 core-min), 4 about 5.4 min
    (21.5 core-min).  The three processes read the same LSB, 1.22499 ns (the split keeps the LSB).
    Codes after the trig fix: 60 62 62 62 62 92 90 104 for 2.37 17.61 33.29 47.83 64.0 79.47 100.0
    118.71 LSB, no OVR, every bit settled at DONE; fit_gain 0.39432, err_lsb 14.65: the bench fails
    on the gain.  The converter still does not convert: every width from 17.61 to 64.0 LSB reads 62
    (stage 1 gives 0 and then 0111110 whatever the residue), and 100.0 reads less than 79.47.  For
    the stages' owners; the bench is not the cause (the same LSB in every process, the gain check
    acting as it should).
16. Where the burst's time went (the 30-minute timeout of note 13): its calibration, both ranges in
    one process at trtol 1 and a 2 ns step, took 451 s (4,652 time points of which 1,405 rejected,
    25,981 iterations); the transient of 11.8 us then ran past the remaining 23 minutes.  In this
    round each range calibrates in its own process, side by side: fine 177.7 s (290 ns; 2,245 points,
    709 rejected, 11,680 iterations; matrix load 134.6 s of 169.2 s of analysis: the device models,
    not the solver, take the time), coarse 205.4 s (1,040 ns; 2,469 points, 733 rejected).  LSB at tt
    after the trig fix: fine 1.23994 ns (1.24069 before), coarse in the table below.
17. The burst in three sequences (tests/cases/burst.txt, `sequence NAME` lines; benches/burst.py runs
    each from its own reset in its own process, GUETRA_JOBS at once, and a sequence starts as soon as
    the calibrations of its ranges are done).  Every case of the first round is kept:
    - zero (fine, 5.30 us from its reset): 64.0, 64.0 - 0.3 ns, 64.0 + 0.3 ns, 200.0 LSB, 500 ns apart;
    - toggle (fine, then coarse; 7.64 us): 40.5 LSB with RANGE asked coarse 20 ns into it, 20.5 coarse
      LSB 20 ns after its ACK, 37.3 coarse LSB after the settle hold of that RANGE change;
    - coarse (RANGE asked coarse through the reset hold; 5.88 us): 100.0, then 37.3 coarse LSB 2 us later.
    Each sequence pays the logic's 3 us reset hold; toggle pays the 3 us settle hold too (both are the
    RTL's: SETTLE_HOLD_CYCLES = 300 at 10 ns).  Failures and code errors are summed and maximised over
    the sequences, and the codes of one range are checked for monotonicity over all of them together
    (gm.monotonic_failures; judge_burst takes monotonic=False for a sequence).
18. Burst at tt with GUETRA_JOBS=3 (signoff sim, started 06:07:10): the two calibrations ran side by
    side (3.5 min wall, note 16), then the three sequences side by side from 06:10:40.  signoff
    stopped the bench at its 30-minute time-out: FAILS, no figure (function_tt not measured).  At
    that time zero (5.30 us) had run 26.5 minutes and coarse (5.88 us) 26 minutes, neither finished;
    toggle (7.64 us) had been stopped by hand (its ngspice, by id) after 20.6 minutes, when it was
    clear it could not end inside the time-out, to free a slot for code_coarse.  Memory 2.45 GB a
    sequence process, 2.43 GB a calibration.  So a microsecond of record with the capture logic
    acting costs more than 5 minutes at tt (at trtol 1 and a 2 ns largest step), against about
    1.7 minutes a microsecond for the calibration's converting record (290 ns in 178 s) and 2.9 for
    the powerup deck (3.55 us in 616 s of analysis, 1 ns largest step, notes-logic.md).  No sequence
    printed its `rusage all`, so the split between holds and conversions is not measured.
    Likely cause (not shown): the reset and settle holds are idle for the converter (CLR high),
    yet the capture logic's 100 MHz CLK, made inside the d_cosim wrapper
    (benches/lib/capture_cosim_top.sv, `always #5 clk = !clk`), is an event every 5 ns, and each
    event forces a time point of the whole 17,841-equation matrix, whose device-model load is 80% of
    the analysis (note 16).  If so, the burst's cost is set by its holds (3 us a sequence, 6 us for
    toggle), not by its conversions, and no split of the cases shortens a hold: the longest
    sequence (toggle, 7.64 us) alone would need more than 38 minutes at tt, and the burst cannot fit 12 to 15
    minutes by splitting alone.
    Next steps, not tried for want of time: (a) measure one sequence's `rusage all` and its time
    points inside and outside the holds (a 3.3 us deck with the reset hold only, beside the zero
    deck); (b) a harness whose clock costs no time points while the logic only counts a hold (the
    hold's length in ns must stay the RTL's); (c) start the sequences before the calibrations end
    (their first 3 us need no LSB): stop the transient at the reset hold's end and source the pulses'
    `alter` lines once the calibration has written them.
19. code_coarse at tt, GUETRA_JOBS=1 (one process: only one slot of this part's three was free;
    signoff sim, 0.25 ns step): 13 min 55 s wall, sim_s 834.3, 2377 MB, 3209 devices, 14,167 time
    points (176 rejected), 57,307 iterations.  Analysis: the calibration 235.6 s, then 147.5, 141.2,
    145.5 and 156.4 s a conversion.  So a process costs about 244 s plus about 148 s a width:
    GUETRA_JOBS=2 would take about 9 min wall (18 core-min), 4 about 6.5 min (26 core-min).  LSB
    3.85034 ns; codes 58 58 85 117 for 5.43 41.77 86.29 119.61 LSB, no OVR, every bit settled at DONE;
    fit_gain 0.52519, err_lsb 10.21: the bench fails on the gain (5.43 and 41.77 LSB both read 58,
    the coarse range shows the fine range's fault of note 15).
20. CI time (`make test`: `signoff run -j SIGNOFF_JOBS signoff/guetra.toml` at tt, ss_cold and
    ff_hot; 8 cores, 23 GB).  The Makefile now sets SIGNOFF_JOBS = 4 and exports GUETRA_JOBS = 2: at
    most 4 x 2 = 8 whole-converter processes of about 2.45 GB (19.6 GB) at once.  Estimate in
    core-minutes a corner at tt (measured runs of this round and the first; the small benches from
    the times of their run files in the other worktrees, tt; ss_cold and ff_hot not measured for the
    whole converter, taken as tt):

    | bench | core-min a corner | wall at tt | source |
    |---|---|---|---|
    | lsb_ratio, unit, bias | 0.2 + 1.5 + 0.7 | under 2 min | run files |
    | dead_zone | 3 to 8.5 | same | run files (179 to 512 s) |
    | handshake | about 3 | same | run file at ss_cold (190 s) |
    | line_match (30 samples, tt only) | about 55 | about 55 / jobs | run files (about 110 s a sample) |
    | powerup | about 10.5 | same | notes-logic (616 s analysis; 628 s at ss_cold) |
    | completion | 4.7 | same | first round (279 s) |
    | power | 7.6 | same | first round (457 s) |
    | code_fine | 17 (G=2), 19.2 (G=3) | 8.5 (G=2), 7.0 (G=3) | note 15 |
    | code_coarse | 13.9 (G=1), 18 (G=2) | 13.9 (G=1), about 9 (G=2) | note 19 |
    | burst | more than 90 | more than 45 | note 18 (calibrations 6.4 core-min; three sequences of more than 26 min each) |

    Without the burst (dead_zone at 6, code_fine 17 and code_coarse 18 at G=2): about 69 core-min a
    corner, 208 for the three corners, plus 55 for line_match: about 263 core-min, 33 minutes on 8
    cores if packed perfectly (longest single bench: code_coarse, about 9 minutes at tt).
    The burst adds more than 270 core-min and a critical path of more than 45 minutes a corner
    (toggle), so CI does not fit 60 minutes with the burst as it is: unmet.  The burst's time-out is
    35 minutes, code_fine's 15, code_coarse's 25 (signoff/guetra.toml); the burst will hit its
    time-out until its holds cost less (note 18, next steps).
