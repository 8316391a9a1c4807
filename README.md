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
| guetra_bias | IREF rng vbn vbp | IREF (1 uA from outside) through a gain of 2 into four identical 0.45/1.8 reference fingers, 1 on fine (rng = 0), 4 on coarse: every unit starver, a copy of a finger, carries 2 uA fine and 0.5 uA coarse (4.00x by identical fingers, no trim); vbn is the fingers' gate, vbp the units' cascode gate, which follows the range. Static 5.4 to 5.6 uA; settles within 1.73 us after power-up at ss_cold |
| guetra_unit | in out clr vbn vbp | one LSB: a rising step on in reaches out one unit later. Device order a - switch - m - cascode - s - starvers, so m and s idle at VSS and every conversion starts from one state; a carries a kit MOS capacitor (about 4.8 fF in all) and falls at 6 uA fine, 1.5 uA coarse to the trip point of out = NOR(a, clr); clr high forces out low and restores a. 11 devices and the drawn unit's extracted wire loads |
| guetra_chainW, guetra_lineW (W = 1 to 64) | in out clr vbn vbp | chainW: W units in series; lineW: a dummy driver unit, chainW and a dummy load unit, so every unit sees a unit's edge and a unit's load |
| guetra_resgen | din dd clr s a b f dout pos neg vbn vbp | s set by din rising; a = din has fallen, through a copy of the line's driver and load (two unit cells), b = dd latched the same way, so the weight is W units; filter pulse f = s and not (a and b); residue dout high from the first of a, b to the second (|w - W|); pos (b first, AND event) and neg (a first, NOR event) to the triggers. Estimated wire loads at the drawn logic's budget (3 fF local, 12 fF on a, b, se) |
| guetra_trig | pos neg a b bin clr z e bout | pulse-filtered set-dominant SR triggers on pos and neg; a mutex between "a trigger fired" and "a and b both came" (through a replica of the trigger path) grants e or z, set until clear; the bit bin ? not neg : not pos held by the bit latch that the grant closes; bout = z or (e and bit). Wire loads 3 fF local, 12 fF on e and z |
| guetra_stageW | din bin clr kin dout bout kout z e idle vbn vbp | resgen, trig and lineW; internal clear clri = clr or kin; kout = kin or z; idle high when no node of the stage is set |
| guetra_front | TIN RANGE CLR d0 rng busy fidle | armed edge capture: arms only while CLR, TIN and busy are low; d0 is the TIN pulse, stretched to at least 0.5 ns; busy = a conversion started; rng = RANGE through a latch open while CLR is high |
| guetra_done | z1..z7 e7 idle1..idle7 fidle clr DONE | DONE rises on any z or the last stage's completion term, after a four-gate bundling delay, while clr is low; it falls only while clr is high and every idle input is high. In guetra_core the e7 port takes t7 and the idle7 port idle7 and idle8 |
| guetra_core | TIN RANGE IREF CLR B6..B0 OVR DONE BUSY | the converter: bias, front end, seven stages, the weight-1 OVR check (an eighth stage1 on d7), the completion detector and the kit glue; 4,132 kit device instances |
| guetra_capture (rtl/) | clk rst_n done b[6:0] ovr busy range_req and outputs clr rng code[6:0] ovr_q valid timeout | four-phase ACK, capture register, two-flop synchroniser into CLK, BUSY watchdog, the core's range register with its settle hold, and the reset hold (1.5x the bias's settling: 2.6 us); four-state flops with asynchronous reset |

Benches are in `benches/` (plain ngspice decks; `guetra_deck.py` writes the whole-converter decks, and
one short script a bench runs them: `completion.py`, `power.py`, `burst.py`, `code.py`, `carries.py`;
`guetra_jobs.py` plans how many ngspice processes run at once from the cores and the memory,
`ci_cost.py` sums CI's ngspice time), test inputs in `tests/cases/`, planted faults in `tests/faults/`,
design notes in `docs/design-notes.md`, the layout's notes in `docs/notes-layout.md`, the project's
review table in `docs/review.md`.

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
