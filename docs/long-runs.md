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

The whole converter (core with the OVR stage, 4,132 devices, schematic with its estimated wire loads)
across 64 LSB in both ranges and across 32 and 96 LSB in fine, 63.0 to 65.0 LSB (31 to 33, 95 to 97) of
the corner's own LSB in steps of 0.2 LSB, at tt and ss_cold; each width a separate conversion from its
own operating point after one calibration (benches/carries.py). Code widths come from the transitions
found (midway between neighbouring widths, so within +/- 0.1 LSB).

Run: `make carries SIGNOFF_JOBS=6` on 8acb455 (the fourth cut's unit, with every wiring capacitor of its
drawing), 8 cores, nothing else running: 66 min 10 s of wall time; each bench one calibration, then up
to three processes given its LSB, each further one when the machine has room (six whole-converter
processes at once at most).

| sweep | corner | LSB, ns | codes from the first width up (0.2 LSB steps) | transitions, LSB | code widths, LSB | failures |
|---|---|---|---|---|---|---|
| fine, 63 to 65 | tt | 1.00537 | 63 63 63 63 64 64 64 64 65 65 65 | 63.7, 64.5 | 64: 0.8 | 0 |
| fine, 63 to 65 | ss_cold | 1.18541 | 63 63 63 63 64 64 64 64 65 65 65 | 63.7, 64.5 | 64: 0.8 | 0 |
| coarse, 63 to 65 | tt | 4.04658 | 63 63 63 63 63 64 64 64 64 64 65 | 63.9, 64.9 | 64: 1.0 | 0 |
| coarse, 63 to 65 | ss_cold | 4.65144 | 63 63 63 63 63 64 64 64 64 64 65 | 63.9, 64.9 | 64: 1.0 | 0 |
| fine, 31 to 33 | tt | 1.00537 | 31 31 31 31 32 32 32 32 33 33 33 | 31.7, 32.5 | 32: 0.8 | 0 |
| fine, 31 to 33 | ss_cold | 1.18541 | 31 31 31 31 32 32 32 32 32 33 33 | 31.7, 32.7 | 32: 1.0 | 0 |
| fine, 95 to 97 | tt | 1.00537 | 95 95 95 95 96 96 96 96 96 97 97 | 95.7, 96.7 | 96: 1.0 | 0 |
| fine, 95 to 97 | ss_cold | 1.18541 | 95 95 95 95 96 96 96 96 96 97 97 | 95.7, 96.7 | 96: 1.0 | 0 |

No missing code and none going down at tt or ss_cold, and no OVR: the codes between the carries are 0.8
to 1.0 LSB wide; the narrowest, codes 64 and 32 in fine (0.8 LSB: 64.6 reads 65, 32.6 reads 33), follow
the long weight of stage 2 (pending weights-each-stage). ngspice: fine about 2,430 to 2,530 s a sweep,
coarse 3,541 s (tt) and 3,706 s (ss_cold).

On the third cut's unit (c16f468, with lumped wire loads; the coarse sweep run again with the code
benches' machinery) the same sweeps read the same transitions but for fine 64 at ss_cold (63.7, 64.7),
fine 32 at ss_cold (31.1, 31.7, 32.7: code 31 0.6 LSB wide), fine 32 at tt (31.5, 32.5) and fine 96 at
ss_cold (95.7, 96.9); no missing code there either.
