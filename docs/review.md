# GUETRA review table

The project's own record of the plan's review findings (R1 to R11, from the review of the first
plan), of the cases of the second review of the plan (S1 to S5) and of the review of the first cut
(V1 to V11) and of the review of the second cut (W1 to W6): the test or run that shows each, whether it has been run, and its result. All results are from schematic runs unless said (S4 names the extracted weight-8 stage); none is
from the model. "Not run" means what it says.

## Findings of the first review

| id | case | test or run that shows it | run? | result |
|---|---|---|---|---|
| R1 | a zero flag formed while the trigger decides: runts on DONE and the kill line | `dead_zone` bench (stage 8, input minus weight swept from -1.5 to +1.5 ns, both values of bin, bisection of the dead-zone and zero-zone edges, fine points at the zero-zone edges): prints `one_hot_points`, `min_kout_pulse_ns`; burst case 64.0 ns (stage 1 at its zero) | dead_zone at tt, ss_cold, ff_hot (block bench); burst: see README | exactly one of z and e at all 68 points of each corner; no kout runt (shortest kout pulse 1.15 ns at ss_cold); whole-converter cases: see README |
| R2 | integer widths (64.0, 100.0) read 96 and 0 | `dead_zone` prints `bit_errors` (bout against the rule at every point, a zero counted as 1); burst case 64.0 ns; code_fine widths 64.0 and 100.0 LSB | dead_zone at three corners; code_fine: see README | bit_errors = 0 at every corner; a one-conversion run of 64 LSB (at the LSB the lines' slope gave) at tt, with the capture logic, read 67 before the LSB trim (design notes, whole converter 2): no zero in stage 1 there, since the converter's LSB was 7% long |
| R3 | long TIN gives several VALIDs | burst: over-range 200 ns fine and, in the handshake bench (run by `signoff sim signoff/guetra.toml handshake`; no row reads it), a TIN still high after an over-range end and a second pulse inside a conversion | handshake bench at three corners; burst: see README | handshake: one VALID a pulse (5 of 5), nothing started by the extra edges, at every corner |
| R4 | RANGE edge then a coarse conversion before the bias settles; RANGE inside a conversion | `bias.sp` (run by `signoff sim`, no row reads it; settling after power-up and a RANGE change, loaded by unit cells); burst's RANGE change without a reset; the capture logic's reset test (a RANGE change holds CLR 1 us) | bias.sp at tt; reset test; burst: see README | settling 1.77 us after power-up and 1.10 us to coarse at tt: over the 1 us budget (design-notes, unit and bias 7); reset test passes |
| R5 | DONE falls one gate after CLR: a partial clear | handshake bench prints `done_after_clr_ns`, `done_after_idle_ns` | three corners | DONE falls 0.96 to 1.78 ns after CLR and 0.54 to 1.18 ns after the last idle report; the planted fault that shortens the clear is not built yet |
| R6 | stuck state hangs the core; IREF missing | capture logic's reset test (DONE held high across reset; watchdog with no DONE); whole-converter benches start from a reset | reset test in Icarus; the IREF-off burst is not run | reset test: no unknown output, CLR held until DONE falls, TIMEOUT with no VALID |
| R7 | delay ratio moves with the trip point | `unit.sp`, `lsb_ratio` in both ranges at three corners | yes | lsb_ratio 3.886 (tt), 3.669 (ss_cold), 4.375 (ff_hot): outside 3.80 to 4.20 at the extremes (pending) |
| R8 | power undercounted | `power` bench, with the split by supply group beside the total | see README | see README |
| R9 | dead zone grows at ss_cold | `dead_zone` on the schematic at ss_cold | yes | 0.191 ns (tt), 0.275 ns (ss_cold), 0.153 ns (ff_hot) against 0.30 / 0.6 budgets and the 0.7 ns limit; residue error 22 to 30 ps |
| R10 | line-end effects add up along the path | dummy driver and load on every line; the a path replicates the driver; `dead_zone` prints `weight_err_ps` | dead_zone at three corners; the per-line sweep of W = 1 to 64 is not run; the model run with a 0.1 LSB weight error is not built | stage 8 weight error +3.2 ps (tt), +8.3 ps (ss_cold), -9.5 ps (ff_hot) |
| R11 | fixed widths clip at a corner's LSB | every whole-converter bench measures its corner's LSB first (slope of the 64- and 1-unit lines) and prints it | yes | printed as lsb_ns beside each figure |

## Cases of the second review

| id | case | status |
|---|---|---|
| S1 | a stage grants z with its bit at 0 (late NOR or AND phase at the dead-zone edge) | fixed: bout = z OR (e AND latched bit), so a zero always reports 1 and a killed or idle stage reports 0. The dead_zone bench bisects the zero-zone edge to 6 ps and runs points 4 ps either side for both values of bin: in the CI run of the final cut one point at ss_cold had z granted with a trigger already set (the case itself), and its bit read 1; the bit rule held at every point of every corner (bit_errors = 0). DONE's bundling delay starts after the stage's z/e; the fine sweep across one dead-zone edge in the whole converter is not run. |
| S2 | a RANGE change while idle is ignored until after the next conversion | fixed in the capture logic: it takes RANGE, and when the synchronised RANGE differs from the range last settled and the core is not busy, it holds CLR for 1 us (100 cycles), so the core takes the new range at once on a settling bias. The reset test shows the hold; the burst changes range without a reset. The bias itself settles in 1.10 to 1.77 us at tt, over the 1 us (pending). |
| S3 | the front end re-arms during a conversion; a second TIN edge corrupts the code | fixed: ARM sets only while CLR, TIN and BUSY are all low. The handshake bench sends a second pulse inside a conversion: it starts nothing, at three corners. The burst does not carry that case (each whole-converter conversion costs about 13 minutes of ngspice). |
| S4 | code benches are not told to use the extracted weight-8 stage | already handled in the configuration: guetra_stage8 is a library cell of signoff/guetra.toml, so once its layout key is set every bench that includes it (lsb_ratio, dead_zone, and the whole-converter benches through their cell lists) simulates the extracted stage. The stage is drawn (layout/, signoff/guetra_stage8.toml: DRC and LVS clean, its dead_zone row pending on the extracted stage); the layout key is not set, so signoff/guetra.toml stays on the schematic. |
| S5 | the power bench has no set width; a zero halves the converter | fixed: the power bench converts 127 LSB twice (residues of at least 1 LSB up to stage 6, so stages 1 to 7 run their lines) and fails when stage 7 did not start in every conversion (P1). |

## Findings of the review of the first cut

Runs are `signoff sim signoff/guetra.toml BENCH --corner C` on the schematic unless said; "CI run"
is the `signoff run` of `.ci/run` whose figures the README's table gives (SIGNOFF OPEN, 44 min 41 s).

| id | case | test or run that shows it | run? | result |
|---|---|---|---|---|
| V1 | a conversion cost 13 to 17 min and 3.8 GB | every whole-converter bench prints `devices`, `sim_s`, `peak_mb`; unit of 11 device instances (was 22); capture logic's CLK made inside Icarus; several transients in one ngspice process; code benches back in the configuration (`signoff/long/` removed) | yes (three corners, CI run) | core 3,609 device instances (first cut about 4,300); a fine conversion 3 to 4 minutes of ngspice at tt at trtol 1 (budget 5: met), peak 2.68 GB (budget 2.5: unmet); harness: 7,078 time points against 19,220 with the analog clock (handshake deck, tt); the unit's 11 instances are one over the architecture's 10; the burst now finishes: a dac_bridge output on a kit buffer's gate had cost 6x the Newton iterations, and the harness copies clr and rng by unity VCVSs (design notes, whole converter, second cut, note 9); burst at tt 1,918 s of ngspice (b1, three processes at once, 834 s wall) |
| V2 | msb_match sigma 2.13 LSB | `line_match`, 30 samples at tt, prints lsb_ns sigma/mean; `unit` prints window and starver current | yes (tt) | sigma 0.487 LSB (limit 0.5; design target 0.35 not reached); lsb_ns sigma/mean 5.8% (target 5%: unmet); window 1.56 V fine, 1.44 V coarse; starvers 3 x 0.45/1.8 (2.43 um2), 3.0 uA fine, 0.75 uA coarse |
| V3 | a bit weight depends on which other lines run | `line_kick`: the 32-unit line alone, then beside a running 64-unit line, one bias | yes (tt) | -0.97% (target 0.3%: unmet); the vbp droop of the cascoded unit (about 100 mV over a conversion) is gone (+4.9 mV) with a charge-cancelling keeper; what is left is vbn (design notes, unit 12) |
| V4 | the benches' LSB came from a deck unlike the converter | the LSB from stage 1's and stage 7's lines, s to dd, in a calibration conversion; completion fails on DONE before TIN falls, OVR or a code under 125; code benches fail when the fitted gain is off 1 by more than 2% | yes (three corners) | completion.py --width-lsb 140 (over range, by hand in signoff's environment, on an earlier unit) fails with "DONE came 17.466 ns before TIN fell; OVR is set"; fitted gains 0.982 to 1.000 over both ranges and three corners; the 127-LSB input reads 125 or 126; the +/-0.3 ns sweep around stage 1's zero is a burst sequence, not finished (the burst times out) |
| V5 | RANGE taken while ACK holds CLR; a conversion on a moving bias | the capture logic's range register `rng` moves only inside the settle hold, which starts on DONE rising while ACK holds CLR (reset test); burst case: RANGE toggled inside a conversion, TIN 20 ns after ACK | reset test: yes; burst: see README | reset test: RNG moves only after CLR has been high a clock, no CLR gap from ACK to the hold's end, one VALID; burst at tt (b3, judged by the DONE-based judge, note 11): the toggled fine pulse read 40 for 40.5 LSB, the after_ack pulse was ignored in the settle hold, the next coarse pulse read 36 for 37.3 LSB; the first coarse conversion after a fine-to-coarse change runs 3.5% slow from the units' node m (note 10, open) |
| V6 | the first conversions after power-up ran on a rising vbn | reset hold 1.5x the bias's power-up settling at ss_cold (335 cycles, 3.35 us); `powerup` bench (VDD and IREF ramped from 0 with uic) | yes (tt, ss_cold, on the earlier 8-device unit); not rerun on the final unit | vbn and vbp settled at the first TIN (drift at most 0.002% at ss_cold), but the first code was wrong at both corners (+6 LSB at tt, -4 at ss_cold), as it was from a settled start on that unit: the converter's error, not power-up's; now outside CI (`make powerup`) |
| V7 | lsb_ratio 3.67 / 4.38 | four identical reference fingers, no trim; `lsb_ratio` at three corners and the crossings | yes | 3.979 (tt), 4.049 (ss_cold), 4.046 (ff_hot); crossings in docs/long-runs.md |
| V8 | one small reference finger sets every LSB | 0.45/1.8 reference fingers with their cascodes; `line_match` prints lsb_ns sigma/mean | yes (tt) | 5.8% (target 5%: unmet); the watchdog is 141 cycles (1.5 x 508 ns x 1.15 x 1.15 + 40) |
| V9 | an unknown in the capture register passes the reset test | four-state flops with asynchronous reset; the harness gives RST_N an edge; the reset test fails on any unknown output | yes | unknown_outputs = 0; mutants (a reset dropped from tog, code, hold_req or rng) each fail the test, run by hand; the planted logic fault is not built (no logic bench yet) |
| V10 | a trigger accepts a residue the next stage misses; idle does not cover every state node | `dead_zone` prints trig_margin_ps at every corner; `handshake` on the last three real stages checks 140 state nodes at each CLR fall | dead_zone: three corners (CI) and the crossings; handshake: tt after the fix (signoff sim; CI runs no bench that no row reads) | trig_margin_ps 64 (tt), 73 (ss_cold, ff_hot), 73 to 89 at the crossings (>= 30: met); handshake at ss_cold found the residue generator's C-element stuck at 0.45 V (36 nodes): keepers lengthened to L = 4; at tt after the fix no state node was left set at any CLR fall (restore_failures = 0). Third cut, handshake at tt and ss_cold (`signoff sim`, the bench's restore list now with the unit's m and s and the a path's units): every check met but the restore: node a of the units stands up to 39% / 35% of VDD below VDD at the CLR falls (the MOS capacitor on a restores slower than the clear lasts; m and s at VSS): open, signoff/pending unit-restore |
| V11 | benches import each other; one file does everything | `benches/guetra_deck.py` writes and runs converter decks; one short script a bench (code, completion, power, burst); measurement in `benches/guetra_meas.py` | read | no bench script imports another |

## Findings of the review of the second cut

Runs are `signoff sim signoff/guetra.toml BENCH --corner C` on the schematic of the third cut (main after
the merges of the unit, the stage logic, the OVR check and the redrawn stage) unless said; "branch" marks
a run made on one part before the merge (docs/design-notes.md names its run folder); "CI" is the `.ci/run`
whose figures the README's table gives. "Not run" means what it says.

| id | case | test or run that shows it | run? | result |
|---|---|---|---|---|
| W1 | the schematic carries no wire loads, so the drawn stage (39% slower line) can't go back among schematic stages | estimated wire loads as capacitors in each block's file: the unit's are every wiring capacitor of the drawn unit (unit 4 of the extracted line) between the nets it joins, with its junctions as drawn; the residue generator's, the triggers' and the stage glue's at the drawn logic's budget (3 fF local and 12 fF long); a kit MOS capacitor on the unit's `a`; the drawn unit's input wire and vbp line moved off each other, and a's couplings to vbn and vbp drawn equal to out's, so that a fired unit leaves no charge on the bias lines; the 8-unit line on the schematic against the extracted line (lsb_ratio's deck, the stage given its layout in a scratch configuration) | yes (dev runs and CI on 8acb455) | schematic 1.032 ns a unit at tt against extracted 1.069 (-3.5%; target 2%): all of it from dd, 31.1 fF as drawn against the schematic's 3 fF budget; with dd and ay at 31.6 fF 1.0693 against 1.0693 ns fine and 4.117 against 4.138 coarse (-0.5%); pending weight-8-layout; lsb_ratio 3.925 / 3.881 / 4.096 schematic, 3.870 / 3.839 / 4.040 extracted (limit met; the architecture's 4.00 +/- 2% not at tt and ss_cold: pending lsb-ratio-target); fine LSB on the converter at tt 1.0054 ns (code_fine's and completion's calibration); line_kick -0.73 / -0.40 / -0.96% (-3.63% at tt on the unit's first drawing once its couplings were modelled; pending); CI on 8acb455: power 52.14 uW at tt, msb_match 0.410 LSB at tt; not rerun on this unit: bias settling (1.72 us at ss_cold on the third cut, `signoff sim`; no row reads it, so CI runs no bias bench). The drawn stage's LVS reads its files without their capacitor lines (LVS refuses ideal elements; `make layout` writes them to build/layout/schematic/) |
| W2 | a unit's node m floats at idle: codes depend on the conversion before (63.7 reads 65 after 64.0; coarse 100 reads 95 after fine) | device order a - switch - m - cascode - s - starvers, so m and s idle at VSS; `history` (64-unit line: settled start, 500 ns and 5 us after a firing, after a fine-coarse-fine change; row history <= 0.3%, project's own); the burst | history: tt (and three corners on the branch); burst: tt | history 0.130% at tt (second-cut unit 0.192 / 2.527 / 0.254% at tt / ss_cold / ff_hot, branch; third-cut unit before the merge 0.032 / 0.037 / 0.034%); burst at tt: 0 failures, code error 1 LSB (64.0 -> 64, 63.7 -> 63, 64.3 -> 64; coarse 100 -> 99); CI on edc7d04: the burst 0 failures at tt, ss_cold and ff_hot (function met), code error 1 LSB at tt (function_tt met); history 0.130 / 0.025 / 0.023%; CI on 8acb455 (the fourth cut's unit): history 0.174 / 0.007 / 0.006%, the burst 0 failures at every corner, function_tt 2 LSB (at its limit: coarse 100 LSB of a 4.063 ns LSB, 101.6 nominal LSB, reads 99) |
| W3 | the dead_zone bench judges with windows the product does not impose; its bias is unloaded | the bench's bias carries the converter's other 146 idle units (benches/lib/guetra_bias_load.sp); the grant is read when DONE could first come (second event + 3.4 ns + three stage delays, the stage's own pass delay); the clear is held 10 ns and idle's return timed (idle_fail, idle_max_ns); hang, bit, one-hot, kout and margin checks kept | tt on main; three corners on the branch; the extracted stage at tt | tt: dz_ns 0.281, every check clean; branch: dz 0.284 / 0.425 / 0.225 ns, trig_margin 170 / 192 / 164 ps (>= 30: met), idle back within 1.76 / 2.92 / 1.32 ns; extracted third-cut stage at tt: 0.422 ns, no bit error, hang or idle failure; CI: see README |
| W4 | the drawn logic block runs about 2x slow | the logic block redrawn as hand-placed gate cells in two rows level with the line row (layout/guetra_resgen.tcl, layout/guetra_trig.tcl, the glue in layout/guetra_stage8.tcl), no SPICE read; the line row mirrored so that s is short, XRL beside the line's load so that ay runs beside dd, m4 stubs matching ax to s and ay to dd | signoff/guetra_stage8.toml in full at tt, ss_cold and ff_hot (dev runs on the extracted layout, not yet CI) | DRC clean, LVS matched, the planted fault caught (on the drawing of this commit too: `signoff run signoff/guetra_stage8.toml --only faults`); wiring 460.6 fF (781 before), 466.7 with the unit of the fourth cut; stage delay 2.77 / 3.69 / 2.43 ns (5.97 at ss_cold before), 2.69 / 3.64 / 2.33 with the fourth cut's unit; dead_zone 0.447 / 0.613 / 0.356 ns, 0.453 / 0.616 / 0.363 with the fourth cut's unit (dev runs of signoff sim), met at every corner; long nets over budget: clri 37.1, b 14.9 fF (pending weight-8-layout); the main configuration does not simulate the drawn stage yet |
| W5 | CI 69 to 81 min; the burst timed out | the burst's calibrations and sequences side by side (up to 3 processes, each further one only when the memory has room), most pulses first; processes planned from `nproc` and /proc/meminfo (benches/guetra_jobs.py: 7 benches at a time on 8 cores and 23.4 GiB, one beyond the memory's six whole-converter slots; the drawn stage's configuration 3 at a time at nice 10); `.ci/run` prints cores, wall time and the summed ngspice time (benches/ci_cost.py); `make` says how long the burst takes and prints each sequence's codes as it ends | burst at tt; CI | burst at tt 1,063 s wall with 3 processes (2,727 s of ngspice); CI on edc7d04: 77 min 33 s on 8 cores (budget 60: unmet), 476.7 core-minutes of ngspice (aim 200: unmet), the burst 32 / 39 / 21 minutes a corner; then the code benches calibrate once and convert in up to 3 processes, line_match's idle tail is cut: CI on 57382a7 72 min 31 s, 471.4 core-minutes (memory holds six whole-converter processes, whose benches alone are 374 core-minutes: pending ci-time); CI on the CI machine failed on bc0b6c3 (a code_coarse process ended early, likely memory), so every whole-converter process now holds one of six machine-wide slots: CI on fb273e2 87 min 0 s, 555.2 core-minutes, every figure unchanged; CI on 8acb455 (the fourth cut's unit) 71 min 25 s, 469.4 core-minutes (364.1 in whole-converter runs); on a slower machine CI on 8fa79fd ran 142 min and failed on time-outs, and with huge pages for ngspice's heap CI on 22e3e55 took 95 min 48 s, 723.4 core-minutes; CI on the CI machine did not end on 0ea844c within 7,200 s; with further processes counting only ngspice at their bench's priority, CI on 94a1511 112 min 31 s, 974.9 core-minutes (a slower day; the whole-converter work fills the six slots: pending ci-time); that work, unchanged, as bda4eac on a 2.60 GHz machine: CI 69 min 8 s, 546.4 core-minutes |
| W6 | codes missing at the major carries: weights left long so that OVR (every event positive) spared 127 LSB; stage 2's weight short after stage 1 fired (line kick) | OVR only from 128 LSB (a weight-1 stage behind stage 7, guetra_core); weights exact by construction (each line's dummy driver and the residue generator's a-path copy of driver and load are unit cells; i0 1.0/2.0); dead_zone prints weight_err in both ranges; line_kick row (project's own, <= 0.3%); `make carries` | completion and code benches at tt; dead_zone three corners (branch); line_kick at tt; carries at tt and ss_cold; each stage's weight at three corners (CI) | completion at tt: 127 LSB reads 127 without OVR (15.76 ns); code_fine at tt 0.420 LSB (codes 2 18 33 48 64 79 100 118, gain 0.996), code_coarse at tt 0.244 LSB (gain 1.000); OVR at tt (branch, long weights): 128.5 reads 127 without OVR, 129.0 with; stage-8 weight error fine -10.8 / +11.4 / +9.3 ps, coarse +0.2 / -1.5 / +82.8 ps (branch; +/- 0.02 LSB met); line_kick -0.680% at tt (unmet, pending); `make carries` at tt and ss_cold on 8acb455 (docs/long-runs.md): no missing code, codes beside the carries 0.8 to 1.0 LSB wide (0.6 to 1.2 on the third cut's unit); each stage's weight from the code benches' calibration in CI on 57382a7: stage 2 long at every corner (fine +0.053 to +0.081, coarse +0.055 to +0.142 LSB; budget +/- 0.02: unmet, pending weights-each-stage) |

Records the review found untrue at 6738fa8, mended: the burst's failing pair is 63.711 LSB reading 65
against 64.000 reading 64 (not 64.289); the code-error rows were met on the schematic, and the
specification's run with the extracted stage has not been made (the layout key is not set); the
configuration's comment now says that signoff starts benches in the locked rows' order, so the burst
starts late; the device count is the core's, now 4,132 (3,611 at 6738fa8).

## Later findings

| id | case | test or run that shows it | run? | result |
|---|---|---|---|---|
| P1 | power 68.1 uW at a converged step (0.25 ns read 52.1) | bench at 0.1 ns, 127 LSB, fails unless stage 7 starts; unit clear moved onto a; a's capacitor trimmed | dev; CI: README | 56.89 uW; function_tt 1 LSB |
| P2 | documents: LSB claimed at every corner, settling from the bias bench's 144 units, 0.5 ns least d0, OVR for long TIN | README and comments | lsb_ratio ff 1.62 V 125 C; handshake | corrected: LSB 0.765 ns there (0.808 before the trim of a); d0 0.77 ns |
| P3 | power 61.2 uW when every stage runs; the 127-LSB bench ended on a zero | bench at 14.4 LSB, fails unless every stage grants e; dummy loads never fire; keepers' long devices gated by rails | dev; CI: README | 58.52 uW |
