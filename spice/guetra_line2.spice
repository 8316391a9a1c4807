* guetra_line2: weight-2 delay line (R10): a dummy driver unit, guetra_chain2, and a dummy load unit.
* Every unit sees the same input edge (a unit's output) and the same load (a unit's input).
* Delay in -> out = 2 units + the dummy driver (one guetra_unit, driven by the stage's sharp s edge and
* driving unit 1's input); the residue generator's a path holds the same unit on the same edge, into the
* same load as out, so the weight is 2 units by construction.
* The `out` port is the last unit's out, loaded by the dummy unit and whatever the stage hangs on it.
.subckt guetra_line2 in out clrb vbn vbp VDD VSS
* dummy driver: a unit cell. A unit's delay depends on its input edge (its out rises with its starved
* ramp, so the next unit's switch opens before its input crosses VDD/2): behind plain inverters unit 1 ran
* about 0.17 unit long, which the a path's inverter copy did not hold (docs/design-notes.md, whole
* converter second cut, note 7). Here unit 1 sees a unit's edge in both ranges and at every corner.
XDU in c0 clrb vbn vbp VDD VSS guetra_unit
XC c0 out clrb vbn vbp VDD VSS guetra_chain2
* dummy load: one unit cell on the last output, its own output left open. Its cascode's gate is on VSS,
* not vbp: it never fires, and its input (XMP's and the switch's gates) is the load the last unit drives. A
* firing load cost about 50 fJ a conversion (a restored, its out and the clear's current through its switch;
* stage energy at tt, docs/design-notes.md, seventh cut); the residue generator's copy XRL does the same. Its
* starvers stay on vbn, in the idle units' state (drain s at VSS), so vbn carries the same load as before;
* its node m takes charge from a through the switch (a stays near VDD) and keeps it between conversions.
XLD out nc_ld clrb vbn VSS VDD VSS guetra_unit
.ends guetra_line2
