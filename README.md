# GUETRA

GUETRA is a 7-bit asynchronous pipelined time-to-digital converter for the dead-time and on-time
loop of a buck-converter controller, on SKY130 1.8 V devices (1.62 to 1.98 V, -40 to 125 C). It
converts the width of one pulse on TIN into a code with no conversion clock: each of seven stages
subtracts its binary weight (64 down to 1 LSB) from the pulse it receives by time-domain
subtraction (an XNOR of the pulse with a copy delayed by the weight, made by a C-element residue
generator gated by a filter pulse), reads the sign from AND and NOR events, applies the
absolute-value bit rule, and passes the residue |w - W| on as a narrower pulse; a completion
detector ends the conversion. RANGE selects a 1 ns LSB (127 ns full scale, 2 MS/s) or a 4 ns LSB
(508 ns, 500 kS/s); these are nominal at typical. There is no trim, and the LSB follows process, supply
and temperature: the weight-8 stage's 8-unit line (lsb_ratio's deck, schematic) reads 0.765 ns fine and
3.062 ns coarse at ff, 1.62 V, 125 C, so there an input of 98 ns fine or 392 ns coarse (128 such LSBs)
reads OVR, and 1.175 ns fine at ss_cold. The algorithm is that of "An Asynchronous Pipelined Time-to-Digital Converter
Using Time-Domain Subtraction", Sections II and III.

## Block diagram

```
 IREF 1uA ───────────────────────►┌────────────┐ vbn, vbp: one starving bias pair for every unit cell
                    ┌── rng ─────►│ guetra_bias│───────────────────────────────┐
                    │             └────────────┘                               ▼
 RANGE ─►┌──────────┴─┐ d0 ┌─────────┐ d1 ┌─────────┐       ┌─────────┐ d7 ┌───────────┐ d8 (dropped)
 TIN ───►│guetra_front│───►│ stage64 │───►│ stage32 │─ ... ─►│ stage1  │───►│ stage1:   │──►
         └────────────┘    └─────────┘    └─────────┘       └─────────┘    │ OVR check │
        armed edge       bin=1 ─► b6 ───► b5 ... ───────────► b0 ────────► └───────────┘ bit8
        capture, BUSY    z1,e1,idle1     z2,e2,idle2         z7,e7,idle7    z8,e8,idle8
                         └── kill chain: a zero in stage k holds stages k+1..8 clear ──►
                                           ┌─────────────┐
    z1..z7, t7, idle1..8, front idle ─────►│ guetra_done │─► DONE (bundled with B[6:0], OVR)
    t7 = every event positive ? z8 | e8 : e7 delayed          └─────────────┘
    OVR = B[6:0] all 1, e7 and bit8 (the input was 128 LSB or more)
 CLR ◄─┌────────────────┐◄─ DONE, B[6:0], OVR, BUSY, RANGE    CLK, RST_N (controller)
       │ guetra_capture │─► CODE[6:0], OVR, VALID, TIMEOUT  (two-flop synchroniser into CLK)
       └────────────────┘   SystemVerilog; in benches through ngspice's d_cosim with Icarus
```

## Blocks

One subcircuit a file in `spice/` (hand-written; the reason for each size beside the device, the history
of a size in `docs/design-notes.md`). Ports in order; every block ends with VDD VSS.

| block | ports | what it does |
|---|---|---|
| guetra_bias | IREF rng vbn vbp | IREF (1 uA from outside) through a gain of 2 into four identical 0.45/1.8 reference fingers, 1 on fine (rng = 0), 4 on coarse: every unit starver, a copy of a finger, carries 2 uA fine and 0.5 uA coarse (4.00x by identical fingers, no trim); vbn is the fingers' gate, vbp the units' cascode gate, which follows the range. Static 5.4 to 5.6 uA. Its settling after power-up has been measured only with the bias bench's 144 units on vbn (140 on vbp), not with the converter's 160 (144 on vbp) |
| guetra_unit | in out clrb vbn vbp | one LSB: a rising step on in reaches out one unit later. Device order a - switch - m - cascode - s - starvers, so m and s idle at VSS and every conversion starts from one state; a carries a kit MOS capacitor (about 5 fF in all) and falls at 6 uA fine, 1.5 uA coarse to the trip point of out = NOT a; clrb low restores a through a least-size PMOS, so out falls (the clear line carries one small gate a unit). 10 devices, and every wiring capacitor of the drawn unit between the nets it joins (its input wire drawn clear of the bias lines, whose charge from each fired unit's out adds up over a line) |
| guetra_chainW, guetra_lineW (W = 1 to 64) | in out clrb vbn vbp | chainW: W units in series; lineW: a dummy driver unit, chainW and a dummy load unit, so every unit sees a unit's edge and a unit's load; the load's cascode gate is on VSS, so it never fires (its starvers stay on vbn) |
| guetra_resgen | din dd clrb s a b f dout pos neg vbn vbp | s set by din rising; a = din has fallen, through a copy of the line's driver and load (two unit cells, the load's cascode gate on VSS as the line's), b = dd latched the same way, so the weight is W units; a and b meet in a C-element whose weak keepers take their weakness from 0.42/4 devices gated by the rails (no long gate on its output); filter pulse f = s and not (a and b); residue dout high from the first of a, b to the second (|w - W|); pos (b first, AND event) and neg (a first, NOR event) to the triggers. Estimated wire loads at the drawn logic's budget (3 fF local, 12 fF on a, b, se) |
| guetra_trig | pos neg a b bin clrb z e bout | pulse-filtered set-dominant SR triggers on pos and neg; a mutex between "a trigger fired" and "a and b both came" (through a replica of the trigger path) grants e or z, set until clear; the bit bin ? not neg : not pos held by the bit latch that the grant closes; bout = z or (e and bit). Wire loads 3 fF local, 12 fF on e and z |
| guetra_stageW | din bin clr kin dout bout kout z e idle vbn vbp | resgen, trig and lineW; internal clear, active low, clrb = not (clr or kin) (one kit nor2_4 drives every unit's clear PMOS and the logic's latch clears); kout = kin or z; idle high when no node of the stage is set |
| guetra_front | TIN RANGE CLR d0 rng busy fidle | armed edge capture: arms only while CLR, TIN and busy are low; d0 is the TIN pulse, stretched: a TIN shorter than the stretch reads as the stretch (in the handshake bench a 0.2 ns source pulse through kit inv_1 and inv_2 gave d0 0.77 ns wide at tt, 0.91 at ss_cold), and a TIN too short to set the start latch starts nothing, with no BUSY, DONE or VALID; busy = a conversion started; rng = RANGE through a latch open while CLR is high |
| guetra_done | z1..z7 e7 idle1..idle7 fidle clr DONE | DONE rises on any z or the last stage's completion term, after a four-gate bundling delay, while clr is low; it falls only while clr is high and every idle input is high. In guetra_core the e7 port takes t7 and the idle7 port idle7 and idle8 |
| guetra_core | TIN RANGE IREF CLR B6..B0 OVR DONE BUSY | the converter: bias, front end, seven stages, the weight-1 OVR check (an eighth stage1 on d7), the completion detector and the kit glue; 3,988 kit device instances |
| guetra_capture (rtl/) | clk rst_n done b[6:0] ovr busy range_req and outputs clr rng code[6:0] ovr_q valid timeout | four-phase ACK, capture register, two-flop synchroniser into CLK, BUSY watchdog, the core's range register with its settle hold, and the reset hold (both 260 cycles, 2.6 us at 100 MHz; how far they exceed the bias's settling under the converter's full load has not been measured); four-state flops with asynchronous reset. OVR comes with VALID for an input of 128 LSB or more that ends in time; a TIN still high when BUSY has lasted 141 CLK cycles (WATCH_CYCLES, 1.41 us at 100 MHz) ends with CLR and TIMEOUT and no VALID, not with OVR, as a coarse on-time that long does |

Benches are in `benches/` (plain ngspice decks; `guetra_deck.py` writes the whole-converter decks, and
one short script a bench runs them: `completion.py`, `power.py`, `burst.py`, `code.py`, `carries.py`;
`guetra_jobs.py` plans how many ngspice processes run at once from the cores and the memory,
`ci_cost.py` sums CI's ngspice time), test inputs in `tests/cases/`, planted faults in `tests/faults/`,
design notes in `docs/design-notes.md`, the layout's notes in `docs/notes-layout.md`, the project's
review table in `docs/review.md`.

## Results

Figures are from the schematic (with its estimated wire loads) unless marked "extracted" (the drawn
weight-8 stage, in signoff/guetra_stage8.toml); nothing is from the model. The specification judges
lsb_ratio, dead_zone and the four code-error rows on the extracted stage; the layout key of
signoff/guetra.toml is not set, so the figures of those rows in signoff/guetra.toml are the
schematic's, and the whole converter with the extracted stage has not been run. "CI" is `.ci/run`
(`make test`) on a clean clone of bda4eac (the seventh cut: the dummy loads never fire and the
C-element's keepers are gated by the rails, docs/design-notes.md, seventh cut) with an empty HOME, on this
machine (8 cores of a 2.60 GHz Xeon, 23.5 GiB): `signoff run -j 7 signoff/guetra.toml` and, beside it, `signoff
run -j 3 signoff/guetra_stage8.toml` at nice 10. guetra_stage8 ended SIGNOFF PASS (DRC, LVS, extraction,
dead_zone at three corners, its layout fault); guetra ended SIGNOFF OPEN: every failure stands in
signoff/pending (line_kick and the rows of parts not built yet), and both planted faults were caught. CI
took 69 min 8 s, over its 60-minute budget; on 2.0 GHz machines the same work took 96 to 113 minutes and
passed the CI machine's 120 (pending, ci-time; every figure the same to the digits printed). "dev" marks `signoff sim` runs of single
benches on the netlists of the sixth cut (docs/design-notes.md, power, item 10), or of the seventh where a
row says so. What is open, with its reason, is `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | run | status |
|---|---|---|---|---|---|---|
| lsb_ratio (8-unit line of guetra_stage8, schematic) | 3.80 to 4.20 | 3.969 | 3.949 | 4.130 | CI | met (the architecture's 4.00 +/- 2% not at ff_hot: pending) |
| lsb_ratio (8-unit line of guetra_stage8, extracted: the specification's source) | 3.80 to 4.20 | 3.870 | 3.839 | 4.040 | dev on the fourth cut (lsb_ratio's deck with the stage given its layout, a scratch configuration; not rerun on the fifth or sixth cut, not in CI until the layout key is set) | met there |
| dead_zone, ns (guetra_stage8, schematic, fine range) | at most 0.7 | 0.281 | 0.428 | 0.228 | CI | met; trig_margin 170 / 189 / 161 ps; stage delay 2.67 / 3.58 / 2.33 ns; weight error fine +0.014 / +0.021 / +0.014 LSB; coarse range at ss_cold 0.431 ns (dev on the sixth cut, a scratch copy of the deck; not in CI) |
| each stage's weight error, LSB (whole converter, the code benches' calibration; no row reads it) | budget +/- 0.02 | fine up to +0.063, coarse up to +0.122 (stage 2) | fine up to +0.112 (stage 3; stage 2 +0.095, stages 4 to 6 +0.058 to +0.054), coarse +0.062 (stage 2) | fine +0.072, coarse +0.147 (stage 2) | CI | unmet (pending weights-each-stage) |
| dead_zone, ns (guetra_stage8, extracted, fine range) | at most 0.7 | 0.453 | 0.603 | 0.363 | CI (signoff/guetra_stage8.toml) | met; trig_margin 183 / 208 / 167 ps; stage delay 2.63 / 3.60 / 2.27 ns; weight error fine +0.032 / +0.123 / +0.028 LSB, coarse +0.006 / +0.023 / +0.011 LSB; in the coarse range at ss_cold 0.631 ns (dev, a scratch copy of the deck; not in CI) |
| msb_match, sigma in LSB (30 fixed-seed samples) | at most 0.5 | 0.388 | - | - | CI | met (design target 0.35 not: pending) |
| completion, ns after TIN falls (127 LSB of the corner's LSB) | at most 300 | 15.59 (code 127) | 19.90 (126) | 13.81 (127) | CI | met, no OVR |
| power, uW (fine, 2 MS/s; two 14.4-LSB conversions, at which every stage and the OVR-check stage runs; 0.1 ns largest step) | at most 60 | 58.52 | - | - | CI | met (bias 8.26, stages 46.58, front 0.73, done 0.63, glue 0.53, IREF 1.80; the split adds up; every stage granted an event in both conversions). This input is the conversion that costs the most: a width whose residue at some stage is near zero ends on a zero there and keeps the later stages cleared. The sixth cut read 61.25 here (dev, missed) and 56.89 on two 127-LSB conversions (CI on c1e861c), where stage 7 grants a zero |
| code_error_fine_tt, LSB | at most 1.0 | 0.420 | - | - | CI | met |
| code_error_fine, LSB | at most 1.5 | 0.453 (worst corner, ff_hot) | | | CI | met |
| code_error_coarse_tt, LSB | at most 1.0 | 0.244 | - | - | CI | met |
| code_error_coarse, LSB | at most 1.5 | 0.244 (worst corner) | | | CI | met |
| function_tt, burst code error in LSB (nominal LSB) | at most 2.0 | 1 | - | - | CI | met: the LSB at tt is 0.988 / 4.025 ns in the burst's calibration; coarse 100 LSB of it (402.5 ns) reads 99, fine 64.0 LSB (63.2 ns) 64 (the row holds tt only: 13 LSB at ss_cold and 3 at ff_hot against the nominal LSB, where the LSB is 1.135 / 4.498 and 0.973 / 4.088 ns) |
| function, burst failures | 0 | 0 | 0 | 0 | CI | met (9 conversions a corner; at tt codes 64 63 64 127 (OVR), 40, after_ack ignored, 37; coarse 99 37) |
| history, % (project's own row, W2) | at most 0.3 | 0.0003 | 0.021 | 0.062 | CI | met |
| line_kick, % (project's own row, V3) | at most 0.3 | 0.797 | 0.464 | 0.999 | CI | unmet (pending) |
| logic_reset, unknown outputs after reset (Icarus) | 0 | 0 | - | - | CI | met |
| enob, model_agreement, logic_bench, logic flow rows | - | - | - | - | - | not built yet |

The fine conversion at tt reads codes 2 18 33 48 64 79 100 118 for 2.37 17.61 33.29 47.83 64.0 79.47
100.0 118.71 LSB, the coarse one 5 41 86 119 (CI). The LSB, from each bench's calibration conversion, is
0.984 ns fine and 4.005 ns coarse at tt, 1.131 / 4.614 ns at ss_cold, 0.973 / 4.081 ns at ff_hot (code
benches, CI).
The unit's schematic carries every wiring capacitor of the drawn unit between the nets it joins; the
8-unit line on the schematic reads 1.032 ns a unit at tt against 1.069 extracted (-3.5%), all of it from
the line's output dd, 31.1 fF as drawn against the schematic's 3 fF budget: with dd and ay at 31.6 fF the
schematic reads 1.0693 against 1.0693 ns fine and 4.117 against 4.138 ns coarse (dev runs; pending
weight-8-layout; docs/design-notes.md, fourth cut). The logic block is drawn as hand-placed gate cells in two rows (docs/notes-layout.md,
docs/layout-stage8.png and docs/layout-stage8-logic.png); the main configuration does not simulate it yet.

Cost of a run (CI on 22e3e55, tt): the core has 3,988 kit device instances (10 a unit; 160 units);
completion (the calibration and one fine conversion in one process) took 623 s of ngspice on one thread
and peaked at 2,948 MB (budget 2.5 GB: over); code_fine (one calibration, then eight conversions in
three processes, here one after another) 2,690 s of ngspice, about 270 s a fine conversion (budget 5
minutes: met); power (its calibration and two conversions at a 0.1 ns step) 1,289 s; the burst 3,949 s in
up to 3 processes, 50 minutes of wall time, peak 2,971 MB. CI summed 723.4 core-minutes of ngspice
(benches/ci_cost.py; aim 200: unmet), CI on 94a1511 974.9 (completion at tt 803.7 s), CI on bda4eac
546.4 on a 2.60 GHz machine (completion at tt 529.6 s), CI on c1e861c 462.6, with completion at tt in 512 s on the machine of that day: the machine's speed moves most for
the whole converter, whose processes slow each other through the memory (docs/design-notes.md, CI time:
what the plan can reach). make exports GLIBC_TUNABLES=glibc.malloc.hugetlb=1, so that ngspice's heap
gets transparent huge pages (about 10% off a whole-converter run, no figure changed:
docs/design-notes.md, CI time on a slower machine).

Block figures that no row reads (`signoff sim`, third cut before the merge of its parts, not in CI:
signoff runs no bench that no row uses; docs/design-notes.md): unit 11 devices, window 1.15 V fine and
0.98 V coarse, starvers 5.8 uA fine and 1.44 uA coarse; bias settling after power-up 1.72 us at ss_cold
(limit 2 us; 1.81 us on 8acb455, dev; both with the bench's 144 units, not the converter's 160: pending
bias-settle-hold), static 5.44 uA, IREF pin 0.79 V at ss_cold. The handshake bench on the third cut (tt,
ss_cold): five VALIDs, codes within 1, ACK 0.26 / 0.32 ns, bundling 1.80 / 1.62 ns, but node a of the
units not back within 10% of VDD at the CLR falls (up to 39% / 35%; on the fifth cut, with the clear on a,
every node back within 0.97% / 0.34%: docs/design-notes.md, power, item 8). Power-up
(tt, ss_cold): first code 40 / 35 as expected. The carry sweeps at tt and ss_cold, run again on 8acb455: no missing code, codes beside the carries 0.8 to 1.0 LSB wide.
Both in docs/long-runs.md with the crossings (second cut).

## Sign-off

The project's sign-off is `signoff`, a tool the project needs on PATH (with ngspice, Icarus
Verilog and the SKY130 kit under `$PDK_ROOT`). `signoff run signoff/guetra.toml` runs every bench
of the configuration at the typical, slow-cold and fast-hot corners and holds each figure to the
locked limits in `signoff/guetra.limits.toml` (an equal copy of the specification's lock). Its last
line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, each row with its reason; the project is not signed off while
any row stands there.

## Use

On a fresh machine with the tools above:

    make          # compiles the capture logic and converts a burst at typical (9 conversions through the
                  # capture logic, about 20 minutes with 3 free cores and 9 GB, about 45 one process at a
                  # time); it says so at the start and prints each sequence's codes as it ends
    make test     # unit tests of the measurement code, the capture logic's reset test, then signoff
                  # run on every configuration in signoff/, and the pending list
    make plan     # how many ngspice processes run at once here (from nproc and /proc/meminfo)
    make layout   # draws the weight-8 stage in Magic (build/layout/guetra_stage8.gds)
    make carries  # outside CI: the whole converter across 64 (both ranges), 32 and 96 (fine) in 0.2 LSB
                  # steps at tt and ss_cold; results go to docs/long-runs.md

`make test` is what CI runs (`.ci/run`, which installs what is missing first, and prints the machine's
cores, its wall time and the sum of the ngspice time of every run).
