# Weight-8 stage layout: notes (first cut)

The stage `spice/guetra_stage8.spice` drawn in Magic by `layout/guetra_stage8.tcl` (with
`layout/guetra_lib.tcl` and `layout/guetra_unit.tcl`); `make layout` writes
`build/layout/guetra_stage8.gds`. Sign-off: `signoff/guetra_stage8.toml` (kind analog, the locked
`guetra_stage8.limits.toml`). Picture: `docs/layout-stage8.png` (`$PYTHON_EXE layout/plot_layout.py`).
The main configuration `signoff/guetra.toml` is unchanged: it still simulates the schematic stage with
its estimated wire loads (no `layout` key), since the drawn stage does not meet its row yet.

## Floorplan

```
 y
 ^   line row (7.06 um rail to rail)                 logic block (14.7 um rail to rail)
 |  +----+------+------+-- ... --+------+------+    +-------------------------------------------+
 |  |drv | u1   | u2   |         | u8   | load |gap |PMOS row                                   |
 |  |    |      |      |         |      |      |3.2 |channel: 21 m1 tracks, m2 columns          |
 |  |    |      |      |         |      |      |um  |NMOS row + kit cells (with tap cells)      |
 |  +----+------+------+-- ... --+------+------+    +-------------------------------------------+
 |  <----------------- 96 um ----------------->     <-- residue gen -->< glue ><--- triggers --->
 |                                                  <------------------ 211 um ----------------->
```

- One row on one VSS rail: the line (dummy driver, u1..u8, dummy load unit), then the logic block.
  The units are one cell (`guetra_unit`, 10.40 x 7.06 um) placed ten times, abutted, one orientation;
  the dummy driver is its own small cell (`guetra_drv`, 2.40 um wide, two inverters PMOS 1.5/0.15,
  NMOS 0.42/0.15) so that it can later become a unit instance. A unit's output leaves on m1 through its
  right edge and is the next unit's input.
- The unit keeps its starved node `a` tiny: its NMOS and PMOS rows stand 0.61 um apart (the least that
  the poly contacts between them allow); the cascode's drain contact and the restore PMOS's drain contact
  face each other across that gap, joined by one li strap, with a short li branch to the poly contact of
  the NOR's `a` gates (XNA and XPA on one vertical poly line). No metal runs on `a`.
- Starvers: three separate 0.45/1.8 devices on one diffusion (as the schematic has them, for the
  mirror's matching); their gates meet on a poly bar with one contact. MS (lvt) stands 0.6 um from its
  neighbours' gates (the lvt implant's spacing). The schematic's 4/0.15 clear PMOS is one 4 um finger.
- Bias lines along the row on m3, drawn in the top cell: vbn under the VSS rail, vbp under the NMOS row,
  clr over the VDD rail. No swinging wire runs beside vbn (see the failures below).
- Logic block: the residue generator, the stage's kit glue (or2_4, or2_1, two nor4_1, inv_1, and3_1),
  then the triggers, in the SPICE files' order. Every MOSFET is its own diffusion island (gate
  vertical, contacts at both ends, the rail-side terminal strapped on li to its rail), and every other
  terminal rises (NMOS row) or falls (PMOS row) on its own m2 column to its net's m1 track in the channel
  between the rows. An NMOS shares its x with a PMOS among the next six devices when they have the same
  gate and no clashing column. Each net's track runs from its first column to its last; runs that do
  not meet share a track, first fit in the order of their left ends, and no two long runs (over 20 um)
  lie side by side. Kit cells come from the kit's own `.mag` (`sky130_fd_sc_hd`), each with a
  `tapvpwrvgnd_1`; their pins are taken up on m2 from hand-picked points inside the pins' li shapes.
- The line's taps (its input s, its output dd, the clear clri) reach the logic block's first tracks in
  the 3.2 um gap: dd on m2 from inside the load unit, clri on m3 from the row's clear line, s on m4
  over the VDD rail from the dummy driver's input.
- Device sizes are read from the SPICE files (`spice_devices` in `guetra_lib.tcl`); only the unit and
  the driver are drawn from hand-written coordinates.

## Figures

All from the extracted layout unless said; "schematic" rows are the same bench on the schematic.

| figure | value | run |
|---|---|---|
| DRC (KLayout deck and Magic full rules) | no violation | `signoff run -j 3 signoff/guetra_stage8.toml` (extracted layout) |
| LVS | 361 devices and 14 ports match | same run |
| area (bounding box) | 5011 um2 (310.5 x 16.1 um) | same run, `guetra_stage8.area_um2` |
| wiring capacitance, whole stage | 775 fF | same run, `guetra_stage8.wiring_fF` |
| a unit's starved node `a`, wiring | 0.51 fF (its own, gates and junctions: about 1.8 fF) | `signoff extract signoff/guetra_stage8.toml guetra_stage8`, the Cw on `xline_xc_x1_x1_x2_x1_a` (extracted layout) |
| logic-block nets, wiring | 7 to 13 fF for local nets, 20 to 45 fF for the long ones (clri 44, a 30, b 28, e 29, z 27, s 31, dd 23) | same extraction |
| 8-unit line, c0 to dd (line8_ns) at tt | 10.25 ns (1.28 ns a unit) | `signoff run` above, dead_zone at tt (extracted layout) |
| same, schematic | 7.32 ns (0.915 ns a unit) | `signoff sim signoff/guetra_stage8.toml dead_zone --corner tt --schematic --out build/sim/dz_tt_sch` (schematic) |
| dead_zone dz_ns at tt, ss_cold, ff_hot | withheld at every corner: the stage fails the bench's own checks | `signoff run` above (extracted layout) |
| dead-zone edges found (dz_lo_ns / dz_hi_ns) | tt -0.19 / +0.28; ss_cold -0.41 / +0.30; ff_hot -0.20 / +0.16 | same run (extracted layout); not a passed figure |
| grant after the second event (stage_delay_ns) | tt 1.75 ns, ss_cold 2.02 ns, ff_hot 1.77 ns | same run (extracted layout) |
| bit errors (points with no grant at the bench's look, 1.9 ns after the second event) | tt 52, ss_cold 52, ff_hot 41 | same run, run.log "bit error" lines (extracted layout) |
| idle_fail | tt 56, ss_cold 52, ff_hot 0 | same run (extracted layout) |
| weight_err_ps | tt +109, ss_cold +553, ff_hot +58 | same run (extracted layout) |
| dead_zone on the schematic at tt | dz_ns 0.1875, stage_delay_ns 0.93, weight_err_ps -1.9, idle_fail 0 | `--schematic` run above (schematic) |
| planted fault `stage8_dd_clri_short` | caught by lvs | `signoff run` above |

Scratch deck (not committed; the extracted stage of the run above with `guetra_bias` and one
`guetra_resgen`, tt, one conversion with a and b together, then a clear): z is granted 1.93 ns after
a and b, and idle returns 2.47 ns after the clear (the bench allows 1.9 ns and 2 ns). With every
logic-net wiring capacitor halved in that netlist the grant came in half the time and the clear took
1.74 ns; with none, 1.04 ns (that scratch netlist was the layout one commit before the final one,
 before NMOS/PMOS pairs were looked for among the next six devices): the logic's wiring, not its devices, is what makes the drawn stage slow.

## Failures, causes, fixes

1. **Starved node, first drawing.** The unit's NMOS and PMOS rows stood 1.8 um apart with the vbn and
   clr m3 lines and their contacts in the gap: 0.82 fF of wiring on `a`, 0.12 fF of it to clr (the
   first dead_zone run at tt read line8_ns 16.2 ns, with the first logic block and the vbn kick of 2.
   below adding to it). Fix: rows 0.61 um apart, every bias contact moved out of `a`'s way, the
   bias lines off the gap: 0.51 fF. Still about 28% more than `a`'s own capacitance, which is what is
   left of the line's 1.40x (with the wiring on `a` removed from the netlist the ramp matched the
   schematic's to 0.3%, scratch deck above).
2. **vbn kicked by the stage's own wires.** With s running 90 um beside the vbn line (8 fF) vbn rose
   70 mV while the line ran and the line read 7.72 ns, within 6% of the schematic's 7.32 ns for a false
   reason (the kick, not the drawing);
   with the clear line's drops crossing vbn (3.7 fF) it fell 14 mV after the clear. Fix: vbn under the
   VSS rail, s on m4 over the VDD rail, clr over the VDD rail; vbn's wiring is now to the rails and
   vbp.
3. **Logic block wiring** (open). The first block (one row, one track a net) was 268 x 48 um with 45 to
   80 fF on the long nets and a 2.5 ns stage delay; shared tracks, NMOS/PMOS pairs at one x and the
   triggers after the residue generator brought it to 211 x 14.7 um and 7 to 45 fF a net, which is still
   several times the bench's 2 fF estimate. The channel style costs about 0.14 fF a um of track,
   0.09 fF a um of column and 0.7 fF a column (a least-squares fit over the block's nets; in a six-device
   test block two neighbouring columns, 0.42 um apart, coupled 0.77 fF), so
   even local nets carry 7 to 13 fF. Fix (not done): draw the residue generator and the triggers gate
   by gate, NMOS and PMOS of a gate on one poly line with their drains joined on li, so that most
   nets never enter a channel; the halved-wiring scratch run above says how far that has to go.
4. **Bench fixture and the row.** With the bias and the next stage's residue generator as library cells
   without a layout, signoff held the row to the schematic. They are now included files of the
   configuration's `[spice]`, so the row is judged on the extracted stage.

## Runs

- `make layout` (Magic 8.3.629, batch): `build/layout/guetra_stage8.gds`, log `build/layout/magic.log`.
- `signoff run -j 3 -v signoff/guetra_stage8.toml`: SIGNOFF FAIL before the pending row, SIGNOFF OPEN
  with `guetra_stage8:spec:dead_zone` in `signoff/pending`; drc, lvs, pex, lock, faults pass.
- `signoff sim signoff/guetra_stage8.toml dead_zone --corner tt --schematic --out build/sim/dz_tt_sch`.
- Not run: the main configuration with the drawn stage (its `layout` key is not set), lsb_ratio on the
  drawn line, mismatch samples, any whole-converter bench.
