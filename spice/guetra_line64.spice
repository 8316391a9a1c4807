* guetra_line64: weight-64 delay line (R10): a dummy driver unit, guetra_chain64, and a dummy load unit.
* Every unit sees the same input edge (a unit's output stage) and the same load (a unit's input).
* Delay in -> out = 64 units + the dummy driver (one guetra_unit, driven by the stage's sharp s edge and
* driving unit 1's input); the residue generator's a path holds the same unit on the same edge and load.
* The `out` port is the last unit's out, loaded by the dummy unit and whatever the stage hangs on it.
.subckt guetra_line64 in out clr vbn vbp VDD VSS
* dummy driver: a unit cell (was two plain inverters). A unit's delay depends on its input edge: a unit's
* out rises with its starved ramp, so the next unit's switch opens before its input crosses VDD/2, and a
* unit driven by a sharp edge runs longer. Behind plain inverters unit 1 ran 168 ps (fine) and 777 ps
* (coarse) long at tt, about 17% of a unit, which the a path did not copy: each stage's weight came out
* +0.26 LSB long in the converter (docs/notes-trace.md). A unit here gives unit 1 a unit's edge in both
* ranges and at every corner; its own sharp-edge delay is copied by the a path's unit on the same edge
XDU in c0 clr vbn vbp VDD VSS guetra_unit
XC c0 out clr vbn vbp VDD VSS guetra_chain64
* dummy load: one unit cell on the last output, its own output left open
XLD out nc_ld clr vbn vbp VDD VSS guetra_unit
.ends guetra_line64
