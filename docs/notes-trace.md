# Notes: the code error at stage 1's zero (code_error_fine_tt)

Runs are `signoff sim ... --corner tt` on the schematic, from this branch's root; scratch decks were
in build/trace (not kept).

## What was found
1. **Each stage's weight was +0.26 LSB long (fine and coarse).** Trace of the whole converter at tt
   (LSB 0.97944 ns; 64.0, 47.83 and 79.47 LSB, every stage's din/dout, s, a, b, dd saved): the weight
   seen by each stage, (b - din rise) - (a - din fall), was W + 0.21..0.27 LSB in stages 4 to 7 and
   64.25 in stage 1. At 64.0 LSB stage 1 read negative with a 0.24 LSB residue, and the lower stages'
   +0.25 LSB each ate the rest: stage 7 saw 0.79 LSB instead of 1.75 and the code was 62.
   Cause: a unit's delay depends on its input edge. A unit's out rises with its starved ramp, so the
   next unit's switch opens before its input crosses VDD/2; unit 1 of every line was driven by the
   dummy driver's plain inverters (a sharp edge) and ran 168 ps (fine) and 777 ps (coarse) long
   (units bench on stage 8: 1134 ps against 966 ps for units 2 to 7; the last unit, with dd's latch
   and idle sense, +93 ps). The a path's copy was trimmed against the chain c0 to dd, which holds both
   excesses, so the weight was 8 units + 0.27 unit (old circuit, loaded stage-8 bench: +267 ps fine,
   +968 ps coarse). The dead_zone bench's weight_err_ps (+3 ps) compared with that same chain and could
   not see it.
   Fix: the dummy driver of every line is a guetra_unit, so unit 1 sees a unit's edge; the a path's
   copy (r1, r2) is a guetra_unit on the same bias, driven by ax as the dummy is by s, into the same
   load as dd. Weight error against 8 unit slopes, loaded stage-8 bench, fine / coarse:
   tt -37 / -3 ps, ss_cold -33 / -48 ps, ff_hot +28 / +91 ps (was +267 / +968 at tt).
2. **Lines running side by side run faster (open).** vbn rises by about 1 mV for each line that is
   running (the running unit's starvers leave triode and give gate charge back to vbn), and returns
   when the line stops; a line that runs beside another is about 1 to 2.5% fast (stage 2's 32 units
   read 31.5 LSB in the 64.0 conversion). The design notes' line_kick item 24; with vbp held by an ideal
   source (scratch) the kick was still -0.74%, so it is vbn. Not fixed: it needs a unit whose starvers
   hold the same gate charge running and idle, or a vbn with far more capacitance or gm.

## Figures
- code_fine tt, GUETRA_JOBS=2, before (main 9cf29bb): codes 3 18 34 47 62 78 99 118, gain 0.98341,
  err_lsb 1.3639, 3609 devices, 2099.5 s, 2677 MB.
- code_fine tt, GUETRA_JOBS=2, after: codes 2 17 33 48 64 79 100 119, gain 1.00510, offset -0.4553,
  err_lsb 0.4199, 3707 devices, 1743.2 s (843.5 and 899.6 s), 2748 MB.
- dead_zone tt after: dz_ns 0.1906 (was 0.188), trigger margin 67 ps, no hang, runt, bit error.
- lsb_ratio tt after: 3.9741 (fine 0.97691 ns, coarse 3.8823 ns).
- line_match (msb_match) tt after: sigma 0.5434 LSB over 30 samples: **missed** (limit 0.5; it read
  0.487 before). The bench's paths now hold seven dummy units (one in path A, six in path B), about
  +2.7% in sigma expected (135 against 128 unit variances), and the new instances give a wholly new
  sample set; in the converter each stage's weight now carries the mismatch of its dummy unit
  against its a-path unit.
- Not run (time): dead_zone at ss_cold and ff_hot, code_coarse at tt, a trace after the fix.

## Design failures met
- dead_zone withheld dz_ns ("no grant" at delta -0.2 and -0.1 ns) after the fix: the bench cleared
  the stage 2 ns after max(w, W) from din rising, but the a path and the line now each hold a unit
  (about 1.2 ns more), so the clear came before the grant. Fix: the clear is placed 2 ns after the
  second event from run 0's measured a-path delay (a - din fall).
- A starved inverter as the a path's extra delay (scratch, one 1.35/1.8 starver): +9 / +31 ps at tt
  but -92 / -285 ps at ss_cold and -148 / -1240 ps at ff_hot (the step of charge sharing sets it). A
  cascoded starved node without the NOR (scratch, one 3.6 to 6.6 um starver): coarse moved 5 to 7
  times as much as fine, so no one size nulled both ranges. Neither was taken; both would have kept
  line_match as it was.
