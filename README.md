# GUETRA

GUETRA is a 7-bit asynchronous pipelined time-to-digital converter for the dead-time and on-time
loop of a buck-converter controller, on SKY130 1.8 V devices (1.62 to 1.98 V, -40 to 125 C). It
converts the width of one pulse on TIN into a code with no conversion clock: each of seven stages
subtracts its binary weight (64 down to 1 LSB) from the pulse it receives by time-domain
subtraction (an XNOR of the pulse with a copy delayed by the weight, made by a C-element residue
generator gated by a filter pulse), reads the sign from AND and NOR events, applies the
absolute-value bit rule, and passes the residue |w - W| on as a narrower pulse; a completion
detector ends the conversion. RANGE selects a 1 ns LSB (127 ns full scale, 2 MS/s) or a 4 ns LSB
(508 ns, 500 kS/s). The algorithm is that of "An Asynchronous Pipelined Time-to-Digital Converter
Using Time-Domain Subtraction", Sections II and III.

## Block diagram

```
 IREF 1uA ───────────────────────►┌────────────┐ vbn, vbp: one starving bias pair for every unit cell
                    ┌── rng ─────►│ guetra_bias│───────────────────────────────┐
                    │             └────────────┘                               ▼
 RANGE ─►┌──────────┴─┐ d0 ┌─────────┐ d1 ┌─────────┐       ┌─────────┐ d7 (sub-LSB residue, dropped)
 TIN ───►│guetra_front│───►│ stage64 │───►│ stage32 │─ ... ─►│ stage1  │──►
         └────────────┘    └─────────┘    └─────────┘       └─────────┘
        armed edge       bin=1 ─► b6 ───► b5 ... ───────────► b0     (bits held in each stage)
        capture, BUSY    z1,e1,idle1     z2,e2,idle2         z7,e7,idle7
                         └── kill chain: a zero in stage k holds stages k+1..7 clear ──►
                                           ┌─────────────┐
        z1..z7, e7, idle1..7, front idle ─►│ guetra_done │─► DONE (bundled with B[6:0], OVR)
                                           └─────────────┘
 CLR ◄─┌────────────────┐◄─ DONE, B[6:0], OVR, BUSY, RANGE    CLK, RST_N (controller)
       │ guetra_capture │─► CODE[6:0], OVR, VALID, TIMEOUT  (two-flop synchroniser into CLK)
       └────────────────┘   SystemVerilog; in benches through ngspice's d_cosim with Icarus
```

Blocks, one subcircuit a file in `spice/`: `guetra_bias`, `guetra_unit`, `guetra_chainW` and
`guetra_lineW` (W = 1 to 64), `guetra_resgen`, `guetra_trig`, `guetra_stageW`, `guetra_front`,
`guetra_done`, `guetra_core`. The capture logic is `rtl/guetra_capture.sv`. Benches are in
`benches/` (plain ngspice decks; `guetra_deck.py` writes the whole-converter decks, and one short
script a bench runs them: `completion.py`, `power.py`, `burst.py`, `code.py`), test inputs in
`tests/cases/`, design notes in `docs/design-notes.md`, the project's review table in
`docs/review.md`.

## Results

Figures are from the schematic unless marked "extracted" (the drawn weight-8 stage, in
signoff/guetra_stage8.toml); nothing is from the model. "CI" is `.ci/run` (`make test`) on a clean
clone of f12edb1 with an empty HOME: `signoff run -j 7 signoff/guetra.toml` and, beside it, `signoff
run -j 1 signoff/guetra_stage8.toml`; both ended SIGNOFF OPEN (exit 0), the planted circuit and layout
faults were caught, and CI took 81 min 3 s on 8 cores, over its 60-minute budget (signoff/pending,
ci-time). What is open, with its reason, is `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | run | status |
|---|---|---|---|---|---|---|
| lsb_ratio (8-unit line of guetra_stage8) | 3.80 to 4.20 | 3.978 | 4.040 | 4.044 | CI | met |
| dead_zone, ns (guetra_stage8) | at most 0.7 | 0.188 | 0.278 | 0.153 | CI | met |
| dead_zone, ns (guetra_stage8, extracted) | at most 0.7 | withheld (idle_fail 68) | withheld (idle_fail 68) | 0.300 | CI | unmet at tt and ss_cold (pending: the drawn logic block is about 2x slow) |
| msb_match, sigma in LSB (30 fixed-seed samples) | at most 0.5 | 0.469 | - | - | CI | met |
| completion, ns after TIN falls (127 LSB of the corner's LSB) | at most 300 | 5.89 (code 126) | 8.88 (126) | 4.94 (126) | CI | met, no OVR |
| power, uW (fine, 2 MS/s) | at most 60 | 37.26 | - | - | CI | met (bias 3.75, stages 30.01, front 0.72, done 0.63, glue 0.36, IREF 1.80; the split adds up) |
| code_error_fine_tt, LSB | at most 1.0 | 0.661 (gain 0.989) | - | - | CI | met |
| code_error_fine, LSB | at most 1.5 | 0.661 | 0.680 (gain 0.996) | 0.414 (gain 1.001) | CI | met |
| code_error_coarse_tt, LSB | at most 1.0 | 0.029 (gain 0.989) | - | - | CI | met |
| code_error_coarse, LSB | at most 1.5 | 0.029 | 0.656 (gain 0.993) | 0.244 (gain 1.000) | CI | met |
| function_tt, burst code error in LSB (nominal LSB) | at most 2.0 | 4 (b3 at tt, `signoff sim`, judged again by the DONE-based judge) | - | - | see pending | unmet (a unit's node m remembers the range and the last conversion) |
| function, burst failures | 0 | timed out (50 min) | 1 | timed out (50 min) | CI | unmet (ss_cold: 64.289 LSB reads 65, 64.000 reads 64; the 100-LSB coarse pulse reads 98) |
| logic_reset, unknown outputs after reset (Icarus) | 0 | 0 | - | - | CI | met |
| enob, model_agreement, logic_bench, logic flow rows | - | - | - | - | - | not built yet |

The fine conversion at tt reads codes 3 18 33 47 64 79 99 118 for 2.37 17.61 33.29 47.83 64.0 79.47
100.0 118.71 LSB (CI). The LSB at tt is 1.003 ns fine (CI, completion's calibration at a 0.25 ns
step) and 0.999 fine, 4.010 ns coarse at the logic decks' 2 ns step.

Cost of a run (CI, tt): the core has 3,611 kit device instances (11 a unit); completion (the
calibration and one fine conversion in one process) took 470 s of ngspice on one thread and peaked at
2.68 GB (budget 2.5 GB: over); code_fine (calibration and eight conversions) 1,575 s; the burst at tt
1,918 s of ngspice in five processes (b1, `signoff sim`, before the capture logic's timescale change).

Unit and bias, third cut (branch `unit`; schematic with the drawn unit's extracted wire loads, `signoff
sim` at the corner named, not in CI; docs/design-notes.md, "Unit without memory, third cut"): unit 11
devices (switch on a's side, so m and s idle at VSS; a kit MOS capacitor on a; no vbp keeper), starvers
6 uA fine and 1.5 uA coarse from a bias gain of 2; lsb_ratio 3.951 (tt), 3.925 (ss_cold), 4.059 (ff_hot),
fine LSB in the 8-unit line 1.028 ns at tt; history (64-unit line after a settled start, 500 ns and 5 us
after a firing, after a range change) spread 0.032 / 0.037 / 0.034% (main's unit: 0.19 / 2.53 / 0.25%);
line_kick -0.79% (limit 0.3%: unmet); bias settling at ss_cold 1.72 us after power-up, static 5.44 uA,
IREF pin 0.79 V; completion at tt 6.507 ns, calibrated LSB 1.0003 ns. The drawn unit is DRC and LVS clean
only against a unit netlist without its wire-load capacitors (LVS refuses ideal elements), and the
extracted 8-unit line reads 10% slower than its schematic (dead_zone at tt).

Block figures of the second cut that no row reads (`signoff sim` on the earlier cut's netlists, a-side
NMOS 0.42, not in CI: signoff runs no bench that no row uses): unit 11 devices, window 1.56 V fine,
starvers 3.0 uA fine and 0.75 uA coarse; fine LSB in the 8-unit line 0.998 ns (tt), 1.046 (ss_cold),
1.021 (ff_hot); line_kick -0.97% (target 0.3%); bias settling after power-up 2.18 us (tt), 2.23 us
(ss_cold), static 3.1 uA, IREF pin 0.75 / 0.81 V; dead_zone trigger margin 64 to 73 ps; handshake on
the last three real stages at tt: five conversions, one VALID each, code within 1, ACK 0.22 ns after
DONE, DONE 1.79 ns after e7, no state node left set at any CLR fall. The crossings are in
docs/long-runs.md.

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

    make          # compiles the capture logic and converts a short burst at typical, printing the codes
    make test     # unit tests of the measurement code, the capture logic's reset test, then signoff
                  # run on every configuration in signoff/, and the pending list

`make test` is what CI runs (`.ci/run`, which installs what is missing first).
