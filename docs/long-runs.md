# GUETRA runs kept outside CI

Benches too long for CI run by make targets; each run is recorded here with its figures, failures
too, and the command that made it. Figures are from the schematic (no block is drawn yet).

## code_fine and code_coarse (`make codes`)

Defined in `signoff/long/guetra_codes.toml`: 8 fine and 4 coarse widths from `tests/cases/`, each a
separate whole-converter run with the capture logic acting, at tt, ss_cold and ff_hot; the figure
is the largest code error after a best-fit gain and offset. One conversion takes about 13 minutes
and 3.8 GB of ngspice, so the 36 runs take about 8 hours of one core.

| bench | corner | err_lsb | run |
|---|---|---|---|
| code_fine | tt | not run yet | - |
| code_fine | ss_cold | not run yet | - |
| code_fine | ff_hot | not run yet | - |
| code_coarse | tt, ss_cold, ff_hot | not run yet | - |

Single conversions made while building the converter (one-off decks written by the code bench,
run by hand, not a sign-off figure):
- tt, fine, 64 LSB of the lines' slope (71.6 ns), before the unit's LSB trim: code 67 through the
  capture logic, VALID 23 ns after DONE; stage 1 gave an AND event (its 64-unit line took 69.0 ns).
