# Weight-8 stage layout: notes

The stage `spice/guetra_stage8.spice` drawn in Magic by `layout/guetra_stage8.tcl` (the floorplan and the
stage's glue), `layout/guetra_resgen.tcl` (the residue generator's gate cells, cell `guetra_rgen`),
`layout/guetra_trig.tcl` (the triggers' gate cells, cell `guetra_trig`), `layout/guetra_unit.tcl` (the
unit cell) and `layout/guetra_lib.tcl` (shape helpers, the kit cells' pin points); `make layout` writes
`build/layout/guetra_stage8.gds`. No script reads a SPICE file: sizes are typed in, and LVS holds them to
spice/. Sign-off: `signoff/guetra_stage8.toml`. Pictures (extracted layout's drawing, KLayout,
`$PYTHON_EXE layout/plot_layout.py`): `docs/layout-stage8.png` (the whole stage) and
`docs/layout-stage8-logic.png` (x from -3 to 100 um: the line row's end, the logic block); both drawn from
the seventh cut's GDS.
The main configuration `signoff/guetra.toml` still simulates the schematic stage (no `layout` key).

## Floorplan (gate cells, fifth cut; x of the seventh cut's drawing)

```
x (um): -188.6 -132.2    -119.4                      -1.4 0        46.2  47.2        68.0     102.4
          |ay stub| XRL |1.0| load u8 u7 ... u1 drv |1.4| guetra_rgen |1.0| glue |jogs| guetra_trig |
 row 1 (VDD 3.53 .. VSS 7.06):                         (clrb) b-latch | XRU | C-element bbar nn neg |    | replica, tr, r2, mutex g2b, g2, z, gopen, dlygate
 row 0 (VSS 0 .. VDD 3.53):                            s-latch i0 a1 |     | xrl2 a-latch fb f abar pn pos dout | kit glue | (clrb), filters, tp, tn, r1, mutex g1b, g1, e, a21o, dlxtp
```
- The line row: ten unit cells alike (dummy driver, u1..u8, dummy load), abutted, one orientation,
  mirrored (a unit's input enters its right edge), so that the line's input s meets the residue
  generator's left edge (s: 14.4 fF with its run to the idle sense) and its output dd is taken in the
  load unit at the far end.
- The a path's copies: XRU (the driver's copy) stands inside guetra_rgen, 2 um from the a1 latch; XRL (the
  load's copy) stands 1.0 um beyond the line's load unit, so that ay runs on m4 beside dd over the row.
  The two pairs are matched by m4 stubs: ax has a stub over the row as long as s's run to the idle sense
  and its riser plus 46 um, and ay's run goes on 67 um past XRL's tap; the extraction then gives dd 31.60
  and ay 31.60 fF, s 14.44 and ax 14.41 fF (with no stubs: ay 26.42 against dd 30.75, ax 10.01 against
  s 14.44). Because XRL is out of the cell, the cell is named guetra_rgen, not guetra_resgen: LVS flattens
  both and matches the stage flat.
- The dummy loads (seventh cut): XLD and XRL have their cascode's gate on VSS (they never fire). The vbp
  line (m3 over the VSS rail) starts at unit u8; the two dummies' vbp stacks land on an m3 piece of their
  own, taken down to the VSS rail by a via stack in the 1 um gap between them. vbn runs on under them.
- The C-element's keepers (seventh cut): each keeper island is [cb] S (ck) R [rail], S a least-size gate
  on ab (its contact over the PMOS, where ab comes back on m1), R a 0.42/4 gate on the other rail: R_n's
  gate through a poly contact under its island and up on m2 to the VDD rail, R_p's over the top of its
  island and down a poly strip beside the islands' right end to a contact whose li joins R_n's VSS contact.
- The logic block: two rows level with the line row, VSS at 0, VDD at 3.53 (shared), VSS at 7.06, one
  nwell band 1.765 to 5.295. Each gate is a hand-written proc with coordinates (series stacks on shared
  diffusion, inner nets on li, inputs on poly contacts in the gap between a row's NMOS and PMOS).
  guetra_rgen: 46.2 um, 100 devices and XRU (45.3 um and 98 before the seventh cut's keepers); guetra_trig: 34.4 um, 143 devices with its kit cells (the
  mutex halves one over the other, the residue generator's C-element at its right edge, the triggers'
  inputs at the left edge). The stage's glue (the clear NOR, the kill OR, the idle sense: two nor4, an
  inverter, an and3) stands in row 0 between them, each kit pin taken up on m2 from a hand-picked point
  to its net's m3 lane (pos 1.70, a 2.96, neg 5.36, b 6.00, clrb 7.06, local nets 3.60 to 4.25 and -0.60)
  or m4 run (ay 8.26, dd 9.06, s 9.86, the ax stub 10.66, z 11.46, e -2.20). a, b, pos and neg cross the
  glue on their lanes and meet the triggers' pins through five m2 jogs.
- Bias and clear lines along the row on m3: vbn at -0.80, vbp at 0 (over the VSS rail; it was at 0.86,
  over the units' input wire; from u8 on, the dummies' piece being VSS), the clear clrb (active low) at
  7.06, over XRL, the line and XRU; the residue
  generator and the triggers take clrb as their latches' clear where their clear inverters stood (the rows
  keep their places, so their other wiring is as before).
- The unit (layout/guetra_unit.tcl): its input enters on m1 at y = 0.86 (where the stage's taps meet it),
  rises at the cell's left end and runs over the empty well above the starvers to a poly contact on XMP's
  gate; a's li runs over the starvers' vbn poly bar and a li finger of a stands beside MK's vbp contact, so
  that a's couplings to vbn and vbp equal out's (a falls as out rises: a fired unit leaves no charge on
  the bias lines). The clear PMOS XPR stands left of XMP on its diffusion, its gate contact at y = 4.20 under
  the clear line; out = NOT a (no clear devices on out). Extracted for unit 4: out to vbp 0.061 fF (0.264 on
  an earlier drawing), out to vbn 0.117, a to vbn 0.120, a to vbp 0.060, in to s 0.109 (0.249).
  docs/design-notes.md, fourth cut and power.

## Figures (extracted layout of this drawing, the seventh cut: the sixth with the dummy loads' cascode gates on VSS and the C-element's rail-gated keepers; a dev run of `signoff run -j 3 signoff/guetra_stage8.toml`: SIGNOFF PASS; not yet repeated by CI)

| figure | value |
|---|---|
| DRC (KLayout deck and Magic full rules), LVS, extraction | clean, matched, done; the planted fault (a stray via2 from dd to clrb) caught by LVS |
| area (bounding box) | 4120 um2 with the stubs (4108 on the sixth cut; 6562 um2 for the one-row drawing) |
| capacitors in the extraction, whole stage | 468.6 fF (467.7 on the sixth cut, 781 fF for the one-row drawing) |
| long nets (budget 12 fF) | clrb 44.6 (the line's clear line and the logic's latch clears), b 15.2, a 11.5, z 10.8, e 8.5, se 8.4 |
| matched pairs | dd 31.13 and ay 31.14; s 14.14 and ax 14.13 |
| local nets over 3 fF | neg 8.6 and pos 6.3 (across the glue), bitd 4.1, tp 3.9, the glue's n1 3.4; every other local net 3.0 fF or less (the C-element's ab 1.7, the keepers' inner nodes 0.02) |
| dead_zone dz_ns (limit 0.7) | 0.450 / 0.603 / 0.363 ns at tt / ss_cold / ff_hot: met at every corner (0.450 / 0.606 / 0.359 on the sixth cut); in the coarse range at ss_cold 0.631 ns (a scratch copy of the deck, docs/design-notes.md, seventh cut) |
| trig_margin | 183 / 214 / 167 ps (at least 30) |
| stage delay | 2.63 / 3.61 / 2.27 ns (budget 3 ns; 5.97 ns at ss_cold on the one-row drawing) |
| weight error, fine | +0.032 / +0.125 / +0.028 LSB (+0.029 / +0.121 / +0.026 on the sixth cut; +0.52 at ss_cold with a nor2_2 for the clear, docs/design-notes.md, power, item 6) |
| weight error, coarse | +0.006 / +0.022 / +0.011 LSB |
| 8-unit line (units8) | 7.881 / 9.194 / 7.731 ns (7.877 / 9.193 / 7.728 on the sixth cut); on the fourth cut lsb_ratio's line at tt read 1.069 ns a unit extracted against 1.032 on the schematic, all of it from dd (31.6 fF against the schematic's 3 fF; docs/design-notes.md, fourth cut, item 6) |
| every other dead_zone check | no bit error, hang, missing grant, idle failure or kout runt at any corner |

## Failures of this cut, causes, fixes

1. **A cell placed 0.965 um too high, its VDD split from the port's.** getcell puts a cell's FIXED_BBOX
   at the box, and the residue generator's box started under its origin; Magic also reads the property
   in 10 nm units, so boxes set at 200 an um came out twice the size in the GDS. Fix: every cell's box
   starts at its origin and is set at 100 an um (guetra_unit, guetra_rgen, guetra_trig).
2. **m3 and m4 spacing and m3 area at the via stacks.** Lanes 0.50 um apart with 0.33 um via pads, m4
   runs 0.6 um apart with 0.4 um pads, and via stacks with no m3 run under the least m3 area. Fix: m4
   runs 0.8 um apart, lanes at least 0.64 apart, an m3 pad of 0.25 um2 on every stack.
3. **dead_zone gave no value at ss_cold.** Its weight run used a 10 ns pulse, and the drawn stage's weight
   at ss_cold is 10.18 ns: no residue, no dout pulse to time the pass delay, and every later run's
   schedule rests on it. Fix (benches/dead_zone.sp): the weight run's pulse is 12 ns, so a residue of
   1.5 ns or more comes at every corner. On the schematic at tt the bench reads dz_ns 0.281 and weight
   error +0.005 LSB as before (dev run).
4. **The weight at ss_cold is still long** (+0.171 LSB fine, 213 ps): the a path and the line are matched
   in wiring, so the rest is in the devices' loads (the idle sense's nor4 on s, which ax lacks, as on the
   schematic) and the corner. Open, with weights-each-stage.

## Earlier cuts (the one-row logic block, replaced by the gate cells)

The stage `spice/guetra_stage8.spice` drawn in Magic by `layout/guetra_stage8.tcl` (with
`layout/guetra_lib.tcl` and `layout/guetra_unit.tcl`); `make layout` writes
`build/layout/guetra_stage8.gds`. Sign-off: `signoff/guetra_stage8.toml` (kind analog, the locked
`guetra_stage8.limits.toml`). Picture: `docs/layout-stage8.png` (`$PYTHON_EXE layout/plot_layout.py`).
The main configuration `signoff/guetra.toml` is unchanged: it still simulates the schematic stage with
its estimated wire loads (no `layout` key), since the drawn stage does not meet its row yet.

### Floorplan

```
 y
 ^                                                   global channel over the VDD rail: 19 m1 tracks
 |                                                   (the 15 runs over 20 um), 7.6 um
 |   line row (7.06 um rail to rail)                 logic block (8.7 um rail to rail)
 |  +----+------+------+-- ... --+------+------+    +-------------------------------------------+
 |  |drv | u1   | u2   |         | u8   | load |gap |PMOS row                                   |
 |  |    |      |      |         |      |      |3.2 |local channel: 6 m1 tracks, straps, m2     |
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
  the NOR's `a` gates (XNA and XPA on one vertical poly line). No metal runs on `a`. XNA is 0.46/0.15
  (main's LSB trim): its part of the NMOS island is 0.02 um taller at each side, up to 0.265 um past
  its gate (poly.7), the rest of the island 0.42 tall.
- Starvers: three separate 0.45/1.8 devices on one diffusion (as the schematic has them, for the
  mirror's matching); their gates meet on a poly bar with one contact. MS (lvt) stands 0.6 um from its
  neighbours' gates (the lvt implant's spacing). The schematic's 4/0.15 clear PMOS is one 4 um finger.
- Bias lines along the row on m3, drawn in the top cell: vbn under the VSS rail, vbp under the NMOS row,
  clr over the VDD rail. No swinging wire runs beside vbn (see the failures below).
- Logic block: the residue generator, the stage's kit glue (or2_4, or2_1, two nor4_1, inv_1, and3_1),
  then the triggers, in the SPICE files' order. Every MOSFET is its own diffusion island (gate
  vertical, contacts at both ends, the rail-side terminal strapped on li to its rail). An NMOS shares
  its x with a PMOS among the next six devices when they have the same gate and no clashing column;
  such a pair's gates meet on one poly strap across the local channel, and a source/drain net that
  both have meets on one li strap, each strap with one contact to its net's track (none when the pair
  is the net's only user). Every other terminal rises (NMOS row) or falls (PMOS row) on its own m2
  column to its net's m1 track. Each net's track runs from its first column to its last; a run over
  20 um (clri, s, a, b, e, z, pos, neg, se, clrn, tp, tn, r1, VDD, VSS; not dd, which meets the line
  row under the clear line) takes a track in the global channel over the VDD rail, its NMOS-row columns
  crossing the local channel and the PMOS row (at a pair's x the other device has the same net or its
  rail there, so no column meets another); the rest stay in the local channel between the rows. In
  each channel runs that do not meet share a track, first fit in the order of their left ends, and no
  two long runs lie side by side. Kit cells come from the kit's own `.mag` (`sky130_fd_sc_hd`), each
  with a `tapvpwrvgnd_1`; their pins are taken up on m2 from hand-picked points inside the pins' li
  shapes, snapped to the 5 nm grid.
- The line's taps (its input s, its output dd, the clear clri) reach the logic block's first tracks in
  the 3.2 um gap: dd on m2 from inside the load unit, clri on m3 from the row's clear line, s on m4
  over the VDD rail from the dummy driver's input.
- Device sizes are read from the SPICE files (`spice_devices` in `guetra_lib.tcl`); only the unit and
  the driver are drawn from hand-written coordinates.

### Figures

All from the extracted layout unless said; "schematic" rows are the same bench on the schematic. The
final run is `signoff run -j 3 signoff/guetra_stage8.toml` at commit f276523 (log kept locally as
build/signoff-stage8-L2.log, not committed), rerun at 263b6c1 (notes, pending and the fault's note
changed, the layout not) with the same figures and SIGNOFF OPEN. A net's wiring is the sum of every wiring capacitor on it
in that run's netlist (build/signoff/guetra_stage8/netlists/guetra_stage8.spice), to the rails and to
other nets.

| figure | value | run |
|---|---|---|
| DRC (KLayout deck and Magic full rules) | no violation | final run (extracted layout) |
| LVS | 361 devices and 14 ports match | final run |
| area (bounding box) | 5480 um2 (310.5 x 17.65 um) | final run, `guetra_stage8.area_um2` |
| wiring capacitance, whole stage | 686.6 fF (775.2 fF before this cut, at 7bdfd9e: main merged, XNA 0.46) | final run, `guetra_stage8.wiring_fF`; before: `signoff run --only drc,lvs,pex` at 7bdfd9e (extracted layout) |
| long nets, wiring, before -> after | clri 43.3 -> 39.7, a 29.5 -> 28.7, b 28.0 -> 26.2, s 30.4 -> 25.8, e 29.1 -> 23.0, z 27.2 -> 26.5, xtr_clrn 25.7 -> 24.1, xrg_se 24.3 -> 21.5, dd 22.5 -> 20.9, xtr_tp 20.3 -> 19.9, xtr_tn 18.2 -> 17.3, pos 12.5 -> 12.8, neg 12.1 -> 12.8 fF | same two extractions (extracted layout) |
| local nets, wiring, before -> after | xrg_qbs 11.6 -> 6.1, xrg_qba1 11.6 -> 6.5, xtr_g1b 12.0 -> 5.8, xtr_g2b 10.5 -> 5.2, xrg_pn 10.4 -> 5.0, xrg_nn 10.3 -> 5.3, xrg_cb 10.3 -> 6.3, xrg_dn 8.5 -> 5.5 fF; every own local net of the residue generator and the triggers now 0.5 to 7.1 fF (7 to 13 fF before) | same two extractions (extracted layout) |
| a unit's starved node `a`, wiring | 0.51 fF (its own, gates and junctions: about 1.8 fF); 0.135 fF of it to the unit's output (the out m1 strap over a's li branch) | final run's netlist, `xline_xc_x1_x1_x2_x1_a` (extracted layout) |
| 8-unit line, c0 to dd (line8_ns) | tt 10.43 ns, ss_cold 11.82, ff_hot 10.10 | final run, dead_zone (extracted layout) |
| same, schematic | 7.32 ns at tt (0.915 ns a unit), before main's XNA 0.46 | `signoff sim signoff/guetra_stage8.toml dead_zone --corner tt --schematic --out build/sim/dz_tt_sch` (schematic, earlier cut; not rerun) |
| dead_zone dz_ns at tt, ss_cold, ff_hot | withheld at every corner: the stage fails the bench's own checks | final run (extracted layout) |
| dead-zone edges found (dz_lo_ns / dz_hi_ns) | tt -0.17 / +0.23; ss_cold -0.36 / +0.25; ff_hot -0.14 / +0.17 | final run (extracted layout); not a passed figure |
| stage_delay_ns | tt 1.76, ss_cold 1.58, ff_hot 1.62 | final run (extracted layout) |
| bit errors (run.log "bit error" lines) | tt 45 (38 with neither z nor e at the bench's look, 1.9 ns after the second event, events 0.2 to 0.6 ns apart; 7 with e but the bit wrong), ss_cold 52, ff_hot 2 (e set, bout half-way: the bit latch's closing) | final run (extracted layout) |
| idle_fail | tt 68, ss_cold 52, ff_hot 0 | final run (extracted layout) |
| weight_err_ps | tt +100.6, ss_cold +505.7, ff_hot +29.3 | final run (extracted layout) |
| trig_margin_ps | tt +498, ss_cold -361, ff_hot +230 | final run (extracted layout) |
| same bench at tt, before this cut (7bdfd9e) | line8_ns 10.445, weight_err_ps +126.0, dz_lo/hi -0.21/+0.26, stage_delay_ns 1.753, idle_fail 56, 52 bit errors | `signoff sim signoff/guetra_stage8.toml dead_zone --corner tt --out build/sim/dz_merge_tt` (extracted layout) |
| dead_zone on the schematic at tt | dz_ns 0.1875, stage_delay_ns 0.93, weight_err_ps -1.9, idle_fail 0 | `--schematic` run above (schematic, earlier cut) |
| planted fault `stage8_dd_clri_short` | caught by lvs | final run |

Scratch deck (build/t2/t_clr.sp, not committed: the final run's extracted netlist with `guetra_bias`
and one `guetra_resgen`, tt, din 10.4 ns wide so that a and b come together, then a clear at 14.5 ns;
the same deck on the stage's schematic netlist from `build/sim/dz_tt_sch`, of the earlier cut with XNA
0.42, where e fired instead of z). Times after the clear's
midpoint at which each node crosses 0.9 V, extracted / schematic: clri 0.27 / 0.20 ns, the residue
generator's clrn 0.38 / 0.25, the triggers' clrn 0.50 / 0.28, se 0.89 / 0.47, s 0.96 / 0.45, a 1.40 /
0.69, b 1.39 / 0.67, dd 0.55 / 0.31, idle back high 1.99 / 0.96 ns (the bench holds the clear 2 ns).
Every gate of the clear path (clrn -> qbs -> se -> the a and b latches -> a, b -> nor4 -> and3 -> idle)
is about twice as slow as on the schematic: on the local nets the wiring (now 5 to 7 fF) is still
about as large as the gates it drives, and on se, a and b (21 to 29 fF) several times larger. In the
same extracted run z was granted 1.35 ns after b (a and b 0.07 ns apart). The earlier cut's scratch
run (same kind of deck, its own netlist): z 1.93 ns after a and b, idle 2.47 ns after the clear; with
every logic wiring capacitor halved the clear took 1.74 ns.

### Failures, causes, fixes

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
   triggers after the residue generator brought it to 211 x 14.7 um and 7 to 45 fF a net, several
   times the bench's 2 fF estimate. The channel style costs about 0.14 fF a um of track, 0.09 fF a um
   of column and 0.7 fF a column (a least-squares fit over the block's nets), and in the straps trial's
   netlist (778 fF) about 60% of a logic net's wiring was to other signal nets (columns 0.42 um apart, tracks
   0.40 um apart). Second cut (this one): pairs joined by poly and li straps across the channel, and the
   15 runs over 20 um moved to a channel of their own over the VDD rail, so that the channel between
   the rows holds 6 tracks instead of 21: the local nets halved (7 to 13 fF -> 0.5 to 7 fF), the long
   nets moved 2 to 20% (their columns and spans are unchanged), the stage 775 -> 687 fF. The bench did
   not move with it: at tt 52 -> 45 bit errors, idle_fail 56 -> 68 (scratch: idle 1.99 ns after the
   clear, where the bench allows 2 ns). Fix (not done): cells drawn gate by gate (a latch's ten devices
   on two shared diffusions, its inner nets on li, a few um long) with only the long nets in a channel,
   and the long nets themselves shorter than the 80 to 100 um they span now; the scratch deck above
   says each clear-path gate still runs about 2x slower than on the schematic.
4. **Bench fixture and the row.** With the bias and the next stage's residue generator as library cells
   without a layout, signoff held the row to the schematic. They are now included files of the
   configuration's `[spice]`, so the row is judged on the extracted stage.

5. **What did not help (second cut, each tried on the extracted layout and reverted).**
   - Each row with its own cursor (no row half empty): the block 211 -> 183 um, but an NMOS-row column
     and a PMOS-row column at one x clash unless their tracks are two apart, and 185 devices had to
     move for it; 775 -> 750 fF, and DRC failed (m1/m2 spacing where the clash test missed the via
     pads). Scripted as a loop of place, track, test; not kept.
   - Straps alone (pairs' gates on poly, shared drains on li, one channel): 775 -> 778 fF, the sum over
     the signal nets 7% down; dead_zone at tt: 55 bit errors, idle_fail 68
     (`signoff sim ... --out build/sim/dz_strap_tt`).
   - Long runs on m3 (over the m2 columns): 778 -> 801 fF (m3's 0.3 um width over the dense columns).
   - Track pitch 0.60 um instead of 0.40: 778 -> 834 fF (a taller channel, longer columns).
   - Long-run threshold of the global channel 10 or 40 um instead of 20: 684 and 686 fF, no change.
   - Groups of devices (a gate or latch each) placed in an order searched by a scratch annealing over
     the sum of net spans: a 28.7 -> 21.2, b 26.2 -> 21.7, se 21.5 -> 18.6, z 26.5 -> 17.1, e 23.0 ->
     16.9 fF, but 27 runs then needed the global channel (area 6166 um2) and the stage rose to 712 fF;
     dead_zone at tt: 46 bit errors, idle_fail 68 (`--out build/sim/dz_ord_tt`), idle 2.05 ns after the
     clear in the scratch deck. Not kept.
   - Found on the way: a kit pin point off the 5 nm grid (nor4_1 C at 1.1575 um) gave a 0.135 um wide
     m2 column once the cell stood at another x; pin columns are now snapped to the grid.
6. **The starved node `a`** (open): 0.51 fF of wiring, 0.135 fF of it to the unit's own output (its m1
   strap from the NMOS out contact to XPA's drain crosses a's li branch and reaches 5 nm over the edge of a's poly line).
   Rerouting out around the PMOS island was not tried in this cut.

### Runs

- `make layout` (Magic 8.3.629, batch): `build/layout/guetra_stage8.gds`, log `build/layout/magic.log`
  (it prints the channels: 90 local runs on 6 tracks, 15 global runs on 19 tracks).
- Final: `signoff run -j 3 signoff/guetra_stage8.toml` at f276523: SIGNOFF OPEN with
  `guetra_stage8:spec:dead_zone` in `signoff/pending`; drc, lvs, pex, lock, faults pass.
- `signoff sim signoff/guetra_stage8.toml dead_zone --corner tt --out build/sim/dz_merge_tt` (7bdfd9e),
  `dz_strap_tt` (the straps trial), `dz_glob_tt` (c31d230, the same figures at tt as the final run),
  `dz_ord_tt` (the ordering trial), all extracted layout.
- First cut: `signoff sim signoff/guetra_stage8.toml dead_zone --corner tt --schematic --out build/sim/dz_tt_sch`.
- Not run: the schematic bench after main's XNA change, the main configuration with the drawn stage
  (its `layout` key is not set), lsb_ratio on the drawn line, mismatch samples, any whole-converter bench.

### Third cut: unit-cell driver and a-path units

The schematic changed under the drawing: the line's dummy driver is a `guetra_unit` (spice/guetra_line8.spice),
and the residue generator's a path copies the line's driver and load with two `guetra_unit` cells (XRU, XRL)
and an inv_1 copy of the idle sense (xrl2), on new ports vbn, vbp. The drawing now follows it.

- **Line row**: ten drawn unit cells alike, abutted, one orientation: the driver unit (xdrv), u1..u8, the load
  unit (xld), 118 um. The old two-inverter cell (`guetra_drv`, `draw_driver`) is gone. s taps the driver
  unit's input wire 1.0 um into the cell (`UNIT_TAPX`, where dd taps the load unit's), m1 -> m3, and rises to
  its m4 run over the VDD rail as before; the row's vbp, vbn and clr lines start 1.5 um into the driver
  unit, clear of that riser.
- **Logic block**: XRU and XRL are the drawn unit cell, placed by `place_devices` where the residue
  generator's SPICE lists them (between the ax inverter and the a latch: x = 24.6 and 36.4 um from the
  block's left end), abutted (XRU's out is XRL's in, as in the line), on the block's VSS rail
  (`unit_in_block`, guetra_unit.tcl). Each input is tapped at 1.0 um on m2 up to its local track (ax, ay),
  each clr pad rises on its own m2 column to clri's track over the VDD rail, the cells' VDD rail is
  strapped on m1 to the block's (the block's rows are taller), and the block's tap strip stops short of
  them. XRL's output is left open, as the load unit's is. xrl2 is a kit cell after XRL, as any kit cell.
- **Bias to the block's units**: vbn's m3 line runs on from the row under the VSS rail to XRL's end;
  vbp leaves the row's line in the gap on m2, crosses under vbn, runs on m3 0.7 um below it and rises on
  m2 to XRU's vbp pad; an m3 vbp line lies over both units at y = 0.86, as over the line's units.
- The logic's MOSFETs are still placed from the SPICE files as before; spice/ and the Makefile unchanged.

Figures, from the extracted layout: `signoff run signoff/guetra_stage8.toml --only drc,lvs,pex` at 64db4a9
(log build/logs/final_drc_lvs_pex.log, not committed). "Before" is the same command on a scratch export of
3491c04 (the third-cut unit, the old driver cell, the residue generator without unit cells; there LVS
refused the schematic's wire loads, pex ran). A net's wiring is the sum of its wiring capacitors in
build/signoff/guetra_stage8/netlists/guetra_stage8.spice, as above.

| figure | value | run |
|---|---|---|
| DRC (KLayout deck and Magic full rules) | no violation | 64db4a9 (extracted layout) |
| LVS | 384 devices and 14 ports match | 64db4a9 |
| area (bounding box) | 6562 um2 (351.5 x 18.67 um); before 5724 um2 | 64db4a9; 3491c04 |
| wiring, whole stage | 781.1 fF; before 704.9 fF | 64db4a9; 3491c04 (extracted layout) |
| long nets, wiring, before -> after | a 28.66 -> 28.88, b 26.23 -> 26.43, se 21.63 -> 23.60, clri 40.87 -> 48.19, e 23.00 -> 23.19, z 26.50 -> 26.71, s 27.00 -> 31.59, dd 21.71 -> 23.85 fF | 3491c04 -> 64db4a9 (extracted layout) |
| a path's copies of s and dd | ax 3.55, ay 9.01 fF (s 31.59, dd 23.85) | 64db4a9 (extracted layout) |
| unit's starved node a, wiring | u1..u8 0.821, driver unit 0.822, load unit 0.839, XRU 0.832, XRL 0.836 fF; XRU's a has 0.020 fF to dd, whose local track passes over the block's units | 64db4a9 (extracted layout) |
| bias lines, wiring | vbn 44.6 fF (29.9 before), vbp 27.0 (16.0), mostly to the rails and to each other (10.7); from swinging nets: vbn 0.48 clri, 0.34 dd; vbp 1.48 clri, 0.38 dd | 3491c04 -> 64db4a9 (extracted layout) |
| dead_zone at tt | dz_ns 0.422 (row met: at most 0.7), dz_lo/hi -0.223 / +0.198 ns, bit_errors 0, idle_fail 0, stage_delay_ns 3.44, trig_margin_ps +248, line8_ns 9.173, lsb_fine_ns 1.113, lsb_coarse_ns 4.333, weight_err_ps +289.8 fine (0.26 LSB), +374.3 coarse (0.086 LSB) | `signoff sim signoff/guetra_stage8.toml dead_zone --corner tt --out build/sim/dz_l3_tt` on the 91e21dd drawing (the same as 64db4a9 but for the two units' instance names; extracted layout); ss_cold and ff_hot not run |
| planted fault `stage8_dd_clri_short` | the patch's context was moved (bar and header unchanged); applied to a scratch copy, LVS fails: 190 nets in the layout, 192 in the schematic, dd and clri joined to VDD | `signoff run signoff/guetra_stage8.toml --only lvs` on the copy (log build/logs/fault_lvs.log) |

`docs/layout-stage8.png` is redrawn from the 64db4a9 layout (`$PYTHON_EXE layout/plot_layout.py`).

Failures met:

1. **`make layout`: "can't read p(w)".** `place_devices` took every device of the residue generator for a
   MOSFET and met its guetra_unit calls. Fix: a subcircuit call of guetra_unit is placed as the drawn cell
   (`unit_in_block`); any other subcircuit stops the script with its name.
2. **DRC nwell.2a (1.27 um between wells)**: XRL's well (from y = 2.20) and the next kit cell's (from 1.305)
   stood 0.71 um apart. Fix: one well across the gap. It then failed **nwell.1 (0.84 um width)** at the step
   between the two wells' edges (0.74 um corner to corner): the joining well now runs 1 um into the kit cell.
3. **Tried, not kept**: an m3 clr line over the block's units, as over the line's: +1.9 fF on clri; without
   it XRU's a moved 0.84 -> 0.832 fF (the line's units 0.821).

Open (not done in this cut):

- The a path's copy is drawn but not matched in wiring: the driver unit's input s carries 31.6 fF (its run
  from the residue generator to the line's far end), XRU's input ax 3.6 fF; dd 23.9 fF, ay 9.0 fF. The
  residue generator's header asks ax and ay to carry the same wiring as s and dd, and a unit's delay
  depends on its input edge. Either the driver unit beside the s latch or equal wire on ax and ay is
  later work. dead_zone at tt reads weight_err_ps +289.8 on fine (+374.3 coarse): the drawn weight is
  not W units; the unequal edges are a likely cause, not checked.
- The two units stand inside the spans of se, clri, s and dd, so each is about 23.6 um longer (se +2.0,
  clri +7.3 with the clear line over the driver unit and the two columns, s +4.6, dd +2.1 fF); a, b, e, z moved 0.2 fF.
- dd's local track passes over XRU (0.020 fF onto its a); a rule that sends runs crossing a unit to the
  channel over the VDD rail was not tried.
