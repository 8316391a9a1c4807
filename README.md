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
`benches/` (plain ngspice decks, and `converter.py` for the whole-converter runs), test inputs in
`tests/cases/`, design notes in `docs/design-notes.md`, the project's review table in
`docs/review.md`.

## Results

RESULTS_TABLE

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
