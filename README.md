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

All figures are from the schematic (no block is drawn yet; nothing is from an extracted layout or
the model). "CI" is the `signoff run -j 7 signoff/guetra.toml` of `.ci/run` (`make test`) in a clean
clone with an empty HOME: SIGNOFF OPEN, 44 min 41 s on 8 cores, every failure in `signoff/pending`;
its planted circuit fault was caught. What is open, with its reason, is `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | run | status |
|---|---|---|---|---|---|---|
| lsb_ratio (8-unit line of guetra_stage8) | 3.80 to 4.20 | 3.979 | 4.049 | 4.046 | CI | met |
| dead_zone, ns (guetra_stage8) | at most 0.7 | 0.188 | 0.275 | 0.150 | CI | met |
| msb_match, sigma in LSB (30 fixed-seed samples) | at most 0.5 | 0.487 | - | - | CI | met (design target 0.35 not reached) |
| completion, ns after TIN falls (127 LSB of the corner's LSB) | at most 300 | 6.10 (code 125) | 8.24 (125) | 4.50 (126) | CI | met |
| power, uW (fine, 2 MS/s) | at most 60 | 37.2 | - | - | CI | met (bias 3.75, stages 29.95, front 0.71, done 0.63, glue 0.36, IREF 1.80; the split adds up) |
| function_tt, burst code error in LSB | at most 2.0 | timed out | - | - | CI | not measured (pending) |
| function, burst failures | 0 | timed out | timed out | timed out | CI | not measured (pending) |
| code_error_fine_tt, LSB | at most 1.0 | 1.364 (gain 0.983) | - | - | CI | unmet: 64.0 LSB reads 62 |
| code_error_fine, LSB | at most 1.5 | 1.364 | 1.354 (gain 0.982) | 0.680 (gain 0.996) | CI | met |
| code_error_coarse_tt, LSB | at most 1.0 | 0.029 (gain 0.989) | - | - | CI | met |
| code_error_coarse, LSB | at most 1.5 | 0.029 | 0.029 (gain 0.989) | 0.244 (gain 1.000) | CI | met |
| logic_reset, unknown outputs after reset (Icarus) | 0 | 0 | - | - | CI | met |
| enob, model_agreement, logic_bench, logic flow rows | - | - | - | - | - | not built yet |

Cost of a run (CI, tt): the core has 3,609 kit device instances (11 a unit); completion (the
calibration and one fine conversion in one process) took 498 s of ngspice on one thread and peaked at
2.68 GB (budget 2.5 GB: over); code_fine (calibration and eight conversions) 1,720 s; a fine
conversion alone about 3 to 4 minutes (budget 5).

Block figures that no row reads (`signoff sim` on the same netlists, not in CI: signoff runs no
bench that no row uses): unit 11 devices, window 1.56 V fine, starvers 3.0 uA fine
and 0.75 uA coarse; fine LSB in the 8-unit line 0.998 ns (tt), 1.046 (ss_cold), 1.021 (ff_hot);
line_kick -0.97% (target 0.3%); bias settling after power-up 2.18 us (tt), 2.23 us (ss_cold), static
3.1 uA, IREF pin 0.75 / 0.81 V; dead_zone trigger margin 64 to 73 ps; handshake on the last three
real stages at tt: five conversions, one VALID each, code within 1, ACK 0.22 ns after DONE, DONE
1.79 ns after e7, no state node left set at any CLR fall. The crossings are in docs/long-runs.md.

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
