# GUETRA runs kept outside CI

Runs that no locked row reads, made by make targets outside CI; each is recorded here with its
figures, failures too, and the command that made it. All are schematic runs (nothing is drawn yet).

## Crossings (`make crossings`)

`signoff sim benches/crossings/guetra_crossings.toml unit lsb_ratio dead_zone bias handshake
--corner x_ss_cold,x_ff_hot_lowv,x_ss_rc_low,x_ff_rc_high -j 3 --out build/crossings/run`, run once
on the final unit and bias (11-device unit). The corners: x_ss_cold = ss, 1.62 V, -40 C; x_ff_hot_lowv
= ff, 1.62 V, 125 C, res and cap low; x_ss_rc_low = ss, 1.62 V, -40 C, res and cap low; x_ff_rc_high
= ff, 1.98 V, 125 C, res and cap high. These benches have no kit resistor or capacitor (MOS
capacitors only), so the res and cap settings change nothing: x_ss_rc_low read exactly as x_ss_cold.

| bench | figure | x_ss_cold | x_ff_hot_lowv | x_ss_rc_low | x_ff_rc_high | against |
|---|---|---|---|---|---|---|
| lsb_ratio | ratio | 4.049 | 4.173 | 4.049 | 4.046 | 3.80 to 4.20: met, thin at ff 1.62 V 125 C |
| lsb_ratio | fine LSB, ns | 1.046 | 0.748 | 1.046 | 1.021 | LSB within +/-15% of tt (0.998): unmet at ff 1.62 V 125 C (-25%) |
| dead_zone | dz_ns | 0.275 | 0.200 | 0.275 | 0.150 | 0.7 (0.6 budget): met |
| dead_zone | trig_margin_ps | 73.4 | 89.1 | 73.4 | 73.4 | >= 30: met |
| dead_zone | weight_err_ps | +38.8 | +7.4 | +38.8 | -23.4 | +/-15 budget: unmet at the ss and ff 1.98 V points |
| unit | unit_fine_ns / ratio (unit bench's own light bias load) | 0.965 / 4.18 | 0.642 / 4.47 | 0.965 / 4.18 | 0.891 / 4.43 | no row reads it |
| unit | window_fine_v / starver uA fine, coarse | 1.74 / 2.95, 0.71 | 1.19 / 2.98, 0.74 | 1.74 / 2.95, 0.71 | 1.48 / 2.98, 0.74 | window >= 0.5 V: met |
| bias | settling after power-up, us | 2.23 | 2.32 | 2.23 | 2.34 | 2 us: unmet (the capture logic's hold is 1.5 x 2.23 us) |
| bias | IREF pin V / static uA | 0.81 / 3.03 | 0.68 / 3.03 | 0.81 / 3.03 | 0.68 / 3.10 | <= 1.0 V, <= 6 uA: met |
| handshake | - | failed | failed | failed | failed | no figure: the deck's pulses were still timed for a 3 us hold while the hold had become 3.36 us, so the measure of the CLR falls found nothing; the deck is mended (its tt run then met every check) but the crossings were not rerun |

Mended from these: nothing yet. Open: the fine LSB at ff 1.62 V 125 C and the stage-8 weight error
at the ss and high-supply ff points (signoff/pending, crossings-lsb).

## Power-up (`make powerup`)

`signoff sim benches/extra/guetra_powerup.toml powerup --corner tt,ss_cold -j 2 --out
build/powerup/run`: the whole core (4,158 devices with the harness) and the capture logic from VDD = 0
with uic, on the third cut (the 11-device unit with m and s idle at VSS; the hold 2.6 us), run once
beside the carry sweeps.

| corner | release after RST_N, ns | first TIN after release, ns | width, ns | LSB, ns | expected | first code | VALIDs | vbn / vbp drift, % | failures | ngspice, s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2,630 | 470 | 40.41 | 0.9964 | 40 | 40 | 1 | 0.0025 / 0.0002 | 0 | 727 |
| ss_cold | 2,630 | 470 | 40.42 | 1.1434 | 35 | 35 | 1 | 0.0020 / 0.0001 | 0 | 779 |

Met at both corners. On the earlier 8-device unit the first code read 37 against 31 at tt and 36 against
40 at ss_cold, the converter's own error then (the same width from a settled start read 35 against 29).
The deck's check of the hold and its run's length were set for the 3.36 us hold and now follow 2.6 us
(docs/design-notes.md, CI time and each stage's weight, note 10).

## Carry sweeps (`make carries`, W6)

`signoff sim benches/extra/guetra_carries.toml carries_fine64 carries_coarse64 carries_fine32
carries_fine96 --corner tt,ss_cold -j SIGNOFF_JOBS --out build/carries/run`: the whole converter (core
with the OVR stage, 3,943 devices, schematic) across 64 LSB in both ranges and across 32 and 96 LSB in
fine, 62 to 66 LSB (30 to 34, 94 to 98) of the corner's own LSB in steps of 0.2 LSB, each width a
separate conversion after one calibration (benches/carries.py on benches/code.py's machinery). Code
widths come from the transitions found (midway between neighbouring widths, so within the step).

**Full sweep: not run yet** (168 conversions, about 5 to 6 core-hours); it is to be run on the final
circuit (exact weights, the unit's node m fixed).

Short version, `make carries-short` (carries_fine64_short: fine, 63.0 to 65.0 LSB, tt), run with
GUETRA_JOBS=3 on the core with the OVR stage and main's unit and weights (LSB 1.00735 ns; sim_s 2,545.7
s in three processes, peak 2,920 MiB):

| width, LSB | 63.0 | 63.2 | 63.4 | 63.6 | 63.8 | 64.0 | 64.2 | 64.4 | 64.6 | 64.8 | 65.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 62 | 62 | 62 | 63 | 63 | 64 | 64 | 65 | 65 | 65 | 65 |

No OVR. Transitions 62 -> 63 at 63.5, 63 -> 64 at 63.9, 64 -> 65 at 64.3 LSB: codes 63 and 64 are each
0.4 LSB wide (widest and narrowest 0.4 LSB, +/- 0.2), against 1 LSB ideal; 63.4 LSB reads 62 and 64.4 reads
65, as in W6 (the weights long and stage 2's short, the line kick). failures = 0 by the sweep's own
judgement (no code missing, none going down). A first attempt with GUETRA_JOBS=2 was killed by the
kernel for memory while other runs filled the machine (docs/design-notes.md, third cut, note 13).
