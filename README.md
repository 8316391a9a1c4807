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

All figures below are from the schematic (no block is drawn yet; nothing is from an extracted layout
or the model). "CI run" is `signoff run -j 4 signoff/guetra.toml` from `make test` in a clean clone
(`.ci/run`, 56 minutes on 8 cores; `make test` now exports GUETRA_JOBS=2 beside `-j 4`: the estimate of the whole run is in docs/notes-bench.md 20). The list of
what is open, with reasons, is `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | run | status |
|---|---|---|---|---|---|---|
| lsb_ratio (8-unit line of guetra_stage8) | 3.80 to 4.20 | 3.886 | 3.669 | 4.375 | CI run | unmet at ss_cold and ff_hot |
| dead_zone, ns (guetra_stage8) | at most 0.7 | 0.191 | 0.275 | 0.153 | CI run | met on the schematic; the stage is not drawn yet |
| msb_match, sigma in LSB (30 fixed-seed samples) | at most 0.5 | 2.13 | - | - | CI run | unmet |
| completion, ns after TIN falls (127 LSB) | at most 300 | 21.9 (bench fails: code 111) | not run | not run | by hand, 8-device unit, 0.25 ns step | unmet: a 127-LSB input reads 111 (LSB 1.225 ns measured in the same run); the 2 ns step's 6.0 ns and code 125 were a figure of the step |
| power, uW (fine, 2 MS/s, 120.5 LSB) | at most 60 | 35.38 | - | - | signoff sim, 8-device unit, 0.25 ns step | met at tt (bias 4.00, stages 27.88, front 0.74, done 0.66, glue 0.31, IREF 1.80 uW; the split adds up) |
| function_tt, burst code error in LSB | at most 2.0 | timed out (30 min) | - | - | signoff sim, three sequences side by side | not measured (see pending) |
| function, burst failures | 0 | see pending | not run | not run | - | - |
| code_error_fine_tt / code_error_fine, LSB | 1.0 / 1.5 | 14.65 (fit gain 0.394: bench fails) | not run | not run | signoff sim, 8-device unit, 0.25 ns step, after the trig fix | unmet: 17.61 to 64.0 LSB all read 62 |
| code_error_coarse_tt / code_error_coarse, LSB | 1.0 / 1.5 | 10.21 (fit gain 0.525: bench fails) | not run | not run | signoff sim, 8-device unit, 0.25 ns step, after the trig fix | unmet: 5.43 and 41.77 LSB both read 58 |
| logic_reset, unknown outputs after reset (Icarus) | 0 | 0 | - | - | CI run | met |
| enob, model_agreement, logic_bench, logic flow rows | - | - | - | - | - | not built yet |

Block figures that no row reads (same CI run, dead_zone bench): at every corner exactly one of z
and e at all 68 sweep points, no kout runt, no bit error; residue width error 22 to 30 ps; stage 8
weight error -9.5 to +8.3 ps; stage delay 0.73 to 1.38 ns.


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
