# GUETRA design notes

Each design failure met on the way: what failed, its cause, its fix (or that it is still open).
Figures are from schematic runs (`signoff sim signoff/guetra.toml BENCH --corner C`, or the block
benches named), never from a layout or the model unless said.

## Unit delay cell and bias (guetra_unit, guetra_bias)

1. **Charge sharing from the starver node.** Ratio coarse/fine 1.87 in the first unit. When the
   node-side switch closed, the starver's drain node shared its charge onto the starved node and
   pushed it past the sensing gate's trip point. Fix: few, small drains, a MOS capacitor on the
   starved node, and trip points below VDD - Vt of the switch.
2. **PMOS-starved node with a node-side PMOS switch.** Ratio 3.4. The switch's source-gate voltage
   equals the starver-node voltage, so near the trip point it is in subthreshold and its
   current-dependent offset moves the delay. A rail-side switch instead puts the starver's drain on
   the node and kicks vbp by about 1 fC a unit, building up over a conversion. Fix: both starved
   nodes of a unit are NMOS-starved (on vbn), each with a node-side lvt switch. vbp stays a port
   and is made by the bias, but no unit uses it in this cut (the architecture planned one
   PMOS-starved node a unit).
3. **Rail-side switch with replica switches in the bias.** Unit 2.7 ns, ratio 3.0. Reverted.
4. **Restore-PMOS leakage at 125 C.** With L = 0.15 um the restore PMOS leakage fought the coarse
   current (about 1.4 uA): ratio 5.2 at ff_hot. Fix: L = 0.6 um (4.07 before retrimming).
5. **Delay that does not scale with the current.** About 10% of the delay at tt (the sensing gates
   and the switch's sharing tail) held the ratio near 3.6-3.7. Fix in this cut: coarse fingers of
   0.55 um against the fine finger's 0.42 um (4.93x the current). Still open: that share changes
   with the corner, so the ratio is 4.38 (line8) and 4.48 (unit) at ff_hot, over the 4.20 limit.
6. **Bias start-up deadlock.** The loop from vcas through the vbp branch's cascode back to vcas had
   a zero-current state at power-up; nothing started within 3 us. Fix: no cascode in the vbp branch.
7. **Bias settling over 1 us.** With 0.4 pF of decoupling, 1.2-1.8 us. Cut to 75 fF: still 1.77 us
   after power-up at tt (0.98 us back to fine, 1.10 us to coarse). Open.
8. **Line matching.** line_match sigma 1.14 LSB at tt over 30 samples (limit 0.5), about 10% sigma
   a unit; 2.13 LSB in the CI run of the final cut, whose bench releases the clear 20 ns after
   power-up rather than 0.9 us (its LSB spread 25% over the samples, which also suggests samples
   whose bias had not settled: to be checked). Cause: the starvers (1.05 um2 each) run near weak inversion at the bias's finger current,
   so their current follows threshold mismatch almost exponentially. Matching needs more gate area
   or more overdrive; the area on vbn is bounded by the settling time and the current by the 4 uA
   static budget. Open: starvers of several um2 in strong inversion with a faster bias.

## Front end, completion and capture logic (guetra_front, guetra_done, rtl/guetra_capture.sv)

1. **Outputs unknown after reset under d_cosim.** ngspice starts rst_n low with no edge, so the
   asynchronous reset of the flops clocked by DONE never acted and ACK was X. Fix: the sensitivity
   lists use `negedge rst_n`, and the four DONE-domain flops are two-state in simulation (they start
   at 0, as the reset leaves them); synthesis gives them the same asynchronous reset.
2. **"Timestep too small" in d_cosim.** Any d_cosim delay (10-300 ps) with a 5 ps step stopped the
   run at a clock edge. Fix: `delay=0` and a transient step of 20 ps or more; the logic's own gate
   delay (1-2 ns after synthesis) is then left out of the ACK delay that the handshake bench prints.
3. **"time reversal" in Icarus's shim.** ngspice rejected steps after Icarus had moved on by 4-8 ps,
   which voids a run. Fix: timescale 1ns/10ps.
4. **d0 width error of -27 ps (ff_hot) and -49 ps (ss_cold).** The gate driving d0 carried twice the
   load of the first, so their rise/fall asymmetries no longer cancelled. Fix: nand2_2 there; under
   11 ps at every corner.
5. **A 0.1 ns TIN gave no conversion at ss_cold.** The busy latch was heavily loaded and did not
   close within a short start pulse. Fix: it drives only its latch, the stretch and one buffer.
   Still open: a TIN under about 0.1 ns at the pin gives a 43 ps runt on d0 and no BUSY at tt, and
   nothing at ss_cold or ff_hot.
6. **Stretch too long.** Two dlygate4sd3 gave 0.96 ns at tt, so a short pulse could read code 1.
   Fix: dlygate4sd3 plus dlygate4sd2: 0.61 / 0.78 / 0.93 ns at ff_hot / tt / ss_cold.

## Residue generator, triggers and stage (guetra_resgen, guetra_trig, guetra_stageW)

1. **Residue 70 ps short** (dead zone 0.34 ns, residue error 71 ps at tt). Each phase was closed
   from the latch's internal node, one inverter early. Fix: close through dedicated complement
   inverters of a and b (2x size), and stronger pull-ups in the phase NANDs; plain inverters there
   overshot by +55 ps before sizing.
2. **Triggers more sensitive than the next stage.** At 13 sweep points at tt the stage granted e but
   the next stage never started (the converter would hang). A weak-PMOS filter removed almost
   nothing. Fix: a filter with a long-L (1.5 um) pull-down in both trigger paths and in the replica
   path; a trigger now needs a pulse 64-73 ps wider than the next stage accepts, with no hang.
3. **Weight offset of +28 ps.** dd carried the stage's idle inverter, which the a path lacked; the
   line's dummy driver had been resized; and dd's slow edge (230 ps against 39 ps on the a path)
   made the b latch 24 ps later. Fix: the same load on the a path, the driver copied again, and the
   a path's last inverter weakened to match. Offset now -10 to +12 ps over the corners.
4. **kout and idle not back within 1 ns of clear at ss_cold.** The z latch's reset PMOS (0.42 um)
   took 310 ps, and the line itself clears slowly (dd at 1.25 V 1 ns after clear). Fix: reset PMOS
   of 0.84 um on e and z and a larger clear inverter in trig; the dead_zone bench holds clear 2 ns.
5. **A killed stage reported bit 1.** The plain latched bit (bin ? not neg : not pos) reads 1 with
   no event, so stages held clear by a zero upstream would read 1 (w = 100 read 1100111). Fix:
   bout = z | (e & latched bit): 0 while idle or killed, 1 on a zero, the rule on an event. The
   same form makes a zero always report 1, the fix for the late-trigger case of the second review.
6. **Bench timing noise.** With the default tolerances and a 100 ps step, ngspice's edge times moved
   by up to 55 ps from run to run. Fix in the dead_zone bench: chgtol=1e-16, reltol=5e-4.

## Whole converter (guetra_core)

1. **Every bit stuck at 0.** The core's internal bit nets were named b6..b0 and its ports B6..B0;
   SPICE names are case-blind, so each output buffer had its input tied to its own output, a latch
   that held 0 against the stage. Seen in a one-conversion run at tt (64 LSB: stage 1 gave e1 and
   the bits never rose on the pins). Fix: internal nets bit6..bit0; every subcircuit was then
   checked by a script for an internal net that equals a port but for case (none left).
2. **LSB 7% long inside the converter.** The unit was trimmed to 1.00 ns in short lines, but in
   the converter the 64-unit line of stage 1 took 69.0 ns at tt (about 1.075 ns a unit), and the
   slope of a 64- and a 1-unit line sharing one bias read 1.119 ns: the lines' switching kicks the
   lightly decoupled vbn, more so the fewer units load it. Fix in this cut: the starved nodes'
   MOS capacitors from L = 0.42 to 0.35 um, so the converter's LSB comes near 1.00 ns at tt (the
   8-unit line of the lsb_ratio bench reads 0.953 ns fine, 3.70 ns coarse, ratio 3.89). The cause
   (vbn's decoupling against its settling time) is still open.
3. **Simulation cost.** One conversion of the transistor-level converter takes about 13 minutes and
   3.8 GB in ngspice (about 4,300 devices with the kit's per-instance models; 2,100 time points for
   a 64-LSB conversion). The d_cosim harness doubles the time points; a CLK through a kit buffer and
   a 0.5 ns step cap added more. Taken: CLK straight into the capture logic's bridge (it reaches no
   transistor), a 2 ns step cap with the edges left to ngspice's error control, runs that stop at
   VALID, and the code-error benches (36 conversions) outside CI (`make codes`). Eight conversions
   side by side ran the machine out of memory (the kernel killed ngspice): CI runs signoff with
   four jobs, and a bench runs its conversions one after another.
4. **Completion measured before TIN fell.** The completion bench's 127-LSB input, in LSB from the
   slope of a 64- and a 1-unit line on one bias, was over range at ss_cold and ff_hot: DONE came
   3.24 ns and 0.19 ns before TIN fell. The lines of the LSB deck load vbn with fewer units than the
   converter does, so they kick it more and read a longer LSB. Open: measure the LSB on a bias
   loaded as in the converter, or from the converter itself.

## Unit, bias and lines, second cut (one starved node, cascode, 11 devices)

Design failures met while rebuilding the unit to 10 devices and the bias to identical fingers. Figures are
schematic runs at the corner named: `signoff sim` where the bench is in `signoff/guetra.toml`, otherwise
plain ngspice runs of scratch decks in build/scratch (not committed) with the same kit header.

1. **Charge sharing swallowed the window.** Unit delay 0.135 ns (not starved) with the switch on the node
   side of the cascode (a - switch - m - cascode - s - starver). Idle, m and s sat at 0 V; m's and s's
   capacitance (an nf=3 cascode and an nf=3 starver, about as large as a's) took a below the trip point at
   the switch's step. Fix: cascode on the node side, switch below it (a - cascode - m - switch - s -
   starver). Idle, the cascode keeps a apart from m and s, and m precharges to about vbp - Vt.
2. **Starver in triode on fine.** With vbp 0.94 V the starver's drain sat at 0.12 V (fine): ratio 2.07.
   Fix: a longer vbp diode (vbp about 1.19 V fine at tt) and a three-finger cascode at the bias cascode's
   current a finger.
3. **Reference fingers in triode on coarse.** One bias cascode carried IREF (1 uA) in both ranges while the
   unit cascode's current fell 4x, so on coarse the fingers' drain fell to 0.09 V (triode) when vbp followed
   the range. Fix: one cascode per reference finger (each at the unit cascode finger's current), switches
   above the cascodes.
4. **Mirror 3.81x at ss_cold, 4.13x at ff_hot, 4.00x at tt (one nf=3 starver against single-finger
   reference devices).** The kit scales a device's corner threshold shift by (0.035*7/w + 0.965) of its
   total width w, so a 1.35 um nf=3 device and a 0.45 um finger shift differently off tt. Fix: the starver
   is three separate 0.45/1.8 devices, identical to the reference fingers: 3.99-4.00x at tt, ss_cold and
   ff_hot (probe at VDD/2). This is why the unit has 10 instances, not 8.
5. **Delay ratio against current ratio: the sense gate's trip point moves with the slope.** With the current
   ratio at 4.00, out = NOR(a, clr) crosses VDD/2 at a = 0.74 V on fine and 0.83 V on coarse at tt (0.44 and
   0.59 V at ss_cold): the gate's output needs a time to swing, over which a fine ramp moves further. On its
   own this makes coarse short (ratio below 4). A plain inverter with an lvt clr pull-up on a did not
   sharpen it at ss_cold and leaked into a at ff_hot (coarse not finished in 40 ns); reverted. A feedback
   NMOS (a pulled down by out) did not change the tt ratio (4.26 against 4.26, stiff bias).
6. **Sharing charge depends on the starver's drain level.** The charge that m and s take from a at the
   switch's step is C(m,s) x V(s); C(m,s) is about a's own capacitance. With vbp fixed the coarse drain sat
   higher (less cascode VGS) and the ratio fell to 3.40 (stiff bias, tt); with vbp following the range 4x
   it rose to 4.26; replica 2x: 3.86. Chosen: replica of 2 fixed fingers plus 1 switched in on coarse
   (2.67x): 3.99 at tt, 3.72 at ss_cold, 4.38 at ff_hot (stiff bias, 8-unit line). The corner spread comes
   from item 5 (the trip shift is largest at ss_cold). Open.
7. **Kicks on vbn: the starver's channel charge.** An idle starver is in triode (drain at 0 V); a running
   one is saturated, with a third less channel charge, which goes onto vbn. Per running unit that is about
   2/(3N) of the current with N units on vbn, whatever the sizes (the charge and the gm both follow the
   overdrive): 21 mV on a bias loaded by one 8-unit line (20% of the current), about 0.5% a running unit
   with the converter's 134 units. The cascode removes only the drain-swing part. More decoupling would cut
   it but the bias already takes 2.1-2.3 us to settle after power-up with the converter's load (no decap):
   the two targets pull against each other with IREF = 1 uA. Open.
8. **A bench's bias load sets its LSB.** The unit and lsb_ratio benches gave each bias one 8-unit line, so
   their kicks were 13x the converter's: ratio 4.63 (unit bench) against 4.26 with the biases held stiff.
   lsb_ratio now loads each bias with the rest of the converter's starver and cascode gates (V4).
9. **A fired unit's cascode kicked vbp for the whole conversion (line_kick +27%).** Idle, the cascode's
   source m floats up to about vbp - Vt and its channel is nearly empty; once the unit has fired, a, m and s
   sit at 0 V until the clear and the cascode (gate at vbp) is fully inverted: about 3.7 fC of channel
   charge a unit (nf=3, 1.35/0.5), taken from vbp. Each fired unit adds to it, so a running 64-unit line
   pulled vbp down and slowed a 32-unit line beside it by 27% (tt, no vbp decoupling). A kit MOS capacitor
   on vbp (about 3 pF) cut it to +1.4% (vbp -38 mV, vbn +2 mV). Still over the 0.3% target. A single
   0.42/0.15 cascode takes a tenth of the charge (vbp -10 mV, -1.0% with 1.9 pF) but changes the unit's
   sharing and delay (0.60 ns, ratio 4.56 on a stiff bias), so it was not taken in this cut. Open.
10. **Switch above the cascode (a - switch - m - cascode - s - starvers).** This keeps the idle and the fired
   cascode alike (m and s at 0 V in both), so no lasting vbp kick, but a's window collapsed (0.29 V fine,
   unit 0.20 ns): m follows a and s charges from 0 V through the inverted cascode, all from a's charge.
   Reverted.
11. **line_match read +-1 LSB in some samples from the time step alone.** With `tran 1n 260n` ngspice
   stepped 1-5 ns between the lines' edges and `meas ... when` interpolated across them: 30 samples gave
   sigma 0.49 LSB, with samples at -0.97 and +0.96 LSB and every unit of a 64-unit line reading 1.00 ns.
   Rerun of one such sample with the step held to 0.1 ns: unit delays 0.83-1.09 ns. Fix: the bench holds
   the step to 0.1 ns.
12. **Units slow down along a conversion (vbp droop, the fired cascodes of item 9).** In that rerun
   (line_match, one bias, about 140 units, 3 pF on vbp) vbp fell from 1.148 V to 1.040 V between 29 ns and
   90 ns as units fired, and the 64-unit line's units went from about 0.85 ns at its start to about 1.0 ns at
   its end. The unit's delay depends on vbp through the starver's drain level and m's precharge (the
   sharing charge of item 6). This moves every weight with what has fired before it. Open, and the first
   thing to fix: the cascode must sit in the same state idle and fired (or take its gate charge from a
   stiff node), or the unit must lose its dependence on vbp.
13. **A cascode of 0.42/0.15 with a MOS capacitor on a and a 3-device NOR (9 + 1 devices).** It takes a
   tenth of the fired charge, but read 4.16 (tt), 3.99 (ss_cold), 4.90 (ff_hot) on a stiff bias, fine 1.28 ns.
   Not taken; the ff_hot coarse delay (6.3 ns) is not understood yet.
14. **Ratio spread over the corners set by the restore PMOS.** With the restore PMOS at L=0.35 the ratio on a
   stiff bias read 3.72 (ss_cold), 3.99 (tt), 4.38 (ff_hot); at L=1 (same replica) 3.57, 3.75, 3.83, and with
   vbp following the range 4x (one replica finger) 3.75, 3.96, 3.98. Its channel charge, left on a as in
   rises, lifts a's start (windows 1.2-1.6 V); why that evens out the corners is not yet understood. Taken
   (L=1, one replica finger): lsb_ratio 4.004 (tt), 3.778 (ss_cold, under 3.80), 4.022 (ff_hot), but the
   fine LSB rose to 1.23 ns at tt (target 1.00): a's capacitance or the window still has to come down.
15. **line_match with the time step held (design of items 1-12, restore PMOS L=0.35, 2.67x replica).**
   30 samples at tt: sigma 0.53 LSB (limit 0.5, target 0.35), msb_minus_rest -2.24..-0.28 LSB, lsb_ns
   0.89..1.15 ns, sigma 0.060 ns (about 6%, target 5%). The earlier 0.49 LSB and 1% were time-step
   artefacts. Besides the reference finger (0.81 um2), the delay's dependence on vbp (items 6, 12) makes the
   vbp generator's mismatch (replica finger, PMOS mirror, long diode) an LSB error. Not rerun on the final
   design.
16. **The bias bench read a power-up settling that had not happened.** `cross=last` found the last crossing of
   the 0.5% band, which at ss_cold was on the way out of it (1.92 us): the probe was still 3.5% high at
   2.95 us, against the final value. Two causes: the power-up figure was taken against the value at 2.95 us
   (itself unsettled), and nothing checked that the probe was inside the band at the window's end. Fix: the
   final fine value is the reference, the bench prints the error at 2.95 us, and a settling time is printed
   only when the probe ends inside the band (else the figure is missing and the run fails). The slow part is
   vbp: 3 pF charged from a 1 uA mirror (about 3.6 us of slewing alone).
17. **Final restore PMOS length.** lsb_ratio (each bias loaded as in the converter) with one replica finger:
   L=1: 4.004 / 3.778 / 4.022 (tt / ss_cold / ff_hot), fine LSB 1.23 ns at tt; L=0.8: 4.101 / 3.821 / 4.147,
   1.13 ns; L=0.75: 4.095 / 3.832 / 4.145, 1.12 ns; L=0.7: 4.119 / 3.848 / 4.195, 1.10 ns. Taken: L=0.75.
   The fine LSB is still 12% long at tt (target 1.00 ns +-2%), and the row's margins are 0.03-0.06.

### Second round (vbp droop, fine LSB, ratio)

Figures are `signoff sim signoff/guetra.toml BENCH --corner C` runs, of the committed files or of copies of the
worktree in build/ (not committed) that differ only in the sizes named.

18. **The vbp droop fixed by a keeper on out (11th device).** A copy of the cascode (gate vbp) with source and
   drain on out: idle, out is low and its channel full while the cascode's is nearly empty; fired, out is high
   and its channel empty while the cascode's is full. With the 1.35/0.5 nf=3 cascode and an equal keeper,
   line_kick (tt) printed vbp +9 mV over a running 64-unit line (over-compensated: the keeper's source and
   drain both swing the full 1.8 V through their overlaps) and unit delays 1.195 / 1.175 / 1.182 / 1.200 ns
   for its four quarters (before: about 0.85 to 1.0 ns, vbp -100 mV). No 10-device answer was found in the
   time: the unit now has 11 instances (budget 10).
19. **The keeper's load on out cost the ratio.** lsb_ratio at tt fell from 4.095 to 3.817 and the fine LSB rose
   from 1.12 to 1.23 ns: the keeper's channel charge flows into out while out rises from 0 to vbp - Vt, which
   is the part of the edge that starts the next unit (a fixed delay, the same in both ranges). A keeper with
   its gate on VDD read the same (3.81), so it is the load, not vbp. Fix: a short cascode (and keeper) takes
   less charge and loads out less: L=0.25 (bias cascodes too) 4.02 at tt, fine 1.02 ns, but 3.67 (ss_cold) to
   4.29 (ff_hot).
20. **A single cascode finger evens the corners.** With the cascode at 0.45/0.18 in one finger (3 uA, against
   the bias finger's 1 uA through the same device) the ratio read 4.19 / 4.14 / 4.20 (ss_cold / tt / ff_hot,
   restore L=1.2, NOR PMOS 1.2) against 3.91 / 4.04 / 4.14 for two fingers (0.9/0.18 nf=2) and a wider spread
   for three; why the corner spread collapses is not yet understood.
21. **The NOR's a-side PMOS: narrower is faster.** 0.84 -> 0.6 -> 0.42 wide: fine LSB 1.04 -> 0.94 -> 0.93 ns
   (tt, restore L=1.2) and the ratio fell slightly: a's capacitance (the PMOS's gate with its Miller swing)
   outweighs the higher trip point of a wider PMOS (1.68 wide read 1.37 ns). The clr PMOS (which loads only clr)
   went from 2 to 4 um so the series pair stays stiff.
22. **Restore PMOS length sets the ratio's level.** With the single 0.45/0.18 cascode and a minimum NOR,
   lsb_ratio (ss_cold / tt / ff_hot, fine LSB at tt): L=1.2 4.08 / 4.04 / 4.13, 0.93 ns; L=1.35 4.03 / 3.97
   / 4.05, 1.00 ns; L=1.5 3.97 / 3.89 / 3.94, 1.08 ns. Its gate is most of the previous unit's out load (a
   delay that does not scale with the current, which pulls the ratio down) and its drain is on a. Taken:
   L=1.35. The resgen a-path replica of the dummy load's restore PMOS follows (0.42/1.35).
23. **Keeper size.** With the short cascode, an equal keeper (0.45/0.18) gave vbp +3.6 mV over the 64-unit
   line; 0.45/0.15 +1.7 mV; 0.42/0.15 +0.6 mV (3 pF vbp decap in all three). Taken 0.42/0.15.
24. **line_kick is now set by vbn, not vbp.** With vbp balanced, kick_pct read -0.80% (the 32-unit line faster
   beside the running 64-unit line; vbn +1.6 mV). The earlier +0.67% was the vbp droop (slower) partly
   cancelling this. Cause: the running unit's starvers go from triode (drain at 0 V, idle and fired) to
   saturation (drain at 0.2-0.4 V), so their gate charge drops while a unit runs (item 7); with two lines
   running at once vbn carries two units' worth. A 20x19 um MOS capacitor on vbn halved it (-0.42%, vbn
   +0.74 mV) but slows the bias's settling, whose power-up figure is already over 2 us. Open: target 0.3%.
25. **vbp decap no longer needed for the droop; it slowed power-up.** bias at tt with the new unit: 20x19 um
   (3 pF) never settled within 2.95 us of power-up (2.1% off); 10x10 um 2.64 us; 3x3 um 2.18 us. Taken 3x3 um.
   line_kick with it: vbp +4.7 mV over the 64-unit line, quarters 0.971 / 0.955 / 0.957 / 0.964 ns, kick
   -0.95%. What is left of the power-up time is vbn: IREF (1 uA) charging the converter's starver gates
   (about 2.7 pF to 0.7 V, about 1.9 us). Open: target 2 us needs a start-up boost or less vbn capacitance.
26. **a starts above VDD.** The unit bench (tt) prints a's start at 1.97 V fine and 2.12 V coarse: the long
   restore PMOS's gate-drain charge kicks a up as in rises (the drain-well junction is then forward biased by
   up to 0.3 V on coarse). Windows 1.56 V fine, 1.44 V coarse. Not yet looked into.
27. **The benches' model of the converter's idle vbp load was stale.** lsb_ratio and line_kick drew the other
   units' cascodes as 1.35/0.5 nf=3 devices (about 3.4x the gate area of one 0.45/0.18) and had no keepers,
   whose channels are full while a unit is idle. Redrawn as a unit has it. lsb_ratio moved by under 0.003
   (3.979 / 4.049 / 4.046 at tt / ss_cold / ff_hot, fine LSB 0.998 ns at tt); line_kick -0.97%, vbp +4.9 mV
   over the 64-unit line, quarters 0.971 / 0.955 / 0.957 / 0.963 ns.
28. **Ratio at the crossings is thinner.** lsb_ratio at ff 1.98 V -40 C read 3.861 (fine LSB 1.135 ns) and at
   ss 1.62 V 125 C 3.984 (0.838 ns): cold lowers the ratio in both processes. The fine LSB spans 0.838 to
   1.135 ns over the five points run (-16% to +14% of tt's), at the edge of the +/-15% budget on the hot side.
29. **vbn decap against the kick: the settling pays.** A 40x19 um MOS capacitor on vbn (about 6 pF; scratch copy,
   not committed): line_kick -0.37% (vbn +0.48 mV), but the bias bench at tt was still 79% off 2.95 us after
   power-up, and took 2.84 us to return to fine (1.36 us without). Not taken. The kick needs a unit whose
   starvers hold the same gate charge running and idle, or a bias with more gm on vbn at the same static
   current.
30. **line_match on the second-round unit (tt, 30 samples, time step held).** sigma 0.487 LSB (limit 0.5,
   target 0.35), msb_minus_rest -2.87..-0.87 LSB, lsb_ns 0.855..1.092 (sigma 0.055 ns, about 5.8%; V8 target
   5%). Against item 15 (0.53 LSB, 6%) little changed: the vbp droop was common to both paths; the spread is
   mismatch (reference finger, vbp generator, and now the short 0.45/0.18 cascode, whose threshold spread is
   larger than the 1.35/0.5 device's). Not yet split by source.

## Capture logic, handshake and power-up, second cut

Short notes for `docs/design-notes.md`. Runs are `signoff sim signoff/guetra.toml BENCH --corner C` from
the worktree's root, schematic only; cost figures are ngspice's `rusage all` as the deck's log printed it.

### What changed
- `rtl/guetra_capture.sv`: the core's RANGE now comes from the range register `rng`. It moves only
  inside a settle hold (CLR high for at least a clock first), and every move restarts the hold's count.
  A hold starts on DONE rising when a range change is pending (the hold request flips on the same edge
  as the capture toggle, so CLR is high from ACK to the end of the hold with no gap), or at once when
  idle (BUSY and DONE low, synchronised). It lasts `SETTLE_HOLD_CYCLES` = 1.5 x `BIAS_SETTLE_NS` /
  10 ns; `BIAS_SETTLE_NS` = 2000 (the architecture's limit) until the bias's measured figure comes:
  300 cycles. The reset hold uses the same count from RST_N rising, and also waits for DONE low.
  Every flop is `logic` with an asynchronous reset (no `bit`). The watchdog is 141 cycles: 1.5 x
  508 ns x 1.15 (corners) x 1.15 (+3 sigma of a 5% LSB) = 1008 ns = 101 cycles, plus 40.
- `tests/capture_reset_tb.sv`: unknown outputs after reset (DONE low and DONE high across reset),
  the reset hold's length, an idle range change, a range change inside a conversion (CLR from ACK
  to the hold's end with no drop, code captured, one VALID), a change inside the reset hold
  (restarts the count), and a monitor that RNG moves only after CLR has been high a clock. It exits
  non-zero on any failure. Mutants tried by hand: no reset on `tog`, `code`, `hold_req` or `rng`;
  the DONE-side hold left out of CLR; no pending request; the reset hold not waiting for the count:
  each one fails the test. A missing reset on the capture register `cap_b` alone is invisible at the
  outputs (CODE loads it only after a capture, which writes it first), so no test can see it.
- `benches/lib/capture_cosim_top.sv` (bench wrapper) makes CLK in Icarus; `benches/lib/capture_cosim.sp`
  has the port list `rst_n done b6..b0 ovr busy range_req clr rng code6..code0 ovr_q valid timeout VDD
  VSS`, clr through buf_4 and rng through buf_2. `make rtl` compiles wrapper and RTL into
  `build/rtl/guetra_capture.vvp` (the path the converter benches already use).
- `benches/handshake.sp`: the front end, the core's last three stages (weights 4, 2, 1), the bias,
  the completion detector and the logic; every state node of the stages and the front end's latch
  is checked at each CLR fall.
- `benches/powerup.sp`: the whole core and the logic from VDD = 0 with uic.
- `benches/run_cost.py` (post script, tests in `tests/test_run_cost.py`): devices, sim_s, time
  points, rejected points and memory from the run folder.

### Design failures met
- Residue generator C-element at ss_cold (handshake, ss_cold, 3-stage chain): after the first
  conversion, every stage's `cb` stays at 0.452 V (72% of VDD from its idle level) and `ab` at VDD
  with `a` and `b` both at 0 V; it was still there 6 ns after CLR fell (dumped waveform of the
  same deck), so it is a stable ratioed state, not a slow restore. Cause (reading): the C-element's
  keeper NMOS (0.42/1.0, gate ab) holds cb low against the two series PMOS (0.84/0.15); at ss_cold,
  -40 C, 1.62 V they balance near 0.45 V, below the ab inverter's trip point. f = cb & se then never
  pulses again; f only feeds the stage's idle report, so the codes were still right, but the node
  holds state across the clear. At tt the same check reads 0.1% at worst. Fix (for the resgen's
  owner, not made here): a weaker keeper (longer L) or a keeper cut by the set path, then rerun
  the handshake at ss_cold. The bench fails at ss_cold until then (restore_failures = 30).
  Reproduced on the C-element alone (its eight devices copied from guetra_resgen, a and b from
  sources, 3 fF on ab, 30 ns; scratch deck, not kept): with both keepers 0.42/1.0, cb ends at
  0.452 V at ss -40 C 1.62 V and 0.328 V at sf -40 C 1.62 V (stuck), and restores at fs, ff 125 C
  1.98 V and tt. Both keepers at L = 2.0 already restore at ss; at L = 4.0 ab falls 0.57 ns after
  a and b at ss_cold (1.0 ns at fs -40 C) and rises 0.31 ns after the second input at ss_cold
  (0.15 ns with L = 1.0). No other node of the three stages or the front end failed the 10% check
  at ss_cold, so no longer clear is needed from guetra_done.
  With the 8-device unit merged the failure is the same, and also at the reset's end (clear 1): the
  C-element's two states with a = b = 0 are both stable there, and the initial operating point picks
  the wrong one (restore_failures = 36). The same handshake deck at ss_cold with both keepers at
  L = 4.0 (edited in a scratch copy of the run folder, not in spice/) restored every node:
  restore_failures = 0, worst 0.39% of VDD (xs5.xrg.cb), every other check met.
- The deck's edge counts came out as 5 + 9e-16 (a mean times a length): a failure sum of 8.9e-16
  printed in the keeper run above. Counts are rounded now (floor of x + 0.5).
- The first handshake deck named the stage's `z` and `e` as inner nodes (`xs5.z`); they are ports and
  take the deck's net names (`z5`): ngspice's "RHS invalid" error voided the run. Fixed.
- `run_cost.py` first counted 5,153 devices on the handshake deck: the kit cells file repeats some
  subcircuits and ngspice keeps the first one ("redefinition ... ignored"); the count now does the
  same (1,273 devices). A test covers both orders.
- ngspice's default maximum step is the print step: `.tran 20p 3700n` would take 20 ps steps through
  the 3 us reset hold. The decks give tmax = 1 ns.

### Power-up (whole core, 8-device unit merged)
- First run at tt stopped at 3.65 us before the first VALID: with the new unit the core's LSB is
  1.30 ns (stage 1's and stage 7's lines, s to dd), so the conversion and its VALID ran past the
  window; a failed measure then voided the figures. The first accepted pulse now comes at 3.25 us
  and the run stops at 3.55 us.
- tt (3,179 devices, 616 s of analysis, 5,891 time points, 705 rejected, 2.42 GB): the reset hold
  released CLR 3,005 ns after RST_N rose, the pulse came 95 ns later, one VALID, no TIMEOUT, but the
  first code was 37 against 31 expected (d0 40.41 ns, LSB 1.302 ns): code_err = 6, failures = 1.
  vbn at the release was 0.78% under its value at 3.54 us.
- ss_cold: release 3,005 ns after RST_N, one VALID, no TIMEOUT, first code 36 (0100100: a zero in
  an earlier stage killed stage 7), so stage 7's line never started and the LSB measure failed:
  the figures that rest on it (expected code, failures) were void. Stage 1's line alone gives
  87.26 ns for 64 units plus its overhead, about 1.36 ns a unit, so about 29 was expected: the
  same +6 to +7 LSB as at tt. vbn was within 0.2% of its end value at the release. The bench now
  takes the LSB from stages 1 and 2 (64 and 32 units), which start for any width under 64 LSB.
- Settled start, same deck at tt with VDD and IREF constant from an operating point (scratch copy of
  the run folder, plain ngspice with signoff's start-up file; 790 s, 5,936 points): first code 35
  against 29 expected (LSB 1.379 ns). So the +6 LSB error is the converter's at this width, not the
  power-up's; it is for the stages' owners (weights or replica trim with the new unit), and the
  code benches should show it too.
- The same comparison shows the power-up is not settled at the release at tt: vbn at the release
  is the same in both runs (0.75071 and 0.75073 V), yet stage 1's 64-unit line takes 84.9 ns after
  the ramp against 89.9 ns from the settled start (5.6% faster units), so another bias node (vbp,
  the new unit's cascode gate, was the first suspect; not saved in those runs) is still moving 3 us
  after RST_N. The ss_cold rerun below saw vbn and vbp move by 0.0001% and 0.002% between the release
  and the first TIN, so the bias's two outputs are settled there; the next suspect is the unit's
  inner nodes (between switch, cascode and starver), which start at 0 V under uic and which the clear
  does not drive (not shown). The bench's own check cannot see this (it measures the LSB inside the same
  conversion); it now prints vbn's and vbp's drift from the release to the first TIN. The bias's
  measured settling from power-up should set BIAS_SETTLE_NS.
- ss_cold rerun with the LSB from stages 1 and 2 (3,179 devices, 616 s, 5,611 points, 625 rejected,
  2.42 GB): release 3,005 ns after RST_N, one VALID, no TIMEOUT, first code 36 against 40 expected,
  LSB 0.997 ns: code_err = 4, failures = 1. The two lines disagree: stage 1's 64 units took 87.3 ns
  (1.36 ns a unit with the overhead) and stage 2's 32 units 55.3 ns (1.73 ns a unit), stage 2's
  line running while stage 1's still ran (V3's interaction, or the lines' weights): for the stages'
  and bias's owners. vbn_drift_pct = 0.0001, vbp_drift_pct = -0.002.
- The first vbn figure (release against 3.54 us) read -0.78% after the ramp and -0.88% from a settled
  start: the conversion itself moves vbn, so a reference taken after it is no reference.

### Known limits
- An idle range change races with a TIN that arrives within the two-flop latency of BUSY: that pulse
  is cleared with no VALID and no TIMEOUT. The controller should change RANGE between pulses.
- The hold request is a single flop sampling the CLK-side `rng_pend` on DONE rising (a crossing); its
  outcome either way is safe (a missed request is caught by the idle path), metastability aside.
- d_cosim's output delay is 0: the RTL's DONE-to-CLR gates (about 1 ns at tt, 2 ns slow once
  synthesised) are not in `ack_delay_ns` (0.21 ns at tt, 0.30 ns at ss_cold: bridges, dac edge and
  kit buffer only).

### Cost of the harness (handshake deck at tt, 1,273 devices, one thread, plain ngspice with signoff's start-up file)
Same deck and stimulus, 3.7 us (3 us of it the reset hold), four runs side by side on the shared
machine (so the seconds are loaded-machine figures; the points and iterations are not):

| variant | time points | rejected | iterations | analysis s | memory MB |
|---|---|---|---|---|---|
| logic, CLK made in Icarus (this harness) | 7,078 | 903 | 23,553 | 196 | 1,030 |
| logic, CLK a zero-width pulse in Icarus (rising edges only) | 7,051 | 883 | 23,426 | 242 | 1,030 |
| logic, CLK an analog PULSE through adc_bridge (the first cut's harness) | 19,220 | 970 | 74,907 | 679 | 1,049 |
| no logic: CLR = a reset pulse or DONE through kit gates | 4,352 | 115 | 14,549 | 121 | 955 |

Where the points go (accepted points by window, from a saved time vector): idle stretches cost the
same with and without the logic (the 1 ns tmax sets the step; the clock's events add no points
there), while the 510 ns holding the five conversions took 2,716 points with the logic against 937
without. The remaining cost of the logic is in the conversions, where its bridges switch (CLR, VALID,
the code bits; 100 ps dac edges) and the 10 ps adc edges of DONE, BUSY and the bits; halving the
clock's events changed nothing. The event-domain clock cut the harness's cost from 4.4x the points
of the no-logic run (analog clock) to 1.6x.

## Whole-converter benches and their cost, second cut

Short notes from building the whole-converter benches (benches/guetra_deck.py and one script a bench:
completion.py, power.py, burst.py, code.py), for docs/design-notes.md.  Runs named here are
`signoff sim signoff/guetra.toml BENCH --corner tt` from the worktree's root unless said; each run's
cost is ngspice's elapsed time and peak resident memory from /usr/bin/time -v, one thread.

### How the benches are built

- One deck module writes two kinds of deck.  A clear deck drives CLR from a timed source through a kit
  buffer and runs several transients in one ngspice process (a .control list of `tran`, each from its
  own operating point): the calibration first, then one run a width.  A logic deck has the capture
  logic acting through d_cosim and one transient holding every pulse (the burst).
- The corner's LSB comes from the converter itself: an over-range calibration conversion (every event
  positive, so no stage sees a zero and stage 7's line runs), stage 1's line (64 units) and stage 7's
  line (1 unit) timed from s to dd; LSB = (t64 - t1) / 63.  The later runs of the same process place
  their TIN and CLR edges in that LSB with `alter @vtin[pwl]`.
- Code benches read B[6:0] and OVR at the core's pins when DONE rises (and again just before the next
  clear: they must agree); the capture logic is exercised by the burst.

### Failures met on the way (what failed, cause, fix)

1. d_cosim can't run twice in one process: a second `tran` printed "This VVP simulation has already
   run and can not be reused" and the logic's outputs stayed unknown.  Fix: the decks that run several
   transients (calibration, code, completion, power) leave the capture logic out and take CLR from a
   timed source; only the burst, one transient, has the logic acting, with its LSB from a separate
   calibration process.
2. A vector made by `let` belongs to the run (plot) that was current: the LSB computed after the
   calibration was gone in the next run.  Fix: the LSB is kept in a control variable (`set`), which
   keeps six significant digits (1.02346E-09); the bench checks that the LSB the deck used matches the
   edges it printed within 2e-5.
3. `alter @vtin[pwl] = [ ... {expr} ... ]` does not evaluate braces: ngspice only warned
   "non-increasing PWL time points" and the pulse was wrong.  Fix: every time is computed with `let`
   and substituted with `$&name`.
4. A `meas` prints its own `name = value` line: echoing the same name gave two values and the bench's
   printed-once check failed.  Fix: the edges are echoed as edge_RANGE_NODE.
5. The first calibration pulse, 200 nominal LSB, was not over range on the 8-device unit (the converter
   reads 1.77 ns an LSB at tt against 1.00 nominal), so stage 7 never started and its measures failed.
   Fix: a 400-nominal-LSB pulse, over range for any LSB up to 3x nominal; the run's tail after stage 7
   costs little (nothing switches until TIN falls).
6. Over range, DONE comes before TIN falls (run below: -17.5 ns at 140 LSB): the last stage grants e7
   on its positive event, not when TIN falls.  The architecture's "w + 7 stage delays over range" does
   not hold on this core; the completion bench fails such an input, as it must.

### Runs (tt, schematic)

| run | core | figures | devices | cost |
|---|---|---|---|---|
| completion (first cut, 4-device-per-finger unit) | old | calibration only: lsb 1.128 ns | (not printed: the run stopped at the duplicate echo) | 289 s for setup, calibration and one conversion; 3.83 GB |
| completion | 8-device unit | lsb_ns 1.77348, code 125, t_done_ns 6.047 | 3153 | 124.4 s (calibration run 57 s, conversion 52 s); 2.34 GB |
| completion.py --width-lsb 140 (over range, by hand with signoff's environment) | 8-device unit | code 127 OVR 1, t_done_ns -17.466: FAILS ("DONE came 17.466 ns before TIN fell; OVR is set"), exit 1 | 3153 | 116.4 s; 2.34 GB |

### Converter failures the benches found on the 8-device unit (tt, schematic)

7. code_fine: widths under 64 LSB (17.61, 33.29, 47.83) read 127 with OVR; 2.37 and 64.0 have bits
   that move after DONE; 79.47 has B4 at 1.18 V when DONE rises; 100.0 reads 98, 118.71 reads 119.
   Traced at 17.61 LSB (a deck saving stage 1's inner nodes): stage 1 sees its NOR event correctly
   (neg 62.00 ns, tn 62.27 ns, e1 granted 62.51 ns), but the bit reads 1.  In guetra_trig, bitd (tn
   through the AOI22) falls at 62.35 ns and gopen (tn through the mutex, g1 at 62.48 ns) closes the
   kit bitOut latch (dlxtp_1) at 62.48 ns: 0.13 ns of setup, too little for the latch, which keeps its
   old 1 (bq never falls).  Every negative event whose bit should be 0 can read 1.  Cause: the bit
   and the latch's closing come from the same trigger by paths of nearly equal delay.  Fix (for the
   trig's owner): delay the latch's closing past bitd by at least the latch's setup at ss_cold, or
   latch tn/tp themselves.
8. The LSB of a conversion that follows another is shorter than that of a conversion from the
   operating point: in the power train (126.5 LSB, 500 ns apart) the first read 124, the second DONE
   came 29 ns before TIN fell, with OVR (195 ns against 231 ns from TIN rising to DONE).  The
   calibration's LSB (from the operating point) then does not hold inside a burst.  The power bench
   now prints each conversion's own LSB from its stage 1 and stage 7 lines.
9. The 8-device unit reads 1.773 ns an LSB inside the converter at tt (stage 1's line 113.6 ns s to
   dd), against 1.04 ns in the 8-unit line: the widths follow (they are in the measured LSB), but
   the burst's code error is taken at the nominal 1 ns and 4 ns (the locked row's words), so it
   can't be met until the converter's LSB is near nominal.
10. code_coarse at tt: in all four conversions B1 crosses VDD/2 11 ps before DONE does and is still at
    1.18 to 1.34 V 0.3 ns after DONE: no bundling margin on stage 6's bit (the architecture asks for at
    least 200 ps at the fast corner).  The fine run shows the same at 2.37 LSB.  The capture logic
    takes B on DONE rising, so such a code is not captured intact.  The settled codes (6, 86, 95, 119
    for 5.43, 41.77, 86.29, 119.61 LSB) fit with a gain of 0.891, err_lsb 28.7: the coarse range is
    wrong as well as late (41.77 LSB reads 86: the bit race of note 7).

### Cost (tt, 8-device unit, one thread)

- 3153 kit device instances in the core (the first cut: about 4,300), 17,533 circuit equations.
- From `rusage all` of the completion process (124 s in all): subcircuit expansion 14.6 s, parsing
  5.4 s, analysis 109 s of which transient 94.4 s and the two operating points about 15 s.  So a
  further run in the same process costs its operating point (about 7.5 s) where a further process
  would cost 20 s of setup more; one long transient with every pulse would save the operating points
  but make each conversion follow another, and the LSB of a conversion that follows another is 11%
  short on this core (note 8): the code benches keep one run a width, as the locked rows describe.
- One ngspice process: setup and parse about 20 s; the calibration run 57 s (fine) including its
  operating point; each fine conversion about 50 s including its operating point (completion: 52 s;
  code_fine: 8 conversions and the calibration in 442 s); each coarse conversion about 75 s
  (code_coarse: 4 conversions and the calibration in 375 s, 2,713 time points).  Several runs in one
  process save the 15 s of setup a run.
- Peak memory 2.34 GB a process (the first cut: 3.83 GB in the same deck).
- Budget "a fine conversion at tt <= 5 min and <= 2.5 GB on one thread": met (about 50 s, 2.34 GB).
- The first cut, in the same clear deck with KLU: calibration run 132 s, the whole process 289 s
  (not the 13 to 17 min a conversion once measured with SPARSE, an analog clock and the capture logic).

### The transient's largest step decides the LSB (the most important note)

11. The whole-converter decks took the transient's step (and so ngspice's largest step) from the first
    cut: 2 ns.  The completion bench at tt on the 8-device unit, by hand with signoff's environment,
    with nothing changed but GUETRA_TMAX_NS:

    | tmax | lsb_ns (calibration) | code of 127 of those LSB | t_done_ns | process s |
    |---|---|---|---|---|
    | 2 ns | 1.77348 | 125 | 6.047 | 124 |
    | 1 ns | 1.16405 | 103 | 26.512 | 157 |
    | 0.5 ns | 1.24064 | 111 | 18.504 | 207 |
    | 0.25 ns | 1.22496 | 111 | 21.883 | 279 |
    | 2 ns, trtol 1 | 1.24069 | 109 | 22.470 | 371 |
    | 0.1 ns | (stopped unfinished to free a slot) | | | |

    At 5 ns the bits were not settled at DONE.  The LSB moves by 45% between 2 ns and 0.25 ns and
    converges only below about 0.5 ns: ngspice's error control (trtol 7) takes long steps over the
    starved node's linear ramp and misses where the sensing NOR trips.  So every whole-converter
    figure above taken at 2 ns (notes 5, 7 to 10 and the runs' table) is a figure of the step, not of
    the circuit, and must be taken again at a step that has converged.  The unit helper's benches use
    0.02 to 0.1 ns.  The XSPICE (logic) decks run at trtol 1, which ngspice forces for 'A' devices.
    Fix: clear decks run at 0.25 ns (GUETRA_TMAX_NS); the burst's logic deck at 2 ns with the trtol 1
    that XSPICE forces, and its calibration with the same numerics (GUETRA_LOGIC_TMAX_NS, trtol 1),
    so the LSB it sets its widths in is the one its own deck reads.  Whether 0.25 ns has fully
    converged is not shown (0.5 and 0.25 ns differ by 1.3% in the LSB; the 0.1 ns run was not
    finished).  The calibration pulse is now 250 nominal LSB (over range up to 1.9x nominal).
    Also: the code of a 127-LSB input (111 at 0.25 ns) does not follow from the LSB the calibration
    reads in the same process (1.225 ns): either the converter's codes are wrong or a conversion's
    LSB differs from the calibration's; the code bench at 0.25 ns will tell which.
12. code_fine at tt at 0.25 ns (signoff sim): LSB 1.22496 ns; codes 60, 109, 123, 125, 95, 84, 94, 103
    for 2.37, 17.61, 33.29, 47.83, 64.0, 79.47, 100.0, 118.71 LSB; every bit settled at DONE, no OVR;
    fit_gain 0.0523, err_lsb 36.2: the converter does not convert (the codes are not monotonic in the
    width).  The bench fails on the gain.  Cost: 943.6 s for the calibration and eight conversions
    (about 100 s a conversion, 10,109 time points in the last run), 2.34 GB, 3153 devices.  The 2 ns
    run's story of note 7 (the bit latch's 0.13 ns of setup) was read at a step that had not
    converged and is not confirmed; the trig's bit timing should be looked at again at 0.25 ns or
    less, beside the stages' residues.
13. burst at tt at trtol 1 and 2 ns (shortened case list, eight conversions, one RANGE change): its
    calibration read lsb_fine 1.24069 ns and lsb_coarse 3.94650 ns (ratio 3.18); its transient (11.8 us,
    2 ns, trtol 1) had not finished when signoff stopped the bench at 30 minutes (about 23 minutes of
    transient after the calibration).  The burst needs a cheaper run: fewer RANGE changes (each
    costs the 3 us settle hold), or the row's bench split in two.
14. power at tt at 0.25 ns (signoff sim): p_uw 35.377 (iref 1.800, bias 4.002, front 0.735, stages
    27.875, done 0.655, glue 0.310; the parts add up to the total), codes 110 and 108 for 120.5 LSB
    (no OVR); each conversion's own LSB 1.22118 and 1.16517 ns: the second, 500 ns after the first,
    is 4.6% short (note 8's effect, smaller at a converged step).  456.7 s, 2.34 GB, 3153 devices.

### Second round: the whole-converter benches inside CI's time

After merging main (the trig's bit latch now closes on the held grant through a kit delay gate; the
resgen's C-element keepers at L = 4).  Runs are `signoff sim signoff/guetra.toml BENCH --corner tt`
with GUETRA_JOBS set as said, one thread an ngspice process; wall time from /usr/bin/time around
signoff; at most three ngspice processes of this part at once, beside the other helpers' runs (the
machine's load was 7 to 10 ngspice processes, so every time here is a loaded machine's).

15. code_fine at tt, GUETRA_JOBS=3 (three processes, each calibrating, then 3, 3 and 2 widths):
    6 min 57 s wall, sim_s 1152.9 (415.9, 414.6 and 322.5 s), 2375 MB a process, 3209 devices,
    17,841 equations, 3471 to 4601 time points a process with 98 to 137 rejected.  So a process
    costs about 136 s (setup about 20 s and the calibration) plus about 93 s a width: GUETRA_JOBS=2
    would take about 8.5 min wall (17 core-min), 3 about 7 min (19 core-min), 4 about 5.4 min
    (21.5 core-min).  The three processes read the same LSB, 1.22499 ns (the split keeps the LSB).
    Codes after the trig fix: 60 62 62 62 62 92 90 104 for 2.37 17.61 33.29 47.83 64.0 79.47 100.0
    118.71 LSB, no OVR, every bit settled at DONE; fit_gain 0.39432, err_lsb 14.65: the bench fails
    on the gain.  The converter still does not convert: every width from 17.61 to 64.0 LSB reads 62
    (stage 1 gives 0 and then 0111110 whatever the residue), and 100.0 reads less than 79.47.  For
    the stages' owners; the bench is not the cause (the same LSB in every process, the gain check
    acting as it should).
16. Where the burst's time went (the 30-minute timeout of note 13): its calibration, both ranges in
    one process at trtol 1 and a 2 ns step, took 451 s (4,652 time points of which 1,405 rejected,
    25,981 iterations); the transient of 11.8 us then ran past the remaining 23 minutes.  In this
    round each range calibrates in its own process, side by side: fine 177.7 s (290 ns; 2,245 points,
    709 rejected, 11,680 iterations; matrix load 134.6 s of 169.2 s of analysis: the device models,
    not the solver, take the time), coarse 205.4 s (1,040 ns; 2,469 points, 733 rejected).  LSB at tt
    after the trig fix: fine 1.23994 ns (1.24069 before), coarse in the table below.
17. The burst in three sequences (tests/cases/burst.txt, `sequence NAME` lines; benches/burst.py runs
    each from its own reset in its own process, GUETRA_JOBS at once, and a sequence starts as soon as
    the calibrations of its ranges are done).  Every case of the first round is kept:
    - zero (fine, 5.30 us from its reset): 64.0, 64.0 - 0.3 ns, 64.0 + 0.3 ns, 200.0 LSB, 500 ns apart;
    - toggle (fine, then coarse; 7.64 us): 40.5 LSB with RANGE asked coarse 20 ns into it, 20.5 coarse
      LSB 20 ns after its ACK, 37.3 coarse LSB after the settle hold of that RANGE change;
    - coarse (RANGE asked coarse through the reset hold; 5.88 us): 100.0, then 37.3 coarse LSB 2 us later.
    Each sequence pays the logic's 3 us reset hold; toggle pays the 3 us settle hold too (both are the
    RTL's: SETTLE_HOLD_CYCLES = 300 at 10 ns).  Failures and code errors are summed and maximised over
    the sequences, and the codes of one range are checked for monotonicity over all of them together
    (gm.monotonic_failures; judge_burst takes monotonic=False for a sequence).
18. Burst at tt with GUETRA_JOBS=3 (signoff sim, started 06:07:10): the two calibrations ran side by
    side (3.5 min wall, note 16), then the three sequences side by side from 06:10:40.  signoff
    stopped the bench at its 30-minute time-out: FAILS, no figure (function_tt not measured).  At
    that time zero (5.30 us) had run 26.5 minutes and coarse (5.88 us) 26 minutes, neither finished;
    toggle (7.64 us) had been stopped by hand (its ngspice, by id) after 20.6 minutes, when it was
    clear it could not end inside the time-out, to free a slot for code_coarse.  Memory 2.45 GB a
    sequence process, 2.43 GB a calibration.  So a microsecond of record with the capture logic
    acting costs more than 5 minutes at tt (at trtol 1 and a 2 ns largest step), against about
    1.7 minutes a microsecond for the calibration's converting record (290 ns in 178 s) and 2.9 for
    the powerup deck (3.55 us in 616 s of analysis, 1 ns largest step, the capture-logic notes above).  No sequence
    printed its `rusage all`, so the split between holds and conversions is not measured.
    Likely cause (not shown): the reset and settle holds are idle for the converter (CLR high),
    yet the capture logic's 100 MHz CLK, made inside the d_cosim wrapper
    (benches/lib/capture_cosim_top.sv, `always #5 clk = !clk`), is an event every 5 ns, and each
    event forces a time point of the whole 17,841-equation matrix, whose device-model load is 80% of
    the analysis (note 16).  If so, the burst's cost is set by its holds (3 us a sequence, 6 us for
    toggle), not by its conversions, and no split of the cases shortens a hold: the longest
    sequence (toggle, 7.64 us) alone would need more than 38 minutes at tt, and the burst cannot fit 12 to 15
    minutes by splitting alone.
    Next steps, not tried for want of time: (a) measure one sequence's `rusage all` and its time
    points inside and outside the holds (a 3.3 us deck with the reset hold only, beside the zero
    deck); (b) a harness whose clock costs no time points while the logic only counts a hold (the
    hold's length in ns must stay the RTL's); (c) start the sequences before the calibrations end
    (their first 3 us need no LSB): stop the transient at the reset hold's end and source the pulses'
    `alter` lines once the calibration has written them.
19. code_coarse at tt, GUETRA_JOBS=1 (one process: only one slot of this part's three was free;
    signoff sim, 0.25 ns step): 13 min 55 s wall, sim_s 834.3, 2377 MB, 3209 devices, 14,167 time
    points (176 rejected), 57,307 iterations.  Analysis: the calibration 235.6 s, then 147.5, 141.2,
    145.5 and 156.4 s a conversion.  So a process costs about 244 s plus about 148 s a width:
    GUETRA_JOBS=2 would take about 9 min wall (18 core-min), 4 about 6.5 min (26 core-min).  LSB
    3.85034 ns; codes 58 58 85 117 for 5.43 41.77 86.29 119.61 LSB, no OVR, every bit settled at DONE;
    fit_gain 0.52519, err_lsb 10.21: the bench fails on the gain (5.43 and 41.77 LSB both read 58,
    the coarse range shows the fine range's fault of note 15).
20. CI time (`make test`: `signoff run -j SIGNOFF_JOBS signoff/guetra.toml` at tt, ss_cold and
    ff_hot; 8 cores, 23 GB).  The Makefile now sets SIGNOFF_JOBS = 4 and exports GUETRA_JOBS = 2: at
    most 4 x 2 = 8 whole-converter processes of about 2.45 GB (19.6 GB) at once.  Estimate in
    core-minutes a corner at tt (measured runs of this round and the first; the small benches from
    the times of their run files in the other worktrees, tt; ss_cold and ff_hot not measured for the
    whole converter, taken as tt):

    | bench | core-min a corner | wall at tt | source |
    |---|---|---|---|
    | lsb_ratio, unit, bias | 0.2 + 1.5 + 0.7 | under 2 min | run files |
    | dead_zone | 3 to 8.5 | same | run files (179 to 512 s) |
    | handshake | about 3 | same | run file at ss_cold (190 s) |
    | line_match (30 samples, tt only) | about 55 | about 55 / jobs | run files (about 110 s a sample) |
    | powerup | about 10.5 | same | capture-logic notes (616 s analysis; 628 s at ss_cold) |
    | completion | 4.7 | same | first round (279 s) |
    | power | 7.6 | same | first round (457 s) |
    | code_fine | 17 (G=2), 19.2 (G=3) | 8.5 (G=2), 7.0 (G=3) | note 15 |
    | code_coarse | 13.9 (G=1), 18 (G=2) | 13.9 (G=1), about 9 (G=2) | note 19 |
    | burst | more than 90 | more than 45 | note 18 (calibrations 6.4 core-min; three sequences of more than 26 min each) |

    Without the burst (dead_zone at 6, code_fine 17 and code_coarse 18 at G=2): about 69 core-min a
    corner, 208 for the three corners, plus 55 for line_match: about 263 core-min, 33 minutes on 8
    cores if packed perfectly (longest single bench: code_coarse, about 9 minutes at tt).
    The burst adds more than 270 core-min and a critical path of more than 45 minutes a corner
    (toggle), so CI does not fit 60 minutes with the burst as it is: unmet.  The burst's time-out is
    35 minutes, code_fine's 15, code_coarse's 25 (signoff/guetra.toml); the burst will hit its
    time-out until its holds cost less (note 18, next steps).

## Whole converter, second cut: numerics and the bit latch

1. **The bit latch's setup race, and the time step that hid and showed it.** code_fine at tt read
   60, 62, 62, 62, 62, 92, 90, 104 for 2.37 to 118.71 LSB (fitted gain 0.39). A one-width deck
   (17.61 LSB, stage 2's trigger nodes saved, scratch run in build/diag, not kept) at the benches'
   0.25 ns largest step and ngspice's default trtol 7 put stage 2's trigger, bit, grant, latch
   closing and delayed closing all within 40 ps, in an order no circuit has (the delay gate's
   output before its input): the error control took 0.25 ns steps through the gates' edges. The
   same deck at trtol 1 resolved them: tp 103.32 ns, bitd 103.37, grant 103.47, e 103.56, latch
   closing 103.74, bq 103.53, and bit 5 read 0 as it should (it read 1 at trtol 7). With reltol
   5e-4 and chgtol 1e-16 as well the order and spacing held (tp to bitd 46 ps in both) and the
   64-unit line moved 0.65% later, at 4x the time (644 s against 154 s). Fix: the clear decks run
   at trtol 1 (benches/guetra_deck.py), the logic decks already did (XSPICE forces it). Before
   that the latch was also given margin: it closed on g1/g2 with 0.13 ns of setup at tt (read at
   the 2 ns step); it now closes on the held grant e or z through a dlygate4sd1, and bq follows
   bitd through the open latch, so the bit is no later.
2. **The residue generator's C-element stuck at ss_cold.** The handshake bench on real stages at
   ss_cold found cb at 0.45 V with a and b both low after a conversion: its keepers (0.42/1.0)
   balanced the two series PMOS at -40 C, 1.62 V. Fix: keepers at L = 4 (a scratch copy of the
   handshake deck then read no stuck node).
3. **The burst did not finish in 30 minutes, split or not.** With the capture logic acting, a
   microsecond of the whole converter cost over 5 minutes at tt; three sequences run side by side
   each ran 26 minutes unfinished. Cause (reading, and the harness table above: the logic deck's
   time points are 2.9x the clear deck's in the conversion window): every CLK edge made inside
   Icarus is an event that stops the analog solver, 200 a microsecond at 100 MHz, through the 3 us
   holds too. Fix: the bench wrapper clocks the logic at 25 MHz; the RTL's CLK_PERIOD_NS is a
   parameter from which the holds and the watchdog are counted, so their lengths in ns stay
   (84 cycles of 40 ns = 3.36 us against 335 of 10 ns); VALID comes 2 to 3 bench clocks after a
   capture, which no row reads. Third attempt, at 25 MHz (signoff sim burst at tt, GUETRA_JOBS=3):
   its coarse sequence (6.24 us, two coarse conversions) ran 15 minutes without finishing, so the
   clock was not the main cost: at trtol 1 (which XSPICE forces) a conversion itself costs 3 to 4
   minutes (completion at tt: 465 s for the calibration and one conversion). Open: the burst stays
   in CI with a 10-minute time-out and fails by it (signoff/pending, function_tt), until a
   conversion costs less.
4. **Eight whole-converter processes ran the machine out of memory.** Seven 2.6 GB ngspice runs
   beside line samples and small benches (about 23 GB) made the kernel kill one (dmesg: "Out of
   memory: Killed process ... ngspice"); the killed calibration left no LSB and its bench could not
   run its sequences. Fix: CI runs seven benches at a time with one ngspice process each
   (SIGNOFF_JOBS=7, GUETRA_JOBS=1 in the Makefile), at most about 19 GB of whole-converter runs.
5. **The handshake bench found no code after the hold grew.** Its pulses were placed for a 3 us
   reset hold; at 3.36 us (the bias's measured settling) the first pulses fell inside the hold and
   the code measures found nothing (the crossings' handshake runs, docs/long-runs.md). Fix: the
   pulses start at 3.7 us, 200 ns apart (the 25 MHz bench clock brings VALID 2 to 3 clocks after a
   capture), and the codes are read 190 ns after each start; at tt every check then met.
6. **Where a logic deck's time goes (fourth look at the burst's cost; measured, cause not found).**
   Scratch decks from benches/guetra_deck.py at tt (3,609 devices, trtol 1, one thread, `signoff
   sim` with a scratch configuration outside the repository; seconds include setup and operating
   point, about 30 s):

   | deck (1.5 us unless said) | time points | rejected | iterations | iterations a point | s |
   |---|---|---|---|---|---|
   | clear deck, CLR high throughout, 2 ns step | 763 | 0 | 1,524 | 2.0 | 36.5 |
   | clear deck, CLR released at 10 ns, no pulse, 2 ns step | 822 | 13 | 2,542 | 3.1 | 63.2 |
   | logic deck, reset hold only (CLR high from the logic), 2 ns step | 850 | 13 | 9,496 | 11.2 | 186.8 |
   | logic deck, 3.59 us: reset hold, CLR released at 3.42 us, TIN at 3.585 us | 3,855 | 524 | 93,875 | 24 | 1,504 |
   | kit buffers and the harness alone (no core), 2 ns step, plain ngspice | 811 | 9 | 1,744 | 2.2 | - |

   - Inside the reset hold the step is the 2 ns largest step (5 points every 10 ns), but each point
     takes about 11 Newton iterations against 2 in a clear deck with CLR high: the hold costs about
     0.12 s a nanosecond, 400 s for the 3.36 us hold. With the bench clock at 400 ns (a scratch
     wrapper), a hold still took 10 iterations a point (6,243 for 600 points), so the clock's events
     are not what costs the iterations. The harness on a few kit buffers costs 2.2 a point, so the
     harness alone is not it either: it is the harness and the core together.
   - Once the logic releases CLR, the armed, idle converter (TIN low; every saved pin flat) takes
     7 to 10 time points a nanosecond and about 57 iterations a point (1,567 points between 3.40
     and 3.60 us, about 75,000 of the run's 93,875 iterations, 524 rejected), where a clear deck's
     armed idle stays at the 2 ns step. So the burst's cost is set by the armed idle between the
     logic's CLR release and the next TIN (and inside a sequence, between conversions), not by the
     conversions. Which node holds the solver there is not found (no internal node was saved).
   - A larger step is no way out: the calibration's fine LSB read 0.97604 ns at a 2 ns largest step
     and 0.97093 ns at 10 ns (0.5%, edges move).
   - With the core's outputs (DONE, B6 to B0, OVR, BUSY) cut from the harness's adc_bridge (tied to
     VSS in a scratch deck with a 150 ns hold; 250 ns in all), the run cost the same (856 points,
     23,148 iterations, against 876 and 23,569 with them): the bridges' loads on the core's pins are
     not the cause either.
   Open (signoff/pending, function_tt): find the node or model that keeps the logic deck's solver
   busy (save the core's internal nodes in a short logic deck with a scratch short hold, and compare
   the harness's bridges one by one against timed sources), then rerun the burst.
7. **Every stage's weight was +0.26 LSB long: unit 1 behind a sharp edge (found by a trace of the
   whole converter; docs/notes-trace.md has the runs).** code_fine at tt read 62 for 64.0 LSB (error
   1.364 LSB, limit 1.0): stage 1 saw a weight of 64.25 LSB and each lower stage +0.21 to 0.27 LSB.
   Cause: a unit's delay depends on its input edge; unit 1 of every line was driven by the dummy
   driver's plain inverters (a sharp edge) and ran 168 ps long at fine (777 ps coarse), and the a
   path's copy had been trimmed against the chain that holds this excess, so the dead_zone bench's
   weight error (against that chain) could not see it. Fix: each line's dummy driver and the residue
   generator's a-path copy are guetra_unit cells (+14 devices a stage, 3,707 in the core). After:
   code_fine at tt 0.420 LSB (codes 2 17 33 48 64 79 100 119, gain 1.0051), dead_zone 0.191 ns,
   lsb_ratio 3.974; msb_match 0.543 LSB (limit 0.5, was 0.487): missed on this cut (seven more units
   in its paths and a new sample set), open in signoff/pending. Two cheaper a-path copies were tried
   in scratch decks and dropped: a starved inverter (+9 ps at tt, -148 ps at ff_hot fine) and a
   cascoded starved node (coarse moved 5 to 7 times as much as fine).
8. **The dummy-unit fix of note 7 failed completion in CI and was reverted.** `.ci/run` on a clean
   clone of ca65ed5 (41 min 7 s): completion exited with "OVR is set" at tt, ss_cold and ff_hot (the
   127-LSB input of the corner's own LSB read over range), msb_match 0.543; the rest as before.
   Cause not traced (likely: the calibration's LSB from stage 1's and stage 7's lines, s to dd, no
   longer holds the dummy unit each line now starts with, so 127 LSB of it overflow). The circuit is
   back to the cut before; the fix stays in git history (merge 8d69f1f) for the next attempt.
9. **The logic deck's cost was the dac_bridge on a kit buffer's gate (found; fixed in the harness).**
   Scratch decks at tt (benches/guetra_deck.py's logic deck, 3,609 devices, the capture logic built
   with a 100 ns bias settling so that its hold ends near 230 ns, no TIN pulse, 2 ns largest step,
   one thread; `signoff sim` with a scratch configuration in build/, not kept):

   | deck | span | time points | iterations | a point | s |
   |---|---|---|---|---|---|
   | logic deck as in the benches | 700 ns | - | - | - | over 1,800, stopped unfinished |
   | the logic replaced by timed sources (clr_raw PWL, rng_raw 0 V) on the same kit buffers | 700 ns | 477 | 1,261 | 2.6 | 40 |
   | as above, with an unconnected copy of the harness (XSPICE and Icarus running, reaching nothing) | 700 ns | 501 | 1,343 | 2.7 | 42 |
   | CLR from the logic, RANGE's path from a 0 V source | 400 ns | 339 | 1,071 | 3.2 | 37 |
   | RANGE's path from the logic, CLR from a PWL | 400 ns | 425 | 8,247 | 19 | 169 |
   | RANGE's path from a dac_bridge fed a constant 0 (no Icarus in that path) | 400 ns | 382 | 6,937 | 18 | 230 |
   | the same dac, through a 1 mOhm resistor | 400 ns | 373 | 6,509 | 17 | 201 |
   | the same dac, copied by a unity VCVS | 400 ns | 351 | 1,043 | 3.0 | 37 |
   | logic deck with both core outputs (clr, rng) copied by unity VCVSs | 700 ns | 489 | 1,499 | 3.1 | 34 |

   Every saved pin was flat in every row (RANGE within 2 mV of 0). So it is neither Icarus, the
   bench clock, nor the adc bridges: a dac_bridge output driving the kit buffer on the way to RANGE
   makes each time point take 6 times the Newton iterations, whatever drives the dac (why inside
   ngspice's XSPICE was not traced; the clr output did not show it on its own in these decks, but is
   copied the same way). Fix: benches/lib/capture_cosim.sp copies both outputs that reach the core
   by a unity VCVS before their kit buffers; the copy is exact, so the dac's 100 ps edges and the
   buffers' real edges and source impedance stay. The harness is bench code, outside the IP.
10. **The burst, measured at last: a unit's node m remembers the range and the last conversion.**
    With note 9's harness the burst ran to its end at tt (`signoff sim signoff/guetra.toml burst
    --corner tt`, GUETRA_JOBS=3: 834 s wall, 1,918 s of ngspice; the a-side NMOS still 0.42): zero
    sequence 64.0 -> 64, 63.693 -> 65, 64.307 -> 65, 200 -> 127 with OVR; coarse sequence 100.0 ->
    95, 37.3 -> 37; toggle sequence: no capture of the toggled pulse (the bench's RANGE request
    was a PWL ramp from 0 to the toggle time, so the core's RANGE went coarse at 1.7 us, inside the
    reset hold, which restarted; fixed: benches/guetra_deck.py's level_points steps it), 37.3 -> 37.
    code_error_lsb 3 against the nominal LSB, 2 failures. What the scratch decks showed (tt, saved
    stage nodes; `signoff sim` with a scratch configuration in build/, not kept):
    - Coarse 100 LSB (388.5 ns) in a logic deck: stage 1's line (d0 rising to d1 rising) took 259.1 ns
      at a 2 ns largest step and 256.2 ns at 0.25 ns; the same pulse in a clear deck took 250.0 ns and
      247.5 ns, and read 99. The bias was the same in both (vbn 0.64704 V, vbp 0.8633 V before the
      pulse), so the lines themselves ran 3.5% slow. The logic deck's operating point is fine (the
      bench holds RANGE low until 20 ns) and the logic sets coarse at 140 ns; the clear deck's
      operating point is coarse.
    - A unit's m (between the cascode and the switch) is charged at idle only from above, by the
      cascode from a, towards vbp - Vt, and nothing pulls it down while the switch is open. After
      fine (vbp 1.19 V) it keeps fine's higher level in coarse (vbp 0.86 V) until the unit fires; at
      the switch's closing that extra charge must leave through the starvers first, so each such
      unit starts late. A fired unit's m restarts low and climbs back slowly (the cascode's current
      falls off near vbp - Vt), so the next conversion 500 ns later sees a different m: in fine the
      64-LSB zero read 64 from the operating point and 65 for 63.693 and 64.307 LSB right after.
      This is read from the unit's topology and these figures; m itself was not saved.
    - Attempt 1 (scratch, not kept): a 12th device joining m to s while clr is high, so that every
      clear draws m to the fired level. lsb_ratio at tt moved from 1.0266/4.0835 ns (ratio 3.978) to
      1.0117/4.1177 (4.070): m's level at the start now depends on the time since the clear (5 ns in
      that bench), which is a memory of its own.
    Open (signoff/pending, function_tt and function): m must start every conversion at one level
    whatever the range, the last conversion or the time since the clear. The switch on a's side (m and s
    at 0 V at idle) was tried in the unit's first round and collapsed a's window (unit, item 10), so the
    way left is m set from a bias node (a replica of vbp - Vt) during the clear; it changes the unit's
    charge-sharing step and so the ratio and the LSB.
11. **Two bench faults the measured burst showed (fixed).** (a) A second run at tt (after the RANGE
    steps and the 0.46 um NMOS) voided itself: the toggle sequence's log had "Error: time reversal
    (3.78e-06->3.779950981e-06) in Icarus Shim VPI!" twice: ngspice rejected a step at a bench clock
    edge after Icarus had moved to it, and stepped back 49 ps, over the 10 ps tick. Fix: the RTL and
    the bench wrapper at `timescale 1ns / 100ps`, so a step back under one 0.1 ns tick passes (the
    shim prints only past one tick); the third run (b3) had none. (b) The judge gave each VALID to the
    last pulse started 50 ns before it, which held at the product's 100 MHz clock; at the bench's
    25 MHz VALID comes up to three clocks (120 ns) after DONE, after the after_ack pulse (20 ns after
    ACK) had started, so the toggled pulse read "0 captures" and the ignored after_ack pulse "read 40
    with VALID, a wrong code" (its predecessor's code). Fix: each capture is placed at the DONE rise
    that made it (benches/guetra_meas.py, captures_at_done, with tests), and a VALID with no DONE
    within three clocks fails. The third run judged again by the fixed code (scratch, from its
    records): zero 62, 65, 65, 127 (OVR); toggle 40, ignored, 36; coarse 96, 37: one failure (fine
    63.657 ns reads 65 where 63.957 ns reads 62) and a code error of 4 LSB (coarse 401.0 ns reads 96),
    both from note 10's memory of m. The run itself cost 3,050 s of ngspice (1,257 s wall, three at
    once, beside two other workers' runs; 1,918 s on a quieter machine for b1).
12. **Completion's OVR after the dummy-unit fix, traced; the weight's margin (branch trace2).** Schematic
    runs, `signoff sim signoff/guetra.toml BENCH --corner C` unless said; dead_zone's weight_err_ps is
    now taken against 8 unit slopes (units8_ns), as in note 7.
    - *Attempt 1 again (975c954, the dummy-unit lines and a-path unit of note 7):* completion at tt read
      code 127 with OVR (LSB 0.98060 ns, 481 s, 3,707 devices); line_match 0.5434 LSB (limit 0.5, the
      same 30 samples as in CI: the netlist is the same, so the draw is). A trace of the whole converter
      (scratch clear deck from benches/guetra_deck.py, every stage's din, s, a, b, dd, pos, neg, z, e
      saved, tt; not kept) at 127.0 and 126.5 LSB: the weights each stage saw, (b - din rise) - (a - din
      fall), were 63.941, 31.939, 15.943, 7.928, 3.855, 1.946, 0.930 LSB (about -0.06 each, stage 5
      -0.15), and each residue was the input less that weight to 0.01 LSB. At 127.0 every event was
      positive; at 126.5 stage 7 read a zero. **Both read code 127 with OVR: OVR is the AND of the seven
      bits (guetra_core), and a zero sets its bit, so code 127 always reads OVR.** The completion bench's
      127-LSB input must therefore read 126 or 125, so the code-127 threshold must sit above 127 LSB at
      every corner. The dummy-unit fix made the weights exact (a little short), which put that threshold
      near 126.4 LSB at tt; before it, each weight was +0.26 LSB long and the threshold near 128.8.
    - *msb_match:* the dummy unit in each line puts six more units in line_match's path B and one in path
      A (135 unit variances against 128, +2.7% in sigma) and a new draw of all 30 samples. Any change to
      the lines' netlist redraws the samples; main's lines read 0.487. So the weight is trimmed in the
      residue generator only, and the lines stay as on main.
    - *A proportional margin is not possible:* the benches' LSB is the lines' own slope (stage 1's and
      stage 7's lines, s to dd), so lengthening every line in proportion moves the LSB with it. What can
      be left is a fixed excess d a stage; the code-127 threshold is then near 127 + 7d less the dead
      zone, and the best fit sees d as an error that depends on the code's bits (a model of the stages
      with d = 0.1 to 0.14 gave 0.3 to 0.4 LSB; it reads about 0.3 LSB below the converter's figures).
    - *Attempt 2 (30bf4f0): main's lines and r1, r2; r2's PMOS 0.42/0.25 (was 0.9/0.15).* dead_zone
      weight_err_ps: +123 at tt, -28 at ss_cold, +56 at ff_hot (main's 0.9/0.15: +282 at ss_cold, +175 at
      ff_hot; +267 at tt in notes-trace; 0.6/0.15 +276, 0.45/0.15 +243 at tt). completion at tt: code
      126, t_done 7.072 ns, LSB 0.97953 ns, 3,609 devices. code_fine at tt: **0.6563 LSB** (gain 0.99488,
      offset +0.136; codes 3 17 33 48 64 79 100 118). Not taken: r2 is a gate, and the excess it trims
      (unit 1 behind the sharp edge, about 0.17 unit) scales with the unit, so the trim moved 2.1 times as
      much at ss_cold as at tt and left the weight short there.
    - *A softer edge into unit 1 (scratch variants):* the lines' dummy driver's second PMOS 0.9 and 0.6
      (r2 the same) moved the chain c0 to dd by -4 and -15 ps at tt (7.3206 ns): a gate's edge is slow at
      its end, a unit's at its start, and unit 1's excess hardly moves. Dropped.
    - *Attempt 3 (4457755): axm falls through a starved, cascoded branch (cascode 1.8/0.18 on vbp, lvt
      switch 0.84/0.15, starver 5.4/1.8 on vbn, about 12 uA fine),* so that the trim scales with the
      unit. dead_zone weight_err_ps +172 at tt, +126 at ss_cold, +64 at ff_hot; completion met at ss_cold
      (7.655 ns, LSB 1.0123 ns, 3,623 devices) but read OVR at ff_hot. The lines ran 3 to 6% slower in
      the dead_zone bench with the branch on vbn and vbp (units8_ns 7.302 against 7.011 at tt) although
      no branch fires while the line runs: cause not found. Dropped.
    - *Why no trim holds every corner here:* main's weight excess in dead_zone's LSB is about 0.31 at tt,
      0.29 at ss_cold and 0.20 at ff_hot. completion needs, as far as these runs show, more than about 0.07
      at ff_hot (0.07 read OVR, 0.20 did not) and code_error_fine_tt needs at most about 0.2 at tt (0.14
      read 0.656, 0.31 read 1.364). A gate trim moves ss_cold about twice and ff_hot about 0.8 times as
      much as tt; a trim that scales with the unit moves all three alike. Neither closes the 0.1 spread
      between tt and ff_hot that main's excess already has.
    - *Attempt 4 (04d85f3, r2's PMOS 0.42/0.18), and where ff_hot's margin went:* dead_zone
      weight_err_ps +204 at tt, +99 at ss_cold, +111 at ff_hot (dz_ns 0.1875, 0.278, 0.150). completion
      met at ss_cold (code 126, 8.839 ns) but read OVR at ff_hot (code 127). The trace at ff_hot (127 LSB,
      LSB 1.02476 ns) showed weights of 64.017, 32.007, 16.039, 7.994, 4.026, 2.006, 1.014 LSB: only
      +0.01 to +0.04 LSB in the converter where the stage-8 bench reads +0.13 (its LSB is 0.884 ns, the
      converter's 1.025: the bench's bias is not loaded as the converter's is). Stage 7 took 0.879 LSB
      against 1.014, a negative event 0.135 LSB wide, and still granted z (neg at 163.341 ns, z at
      163.873: the zero zone is wider than the dead zone), so its bit was 1, the code 127 and OVR set.
      code_fine at tt on this cut: **0.7483 LSB** (gain 0.99223, offset +0.290; codes 3 18 33 47 64 79
      100 118; 1,666 s).
    - *Fix (86cb513): OVR as the architecture defines it, every event positive.* The glue's OVR gate ANDed
      the seven bits only; stage 7's bit is 1 for a positive event or a zero, so e7 (an event, not a zero)
      is the eighth input (and3 to and4, 3,611 devices). A 127-LSB input whose stage 7 reads a zero is now
      code 127 in range; an input over 127 LSB still ends with e7 and OVR. With it, on 04d85f3's trim:
      completion at ff_hot met (code 127, OVR 0, 5.023 ns), at ss_cold met (8.873 ns).
    - *Figures of the candidate (86cb513: main's lines, r2 0.42/0.18, the OVR gate with e7; 3,611
      devices), schematic, branch trace2:* completion met at tt (code 126, 6.505 ns, LSB 0.97952 ns),
      ss_cold (code 126, 8.873 ns, LSB 1.0153) and ff_hot (code 127, OVR 0, 5.023 ns, LSB 1.0248).
      code_fine: 0.7483 LSB at tt (gain 0.99223; run on 04d85f3, the same circuit before the OVR gate,
      which no code reads) and 0.7483 at ss_cold (the same codes 3 18 33 47 64 79 100 118, gain 0.99223,
      offset +0.290; 1,780 s). line_match at tt 0.4875 LSB (30 samples; the lines are main's, so the
      draw is main's). dead_zone 0.1875 / 0.278 / 0.150 ns at tt / ss_cold / ff_hot (on 04d85f3's
      resgen, which the OVR gate does not touch). lsb_ratio 4.0486 at ss_cold, 4.0462 at ff_hot. Not run:
      code_fine at ff_hot, code_coarse, power, handshake, burst, and code_fine at tt on 86cb513 itself.
      Open: the stage-8 bench's weight error does not predict the converter's at ff_hot (+0.13 against
      +0.01 to +0.04 LSB); the weights' margin is a gate trim and moves 2 to 2.4 times as far at ss_cold
      as at tt.

## OVR's weight-1 check, the burst and CI time, third cut (W5, W6)

Schematic runs (no layout key: every stage is its schematic with estimated wire loads), `signoff sim`
at tt from the worktree, trtol 1, one thread a process, at most three of these processes at once, on
a machine shared with other runs (4 to 9 ngspice processes in all). The unit is main's (node m still
floats at idle, W2), and the weights are still main's, long by design (r2 0.42/0.18).

### OVR from 128 LSB: a weight-1 stage behind stage 7 (W6)

1. **What failed.** OVR was "every event positive" (the seven bits and e7), so every input from 127 to
   128 LSB read over range, and the weights had to stay long (about +0.1 to +0.3 LSB a stage) so that
   completion's 127-LSB input ended stage 7 with a zero or a negative event (second cut, note 12).
   Cause: with every event positive the residue after stage 7 is w - 127 LSB, anywhere in 0 to 1 LSB for
   an in-range 127, and nothing looked at it.
2. **Fix (spice/guetra_core.spice).** An eighth stage, guetra_stage1 (xs8), on stage 7's residue d7:
   bin = bit0, clear CLR, kill k7 (a zero before it holds it clear, as the others), its residue d8
   dropped. With every event positive bit0 = 1, so stage 8's bit (bit8) is "not a negative event":
   1 when d7 is 1 LSB or more (a positive event or a zero), 0 below. OVR = allpos AND bit8, where allpos
   is the old gate (and4, and4, and2 of the seven bits and e7). So OVR flags w >= 128 LSB, and an input
   between 127 and 128 LSB reads 127 without OVR. Stage 8 is matched to stage 7 (the same cell, the same
   line), so its threshold sits 1 LSB above stage 7's, with the same dead zone.
   - DONE waits for stage 8 only when OVR depends on it: guetra_done's e7 input takes t7 = mux2(allpos ?
     (z8 | e8) : e7 delayed). allpos rises after e7 through stage 7's bout gate (a21o), and4 and and2,
     about three gate delays; e7 reaches the mux through two dlygate4sd3 (0.37 to 0.41 ns each at tt,
     0.30 at ff_hot, from guetra_done's notes), so the mux's A0 is still low when its select rises and
     t7 has no runt when every event is positive. One dlygate4sd3 was about as slow as the allpos path
     (reading the gates' delays), so two. Every conversion that ends on e7 has DONE about 0.8 ns later
     for it.
   - OVR settles about 0.3 ns after z8 or e8 (stage 8's a21o, and2, buf_2); t7 rises about as late (or2,
     mux2), and DONE comes guetra_done's bundling delay (at least 1.2 ns) after t7.
   - Clear: idle7 AND idle8 (and2) goes to guetra_done's idle7 input, so DONE falls only once stage 8 is
     idle too. guetra_done's ports are as architecture.md lists them; its e7 and idle7 inputs now carry
     t7 and idle7 AND idle8 (its comment says so; architecture.md's text still says e7 and idle7).
   - d8's load: inv_2 (gate width 3.3 um against the 2.9 um that a residue generator's din reaches: i0
     0.5 + 1.0, the s latch 1.0 + 0.42); it replaces the inv_1 that stood for stage 8 on d7. New
     estimated wire loads: d7 and k7 3 fF (glue nets between stages, as d1 to d6), z8, e8, bit8, t7 and
     allpos 5 fF (as the z and bit nets).
   - Cost: the core went from 3,611 to 3,943 kit device instances (+332: the stage 284, the glue 48),
     peak memory 2,918 MiB (2.68 GB before: +9%), completion's run 358 s at tt. A cheaper check (one
     latch sampling d7 at a 1-unit line's end) was not tried: it would need its own dead-zone and
     matching work, where the stage is the one already measured.
3. **completion at tt** (`signoff sim signoff/guetra.toml completion --corner tt`): code 126, OVR 0,
   t_done 7.396 ns (limit 300), LSB 1.00735 ns, devices 3,943, sim_s 358.3, peak_mb 2,918. Met.
4. **127.5 and 128.5 LSB fine at tt:** see note 12 of this section (a clear deck of the code benches'
   machinery, the check's nodes saved).
5. Not run on this circuit: completion at ss_cold and ff_hot, code_fine, code_coarse, power (stage 8
   runs its 1-unit line and logic on every conversion that ends on an event in stage 7, so power rises a
   little; not measured), line_match, dead_zone (their decks hold no core), handshake.

### The burst and CI time (W5)

6. **signoff's order.** signoff starts benches in the order of the specification's rows, not the
   configuration's: a scratch configuration (build/, not kept) of three command benches whose rows
   named them in an order unlike both the file's and the names' ran them in the rows' order, each at
   its corners before the next. In the locked signoff/guetra.limits.toml the function rows come after
   code, dead_zone, msb_match (30 samples), completion and power, so CI starts the burst once those are
   dispatched: 30 minutes in on f12edb1. The project can't reorder locked rows, so the configuration's
   comment now says this, and the burst is made short instead.
7. **The plan (benches/guetra_jobs.py, read by the Makefile; tests/test_jobs_plan.py).** procs =
   floor((MemTotal - 3 GiB) / 2.9 GiB) whole-converter processes fit the memory (2.9 GiB: this cut's
   2,918 MiB peak; 3 GiB for the system, the stage-8 configuration's job, Icarus and Python).
   SIGNOFF_JOBS = min(procs, cores - 1) (all cores under 4), each job one ngspice process at a time, so
   any mix of benches fits; GUETRA_BURST_JOBS = min(3, procs, cores - 1); GUETRA_JOBS = 1 for the code
   benches (a further process pays its own calibration, about 260 s at tt). On 8 cores and 23.4 GiB:
   7, 3, 1: at most 7 x 2.9 = 20.3 GiB of whole-converter processes from signoff's jobs. The burst's
   first process starts as any job's does; each further one only when /proc/meminfo's MemAvailable holds
   two whole-converter processes (the new one and one that signoff may start meanwhile) and fewer
   ngspice processes run than cores, checked under a machine-wide lock (/tmp) that each start holds for
   60 s while its process grows (it reached 2.98 GB within 19 s at tt). So the extra processes use the
   memory and cores that signoff's jobs leave, mostly late in CI when the burst runs; where no room
   comes, the burst runs one process after another as before. On 2 cores: 1, 1, 1.
8. **The burst's own schedule (benches/burst.py).** Work items on GUETRA_BURST_JOBS threads: the two
   calibrations first, then the sequences, each as soon as the calibrations of its ranges are done, the
   one with most pulses first (a sequence costs about 150 to 230 s of ngspice a pulse at tt, holds
   included: zero 4 pulses 910 s, toggle 3 728 s, coarse 2 675 s; ranking by record length, as first
   written, would have put zero last). Each sequence's codes are printed as it ends (`make` shows them
   then), and the bench prints wall_s. Merge: `sequence toggle after zero` in tests/cases/burst.txt
   (toggle tests a RANGE request inside a fine conversion and what follows, which needs no reset of its
   own; zero and coarse test the first conversion after a reset in their range, so they keep theirs).
   With fewer processes than sequences the burst runs toggle behind zero's pulses from zero's reset
   (one process setup, one operating point and one 3.36 us reset hold saved); with three, each keeps
   its own record, since the longest record, not the sum, then sets the wall time. Every case is kept,
   and what a bench measures is unchanged.
9. **Burst at tt with this schedule** (`signoff sim signoff/guetra.toml burst --corner tt --out
   build/ovr/burst_tt`, GUETRA_BURST_JOBS=3): wall time 1,171 s (19.5 min; signoff's own 19 min 32 s),
   3 processes at once, sim_s 2,871 s (calibrations 261 and 298 s, zero 910, toggle 728, coarse 675),
   peak 2,940 MiB a process (3.01 GB resident by /usr/bin/time), 3,943 devices. LSB 0.99845 ns fine,
   3.99767 coarse. Codes: zero 64.0 -> 63, 63.7 -> 65, 64.3 -> 65, 200 -> 127 (OVR); toggle 40.5 -> 40
   (fine, RANGE asked coarse inside it), after_ack 20.5 coarse ignored (TIN 38.5 ns after the CLR
   rise), 37.3 coarse -> 36; coarse 100.0 -> 95, 37.3 -> 37. failures = 1 (63.601 ns reads 65 where
   63.901 reads 63), code_error_lsb = 4.0 (coarse 399.8 ns reads 95). Both are W2's memory of the unit's
   node m, as on main (b3 read 4 LSB and one failure of the same kind); they are not mended here.
   function_tt and function stay unmet. Against the second cut's 1,918 s of ngspice (b1, 3,609 devices,
   quieter machine) this run cost 2,871 s: the core is 9% larger and the machine carried 4 to 9 ngspice
   processes. The critical path was the fine calibration then zero (261 + 910 s).
10. **CI's ngspice time (benches/ci_cost.py, tests/test_ci_cost.py).** .ci/run prints the machine's
    cores, memory and plan first, and after `make test` the sum of the ngspice time under
    build/signoff/NAME for every configuration: for whole-converter benches the elapsed time of each
    ngspice process from its /usr/bin/time report (what sim_s sums), for plain decks run by signoff the
    time from run.sp's write to run.log's last write. Not summed: runs with no timed ngspice (Icarus),
    layout tools, and runs signoff makes outside those folders. It then prints its wall time. A sum that
    can't be read fails CI. `.ci/run` was not run on this cut (over an hour); an estimate from the
    second cut's figures scaled by this cut's +9% per conversion: about 380 core-minutes (the burst 3 x
    about 48, code_fine 3 x about 27, code_coarse 3 x about 15, line_match about 55 at tt, completion 3 x
    6, power 8, dead_zone 3 x about 5), so 200 core-minutes is not reached by scheduling: it needs a
    cheaper conversion (fewer device instances or fewer time points). With 7 processes busy the floor is
    about 380 / 7 = 54 minutes; the burst, started about 30 minutes in with 3 processes, should end
    about 20 to 25 minutes later at tt (longer at ss_cold), so the goal of 60 minutes is near but not
    shown.

### make carries (W6)

11. `make carries` (outside CI): benches/extra/guetra_carries.toml, benches carries_fine64,
    carries_coarse64, carries_fine32, carries_fine96 (62 to 66, 62 to 66, 30 to 34 and 94 to 98 LSB of
    the corner's own LSB, steps of 0.2 LSB, 21 widths each) at tt and ss_cold, SIGNOFF_JOBS benches at a
    time. benches/carries.py reuses benches/code.py's run_group (calibration, then separate conversions
    from their own operating points in one process, GUETRA_JOBS processes a bench) and prints each code
    and OVR, each transition (midway between the two widths around it), each code's width, the widest
    and narrowest, and failures (codes going down, codes missing, OVR at 127.5 LSB or under, or missing
    from 128.5 LSB up). Its measures are in benches/guetra_meas.py with tests (tests/test_carries.py).
    `make carries-short` runs fine across 64, 63.0 to 65.0 LSB, at tt; its result is in
    docs/long-runs.md. The full sweep (168 conversions, about 5 to 6 core-hours) is left for the final
    circuit.
12. **The OVR check at 127.5, 128.5, 129.0 and 130.0 LSB fine, tt** (scratch clear decks written by
    benches/guetra_deck.py, one calibration then a separate conversion a width, with e7, e7d, allpos,
    t7, z8, e8, bit8, bit0, OVR and DONE saved; `signoff sim` with a scratch configuration in build/,
    not kept; LSB 1.00735 ns, 663 and 703 s for two widths each):

    | width, LSB | code | OVR | stage 7 / stage 8 | e7 | allpos | e7d | z8 or e8 | bit8 | t7 | OVR rise | DONE |
    |---|---|---|---|---|---|---|---|---|---|---|---|
    | 127.5 | 126 | 0 | negative / (runs, not waited for) | 163.221 | - | 164.000 | e8 164.091 | 164.229 | 164.125 | - | 165.998 |
    | 128.5 | 127 | 0 | positive / negative | 163.521 | 163.957 | 164.297 | e8 164.778 | - | 164.974 | - | 166.841 |
    | 129.0 | 127 | 1 | positive / zero | 163.530 | 163.966 | 164.304 | z8 | 165.320 | 165.420 | 165.463 | 167.291 |
    | 130.0 | 127 | 1 | positive / positive | 163.525 | 163.963 | 164.299 | e8 165.236 | 165.373 | 165.434 | 165.515 | 167.305 |

    (times in ns.) The check works: OVR only where stage 8 found d7 of 1 LSB or more, code 127 below it
    with no OVR, and OVR settled 1.79 to 1.83 ns before DONE (bundling margin >= 200 ps: met). allpos
    rose 0.436 ns after e7 and e7d 0.34 ns after allpos, so the mux saw no runt; one dlygate4sd3 (about
    0.39 ns) would have lost that race by about 0.05 ns, so the second gate is needed. DONE waited for
    stage 8 only where allpos was set (127.5 LSB: t7 from e7d). What the weights still do: 127.5 LSB
    reads 126 and 128.5 LSB reads 127 without OVR, so with main's long weights (r2 0.42/0.18, about +0.1
    to +0.2 LSB a stage at tt) the code-127 threshold is above 127.5 LSB and OVR's between 128.5 and 129.0
    LSB; the check itself adds nothing to that. Once the weights are exact (to +/- 0.02 LSB) both
    thresholds move to 127 and 128 LSB, one LSB apart; not run here. Not measured: the margins at
    ss_cold and ff_hot (the delay gates and the allpos path are kit cells that scale alike).
13. **A carry sweep was killed by the kernel for memory (design failure of the machine's load, not of
    the circuit).** `make carries-short` with GUETRA_JOBS=2 (two 2.99 GB processes) beside this section's
    trace and other runs on the machine (line_match samples of 1.24 GB each, lsb_ratio runs): dmesg
    "Out of memory: Killed process ... (ngspice)" three times, both carry processes among them; the
    bench failed (exit 137 reported). Cause: code benches start every process at once
    (gd.parallel), with no look at the memory, and the machine's other users filled it. Fix for CI:
    GUETRA_JOBS stays 1 there, so each signoff job is one process, which the plan's SIGNOFF_JOBS bounds;
    only the burst's further processes start beyond that, and only with room in /proc/meminfo.
    `make carries` runs SIGNOFF_JOBS benches of one process each by default. The short sweep was run
    again (note 14).
14. **`make carries-short` at tt** (GUETRA_JOBS=3; docs/long-runs.md has the table): 63.0 to 63.4 LSB read
    62, 63.6 and 63.8 read 63, 64.0 and 64.2 read 64, 64.4 to 65.0 read 65; codes 63 and 64 are 0.4 LSB
    wide (+/- 0.2), no code missing, no OVR; sim_s 2,545.7 s in three processes (about 120 to 150 s a
    fine conversion, 260 s a calibration), peak 2,920 MiB. The narrow codes around 64 are W6's weights
    (long weights and stage 2's short one), which this cut does not touch. On the way, equal code widths
    differed in their last float bits and the widest picked the higher code: code_widths now rounds to
    1e-6 (test added).

Open after this cut (what was not run or not done): `.ci/run` on this cut (its wall time and the
summed ngspice time are therefore not measured; the estimate of note 10 says the 200 core-minute aim is
not reached by scheduling); the burst at ss_cold and ff_hot; completion at ss_cold and ff_hot and
every code and power row on the core with the OVR stage; the full carry sweep; the 128-LSB threshold
with exact weights.

## Stage logic with wire loads, the dead_zone bench and exact weights, third cut (W1, W3, W6)

Runs are `signoff sim signoff/guetra.toml dead_zone --corner C --out build/logicw/RUN` on the schematic
(main's unit and bias), one ngspice thread, unless said; scratch decks were plain ngspice runs of a
copy of a signoff run's deck in build/logicw/scratch (not kept).

1. **Wire loads (W1).** guetra_resgen, guetra_trig and the stage glue (guetra_stageW) carry a capacitor on
   every net they drive: 3 fF on each net inside a gate or between neighbouring gates, 12 fF on the long
   nets a, b, se (resgen), e, z (trig) and clri (stage). These are the budget that the redrawn logic
   block must meet (architecture, wire loads; W4), not an extraction. A net's load sits in the file of its
   driver only (pos, neg, a, b are counted in resgen, clri in the stage), so nothing is counted twice.
   Two hazards: s is budgeted as a local net, which holds only if the redrawn stage puts the line's dummy
   driver beside the s latch (in the second-cut drawing it is at the far end of the line, about 110 um
   away); and ax, ay must carry the same wiring as s, dd (their copies in the a path) or the weight moves.
   No MOSFET was added for wiring; capacitors are not counted as devices.
2. **Weights exact by construction (W6, R10).** Each line's dummy driver is a guetra_unit (it was two
   plain inverters, note 7 of the second cut), and the residue generator's a path holds a guetra_unit
   driven by ax as the line's driver unit is by s (XRU), loaded by a second unit with its output open
   (XRL) and a copy of the idle sense, as dd is by the line's dummy load unit and the stage's idle sense.
   r1, r2 (the trimmed inverter copy) and the gate copy of the load unit's input (rln, rlp) are gone.
   The load copy is a real unit, not the gate copy of note 7, so it stays right when the unit is
   redesigned. Cost: +7 devices a line, +16 a residue generator, +23 a stage, 3,611 -> 3,772 in the core
   (count by benches/guetra_deck.py's count_devices on the core's files). guetra_resgen gains the ports
   vbn, vbp (before VDD).
   - *Attempt 1 (i0 as on main, 0.5/1.0), dead_zone at tt (dz_tt_a1):* weight error -39.8 ps fine
     (-0.040 LSB), -18.7 ps coarse. A scratch deck with every node of both paths saved (tt, w = 10 ns)
     split it: the s path (din rise to s) 128 ps against the a path (din fall to ax) 155 ps: the
     inverter i0 that only the a path has is 47 ps, and a1's 1.4x width took back only 20 of them; the
     units' share was -13 ps (the heavy load on dd and ay: +157 ps on a unit with a unit's input edge,
     +170 ps on the driver-copy unit with a sharp edge); the latches agreed within 1 ps. The same deck at
     ss_cold: -12 ps of logic, -21 ps in all; at ff_hot: -17 ps of logic, -9 fine, +84 coarse.
     Dropped for attempt 2.
   - *Attempt 2 (kept): i0 at 1.0/2.0.* The two paths start from the two edges of din (rising for s,
     falling for a), so no gate copy can cancel i0; a stronger i0 is a logic-against-logic trim that
     tracks over corners far better than r2's trim of a unit's excess did. Scratch: the a path minus the
     s path -1.5 ps at tt, +0.1 ps at ff_hot, -19 ps at ss_cold (the a path faster there).
   - *Tried and dropped (scratch):* the b latch reading the line's load unit's output and the a latch
     XRL's (the load units moved into the timed paths, so dd and ay each carry a plain unit's load): the
     errors were the same within 7 ps (fine -17.7 / +8 / +6 ps, coarse +9 / +10 / +107 ps at tt / ss_cold
     / ff_hot) and the stage would be a unit slower. It showed that the +84 to +107 ps at ff_hot coarse is
     not the load: the a path's driver-copy unit, which fires after the line, ran 107 ps (2.4%) faster
     than the line's driver unit, which fires first. That is the unit's memory of the units fired before
     it (V3, W6's line kick), which is the unit's to remove.
   - *The weight taken where it is decided:* the bench now measures each range's weight twice: first with
     a 2 ns (fine) or 8 ns (coarse) after b, then with the din width set to that first figure, so that a
     and b come together as at a threshold of the converter. At ff_hot coarse this read +66 ps where the
     first figure read +84 (scratch, on attempt 1's circuit).
3. **The dead_zone bench (W3).** (a) Its bias carries the rest of the converter's idle units
   (benches/lib/guetra_bias_load.sp): 155 units in the converter now (127 line units and four units a
   stage: the line's driver and load, the a path's two), less the 14 in the deck, n = 141 (n = 125 was
   right for main's 134 units and the 9 in main's deck). (b) The look: the grant, the bit and the
   triggers are read at the second event at the a/b latches + 3.4 ns + three stage delays, the earliest
   that DONE could come in the converter for stage 4 (stages 5 to 7 passing the residue's end on, then
   stage 7's decision and guetra_done's four-gate bundling delay). The stage delay is this stage's own
   pass delay in this run (run 0: din fall to dout fall with a second), so the look scales with the corner
   and with a drawn stage; a grant later than the look counts as a failure (no_grant_points). (c) The
   clear is taken 0.2 ns after the look (ACK after DONE) and held to the run's end, 10 ns later; the bench
   measures when idle comes back (idle_max_ns) and counts a point whose idle never comes back
   (idle_fail). (d) It prints weight_err_fine_ps, weight_err_coarse_ps and both in LSB of their range;
   weight_err_ps is the fine figure, as before. (e) The checks' counts are printed always, the measured
   figures only when every measure they rest on succeeded, dz_ns only when the stage passed its checks.
4. **Figures, attempt 2 (commit 9b6d40b + 3caa7a3), schematic with the wire loads:**

   | corner | run | dz_ns | trig_margin_ps | weight_err fine ps (LSB) | coarse ps (LSB) | LSB fine / coarse ns | stage_delay_ns | idle_max_ns | resid_err_ps |
   |---|---|---|---|---|---|---|---|---|---|
   | tt | dz_tt_a2 | 0.284 | 170 | -10.8 (-0.011) | +0.2 (+0.000) | 0.9923 / 3.9753 | 2.81 | 1.76 | 33.7 |
   | ss_cold | dz_ss_cold_a2 | 0.425 | 192 | +11.4 (+0.011) | -1.5 (-0.000) | 1.0513 / 4.2368 | 3.70 | 2.92 | 47.2 |
   | ff_hot | dz_ff_hot_a2 | 0.225 | 164 | +9.3 (+0.009) | +82.8 (+0.019) | 1.0373 / 4.2875 | 2.46 | 1.32 | 24.9 |

   At every corner: 68 sweep points, one of z and e at each, no bit error, no kout runt, no hang, no
   point without a grant by the look (9.09, 10.39, 8.62 ns after the second event), idle back at every
   point. The look at tt is 9.09 ns (pass delay 1.90 ns). Attempt 1 at tt (dz_tt_a1) had the same checks
   clean, dz_ns 0.263, margin 183 ps.
   - The wire loads moved the trigger margin from main's 64 to 73 ps to 164 to 192 ps (the 3 fF on the
     filter's nets slow its long-L stage more than the next stage's s latch), so the filter was not
     touched. They also widened the dead zone: 0.284 ns at tt against main's 0.188 (architecture target
     0.30 at tt, 0.6 at every corner: met, with little room at tt), and the zero zone to 0.64 ns at tt.
   - Every weight is within the architecture's +/- 0.02 LSB, but ff_hot coarse (+0.019 LSB) only just:
     that is the unit's memory of the units fired before it (item 2), not the copy.
   - Stage delay (second event to the grant or to dout's fall) 2.81 ns at tt and 3.70 ns at ss_cold,
     against the architecture's 3 ns: the a path now holds a unit (about 1.1 ns fine, 4.4 ns coarse),
     and the wire loads slow the logic. The residue width error is 47 ps at ss_cold (budget 50).
5. **The same deck on an extracted stage.** The deck's probes are the stage's ports and the nets a, b,
   dd, c0, the unit taps and tp, tn, as in the schematic. This cut's netlist can't be drawn by the
   second-cut script (item 6), so the deck was run on the second cut's drawn stage in a scratch copy of
   main (build/logicw/ext_test: main's tree, this deck with the next stage's residue generator at main's
   12 ports and n = 125; `signoff sim signoff/guetra_stage8.toml dead_zone`, extracted layout): at tt every
   check clean (68 points, no bit error, hang, idle failure or missing grant; idle back within 2.12 ns,
   look 10.48 ns after the second event), dz_ns 0.378, trig_margin_ps 270; its weight error +0.42 LSB
   fine and +0.35 coarse is main's drawn line (plain-inverter driver, r2's trim, LSB 1.33 ns). At ss_cold
   and ff_hot (same copy): every check clean as well, dz_ns 0.578 and 0.294, trig_margin_ps 402 and 239,
   idle back within 3.61 and 1.55 ns, look 16.86 and 9.51 ns after the second event (the drawn logic's
   pass delay is 4.49 ns at ss_cold). With main's bench the same drawing withheld dz_ns at tt and ss_cold
   (W3: idle_fail 68, no grant at 1.9 ns). Runs build/logicw/ext_test/build/ext_tt, ext_ss_cold,
   ext_ff_hot. The deck there was not the committed one (the next residue generator's ports and n), and
   the drawn stage is main's, so these say only that the look and the clear work on a drawn stage.
6. **What this cut breaks elsewhere (not mended here: not this block's files).** (a) `make layout` fails:
   layout/guetra_lib.tcl's spice_devices reads a capacitor line as a subcircuit call ("couldn't open
   spice/12f.spice"), and the script draws the line's driver as two inverters and can't draw the
   residue generator's two units. (b) signoff's LVS refuses a schematic with capacitors: a scratch copy
   of main with only `Cw_se se VSS 12f` added to guetra_resgen and the parser taught to skip C lines drew
   and extracted, and `signoff run signoff/guetra_stage8.toml --only lvs` failed with "the schematic holds
   ideal elements, which can't be drawn: xrg/Cw_se" (build/logicw/lvs_test). So the estimated wire loads
   and the drawn stage's LVS can't both stand on the same schematic files as they are. (c)
   benches/lsb_ratio.sp instantiates guetra_resgen with main's 12 ports (XNF, XNC): it needs vbn_f,
   vbp_f / vbn_c, vbp_c before VDD, and its n = 125 becomes 141 (each bias carries one stage of 12 units
   and one residue generator of 2, as in dead_zone). benches/line_kick.sp's 134-unit figure becomes 155,
   and its n grows by 21 less the two driver units in its own lines (+19), if it is counted as before.
   line_match's path A ends in a line with its load unit and an inv_1, path B in a unit and its load
   unit: unchanged by this cut, but its samples are drawn anew (item 7).
   (d) signoff/guetra_stage8.toml takes the bench's fixture (the bias, the next stage's residue
   generator) from spice.include; that residue generator now calls guetra_unit, which the drawn stage's
   flat extraction does not define, so guetra_unit.spice must be added to that list once the stage is
   drawn again (not tried: there is no drawing of this cut).
7. **line_match at tt (30 samples, lm_tt_a2): msb_match missed, 0.526 LSB** (limit 0.5; main 0.487;
   note 7's dummy-unit lines read 0.543). The driver units put six more units in path B and one in path A
   (135 unit variances against 128, +2.7% expected) and every sample is drawn anew. The mean of
   msb_minus_rest_lsb is about -5.3 LSB (path B's five more driver units), which is not judged; the lsb_ns
   spread is sigma 0.060 ns over the 30 samples. The same units stand in the converter: each stage's
   weight carries its driver unit's mismatch against its a-path unit. Kept: exact weights are a budget
   row of their own (R10), and the unit's sigma is the unit's to bring down (its redesign in hand); open.
8. **completion at tt (compl_tt_a2; the one whole-converter run of this cut): code 127 with OVR, the bench
   exits "OVR is set".** 3,772 devices, LSB 1.00863 ns, t_done 15.92 ns, 390 s of ngspice, peak 2,797 MB
   (budget 2.5 GB; main 2.68). As W6 and note 12 of the second cut foresaw: with every weight exact (here
   a little short at tt, -0.011 LSB in stage 4) the 127-LSB input ends with a positive event in stage 7,
   and this branch's OVR is still "every event positive". It needs OVR flagging only inputs of 128 LSB or
   more (a weight-1 check behind stage 7, W6), which is not on this branch.
9. Not run: code_fine, lsb_ratio (its deck can't read the new residue generator, item 6c),
   handshake, dead_zone on an extracted stage of this cut (no drawing), other whole-converter benches.

## Unit without memory, third cut (W1, W2, V3)

Schematic runs at the corner named, `signoff sim signoff/guetra.toml BENCH --corner C --out build/unit/RUN`
on the committed files, or on scratch copies of the worktree in build/unit/v/NAME (not committed) that differ
only in the sizes named. Nothing here is from a layout.

1. **The memory, measured (main's unit, before any change).** A new bench, benches/history.sp: one
   guetra_line64 on one guetra_bias loaded as in the converter (69 more idle units from
   benches/lib/guetra_bias_load.sp), fired from the operating point, 500 ns after that firing, 5 us after
   the next, and after a fine-coarse-fine change made while the line is held clear (each change followed by
   the capture logic's settle hold, then the clear falls), with 3 ns clears as the converter gives them.
   spread_pct (row "history", limit 0.3): tt 0.192 (64.100 / 64.202 / 64.223 / 64.120 ns), **ss_cold 2.527**
   (66.401 / 64.723 / 65.963 / 65.720 ns), ff_hot 0.254 (build/unit/hist_main_tt, _ss_cold, _ff_hot; hold
   3345 ns, main's BIAS_SETTLE_NS). Unit 1's m before each firing: 0.839 / 0.757 / 0.818 / 0.804 V at tt,
   0.682 / 0.614 / 0.662 / 0.650 V at ss_cold: m floats, charged from above only, and the line is 2.5% faster
   500 ns after a firing at ss_cold. So main fails the row at ss_cold; at tt and ff_hot it passes this
   bench, which holds no coarse conversion (the burst's coarse 100 LSB read 95-97 after fine ones).
2. **The way taken: switch on a's side (a - switch - m - cascode - s - starvers) with a kit capacitor on a.**
   Idle (in low) the switch is open and the starvers pull s, and m through the cascode, to VSS; a fired unit
   also ends with a, m and s at VSS. So m and s start every conversion at 0 V whatever came before: no node
   floats. This order collapsed a's window in the unit's first round (second cut, item 10: 0.29 V, 0.20 ns),
   when a held about 2 fF; a now carries an nfet_01v8 gate capacitor (XCA) and the starvers 6 uA fine, so the
   charge that m and s take at the switch's step is small against a's timed charge. The other way (m driven
   from a low-impedance replica level through the whole idle time) was not built: it needs a device on m
   switched by a signal that is high only at idle (the unit has in, a, out and clr; none fits without a
   12th and 13th device), and the replica level would have to hold at every corner and in both ranges;
   the device order needs nothing extra and removes the floating node itself.
3. **Current: a gain of 2 in the bias, every starver still identical to a reference finger.** IREF's diode
   (1.0/4) and two copies pull 2 uA from a PMOS diode, whose mirror pushes 2 uA into the reference array: each
   0.45/1.8 finger and each unit starver carries 2 uA fine, 0.5 uA coarse (unit 6 / 1.5 uA; the unit bench's
   probe reads 5.84 / 1.44 uA, ratio 4.047, build/unit/unit6_tt). The gain is common to both ranges, so it
   sets only the LSB's size; it doubles the current that charges vbn's 2.7 pF at power-up.
4. **First cut of it: the ratio far off.** XCA 1/1, restore PMOS 0.42/1.35, vbp fixed (a quarter of the
   gain's current into one 0.42/16 diode): lsb_ratio at tt fine 2.02 ns, ratio 3.30 (build/unit/lr1_tt).
   The unit bench showed why (build/unit/u1_tt): starver probe 5.62 / 1.46 uA (ratio 3.84: the starvers' drain
   sat too low on fine, in triode), trip 0.61 V fine against 0.74 V coarse, and a's start 0.11 V lower on
   coarse (with vbp fixed, s climbs higher on coarse, so more of a's charge goes to s).
5. **vbp follows the range again.** Legs of the gain's PMOS current into the vbp diode, one of them switched
   off on coarse by a PMOS (XQ3): about 0.64 uA fine and 0.125 uA coarse. One 0.42/16 diode left the starvers
   in triode on fine (probe 5.20 / 1.22 uA, coarse line not finished in 80 ns; v1); two 0.42/16 in series on
   one gate gave 5.82 / 1.44 uA (ratio 4.03; v2). A single 0.42/24 diode has no model bin at that width.
6. **Restore PMOS and the capacitor; the ratio over the corners (lsb_ratio, tt / ss_cold / ff_hot, fine LSB
   at tt).** With the restore PMOS at 0.42/0.5: XCA 0.8/0.8, vbp legs 0.5 uA fine: 4.133 / 3.971 / 4.489,
   1.000 ns (v3); legs 0.375 uA: 3.975 at tt, 4.371 at ff_hot, 1.040 ns (v4). ff_hot's coarse is slow: the
   restore PMOS's off-leakage into a at 125 C against the 1.5 uA coarse current. Restore 0.42/1.35, XCA
   0.7/0.7, legs 0.375 uA, estimated wire loads: 3.751 at tt, 3.952 at ff_hot, 1.247 ns (v5); XCA 0.6/0.6,
   legs 0.64 uA: 4.028 / 3.969 / 4.215, 0.993 ns (v6); restore 0.42/2: 4.034 at ff_hot (v7); restore 0.42/2,
   XCA 0.5/0.5: 3.947 / 3.911 / 4.061, 1.032 ns (v8). Kept for the next steps (items 7 to 10): v8 with the legs' switched PMOS XP3 at 2.05 wide
   (2.0 and 2.1 bracketed it: 2.1 read 3.969 / 3.929 / 4.082).
7. **The bias's always-on NMOS between the array's node and vbn held power-up (found by the bias bench at
   ss_cold).** settle_to_fine 2892 ns and power-up 13.7% off at 2.95 us (build/unit/bias3_ss_cold). Scratch
   copy with vbn, vbp and the array's node printed (v9): the array's node at 1.53 V, vbn creeping from 0.77 V
   at 2 us to 0.81 V at 8.95 us. At ss_cold, with vbn at 0.8 V (the finger now carries 2 uA), the NMOS (gate at
   VDD, 1.62 V) was in subthreshold. Fix: vbn is the array's node itself (one device less). After: power-up
   1726 ns, back to fine 975 ns, to coarse 683 ns, IREF pin 0.791 V, static 5.47 uA (build/unit/bias4_ss_cold);
   at tt power-up 1724 ns, to fine 1010 ns, static 5.61 uA, IREF pin 0.741 V (build/unit/bias3_tt, before the
   fix: the fix moved nothing at tt that the bench prints but static).
8. **The vbp keeper is gone.** Idle and fired, the cascode now has its source and drain at 0 V and its gate at
   vbp, so a fired unit holds no lasting charge from vbp; line_kick's 64-unit line moved vbp by +0.59 mV and
   its four quarters read 1.015 / 1.004 / 1.009 / 1.016 ns (build/unit/line_kick4_tt) with no keeper. The
   keeper's load on out (second cut, item 19) went with it.
9. **The unit drawn anew (W1).** layout/guetra_unit.tcl now draws this unit: first NMOS strip starvers, s,
   cascode, m, lvt switch, a (the cascode's gate down to the vbp line under the row, the switch's up to the
   restore PMOS, the input wire passing under the cascode's vbp contact at y = 0.47); the restore PMOS 0.42/2
   in the PMOS row; the NOR's NMOS island [out] XNA [VSS] XCA [VSS] XNC [out], XCA's gate joined to the a
   gate line by a poly bar in the gap; no keeper. The unit is 11.80 um wide (10.40 before). `make layout`
   then `signoff run signoff/guetra_stage8.toml --only drc,lvs`: DRC clean, LVS clean, on a scratch copy
   (build/unit/v/lay, not committed) whose unit file has no wire-load lines. **On the committed tree LVS fails**:
   signoff refuses ideal elements in a drawn cell's schematic ("the schematic holds ideal elements, which
   can't be drawn: xline/XC/X1/X1/X1/X1/Cw_a ..."; run on this branch before the redraw), and the wire loads
   are C elements in spice/guetra_unit.spice, which guetra_stage8.toml lists as the stage's schematic. Open:
   the wire loads need a place that the simulated schematic reads and the drawn stage's LVS does not. One way
   was tried on a scratch copy (build/unit/v/lay2, not committed): the loads in a subcircuit
   guetra_unit_wires that the unit instantiates, and guetra_stage8.toml's schematic list given an empty
   definition of it; DRC and LVS then pass. Not taken here: every command bench's cell list in
   guetra.toml would have to list the new leaf, and the stage8 configuration's `--schematic` runs would lose
   the loads.
10. **Wire loads from the extraction.** `signoff run signoff/guetra_stage8.toml --only drc,lvs,pex` on that
   scratch copy; each net's wiring is the sum of its wiring capacitors in the extracted netlist
   (build/signoff/guetra_stage8/netlists/guetra_stage8.spice of the copy), for unit 3
   (xline_xc_x1_x1_x2_x1_*): a 0.821 fF, m 0.022, s 0.795, xp 0.195 fF, and the net between two units (a
   unit's out and the next one's input, xline_xc_x1_x1_mid) 2.868 fF; every middle unit reads the same. They are
   in spice/guetra_unit.spice as capacitors to VSS. My estimates before (a 0.8, s 0.5, out 1.2 fF from main's
   drawn lengths) were short on out: the input wire's detour under the vbp contact and the longer cell.
11. **Retrim with the drawn loads (lsb_ratio tt / ss_cold / ff_hot, fine LSB at tt).** Loads of item 10 on the
   item-6 unit (XCA then 0.42/0.6, the row's width): 3.915 / 3.866 / 4.074, 1.043 ns (build/unit/lr8_*): out's
   larger load is a delay that does not scale, worst at ss_cold. a-side PMOS 1.26 (was 0.84), XCA 0.42/0.5:
   4.002 / 3.971 / 4.107, 0.988 ns (v11); XCA 0.42/0.6 and vbp leg XP3 1.9: 3.957 / 3.931 / 4.059, 1.054 ns
   (v12); XCA 0.42/0.55: 3.964 / 3.936 / 4.065, 1.025 ns (v13). Taken v13, redrawn (XPA 1.26 tall, XCA 0.55
   long; DRC and LVS clean on the scratch copy again) and its loads re-extracted (a 0.821, xp 0.195, out 2.868 fF).
12. **Figures of the taken unit (11 devices: restore 0.42/2, XCA 0.42/0.55, lvt switch 0.42/0.15, cascode
   0.45/0.18, three starvers 0.45/1.8, NOR with XPA 1.26, XPC 4, XNA 0.46, XNC 0.42; drawn wire loads).**
   - lsb_ratio: tt 3.9513 (fine 1.0277 ns, coarse 4.0609), ss_cold 3.9252 (1.1696 / 4.5908), ff_hot 4.0590
     (1.0314 / 4.1865) (build/unit/lr10_tt, _ss_cold, _ff_hot). The 8-unit line read 2.3% long against the
     converter's calibration on main, so the converter's fine LSB should be near 1.004 ns. The fine LSB spans
     -0% to +14% of tt's over the three corners.
   - history: spread_pct tt 0.032 (64.293 / 64.313 / 64.293 / 64.300 ns), ss_cold 0.037 (74.219 / 74.238 /
     74.219 / 74.210), ff_hot 0.034 (64.381 / 64.403 / 64.382 / 64.390) (build/unit/hist9_*; hold 2595 ns);
     on the item-6 unit it read 0.095 / 0.022 / 0.031 (hist5_*), with unit 1's m under 0.1 mV before every firing.
   - unit bench at tt: unit 0.946 ns fine, 3.894 coarse (ratio 4.116 on an unloaded bias), window 1.153 V
     fine, 0.978 V coarse, trip 0.642 / 0.804 V, starver probe 5.83 / 1.44 uA (4.044); a holds about 4.8 fF
     (5.83 uA x 0.946 ns / 1.153 V), against about 1.9 fF before (build/unit/unit11_tt).
   - bias at ss_cold: power-up 1722 ns, back to fine 977 ns, to coarse 680 ns, IREF pin 0.791 V, static 5.44 uA
     (build/unit/bias11_ss_cold). BIAS_SETTLE_NS is 1730 (rtl/guetra_capture.sv), the holds 2.6 us;
     benches/handshake.sp's pulses moved 760 ns earlier with it (not rerun).
13. **Line kick not met (V3).** line_kick at tt: -0.794% (32-unit line 32.472 ns alone, 32.214 beside the running
   64-unit line; vbn +1.80 mV, vbp +0.88 mV; build/unit/line_kick11_tt; -0.735% on the item-6 unit), against
   main's -0.97%; row line_kick (limit 0.3%) fails. The cause is unchanged (second cut, item 7): a running
   unit's starvers go from triode to saturation and give gate charge back to vbn, about 2/(3N) of the current a
   running unit whatever the sizes, and the bias's finger (2 uA on fine) corrects it over about 100 ns, longer
   than a line's run. A 4x larger vbp capacitor moved it only to -0.712% (v10, vbp +0.62 mV), so vbn carries it.
   A vbn capacitor large enough (about 2.5x the starvers' gates) would cost the settling, which has about 14%
   of room (1.72 us against 2 us at ss_cold). Open: a unit whose starvers hold the same gate charge running and
   idle, or a charge that cancels it, within the 12 devices.
14. **Power (estimate, not run).** A firing now draws a's charge (about 4.8 fF x 1.8 V = 8.6 fC, against about
   3.4 fC) and a larger out load (2.9 fF of drawn wiring, the restore PMOS's gate 0.42/2 against 0.42/1.35 and a
   1.26 a-side PMOS, less the keeper): about +14 fC a unit, x 1.8 V x about 130 units x 2 MS/s = +6.5 uW on the
   lines; the bias's static current goes from 3.1 to 5.6 uA: +4.5 uW. The converter's 37.3 uW at tt would be
   about 48 uW (limit 60, design budget 48). The power bench was not run.
15. **Schematic with the drawn loads against the extracted stage (W1): not within 2%.** `signoff sim
   signoff/guetra_stage8.toml dead_zone --corner tt`, the extracted stage, and the same with `--schematic` (the
   unit with its extracted wire loads), on the committed tree: units8_ns 8.264 extracted against 7.507 schematic
   (+10.1%), line8_ns 8.658 against 7.686 (build/unit/dz_ext_tt, dz_sch_tt). Main's drawn line read 39% over
   its schematic (no wire loads then). Not yet traced. Seen in the extracted netlist: a couples 0.155 fF to its
   own out (a Miller load that the lumped capacitor to VSS halves); the vbp line couples 1.9 fF to the units'
   out/in nets, 1.3 fF to clri and 5.5 fF to vbn, and the vbn line 0.8 fF to out/in nets; dead_zone's bias is
   loaded by the stage's 9 units only (vbp about 80 fF), so a clear or a firing moves vbp there several times
   as far as in the converter (W3). The bench's other figures on the extracted stage (the drawn logic block, not
   this unit): no dz_ns printed, idle_fail 68, stage_delay_ns 2.44 against 1.03 on the schematic (W3, W4).
   Split by two scratch runs (not committed): the extracted deck with every wiring capacitor on a line net
   removed (the devices as extracted) read units8_ns 6.772 (build/unit/dzdiag2, plain ngspice on the run's own
   deck), and the schematic with no wire loads 6.427 (build/unit/dz_sch_nowire_tt, scratch copy
   build/unit/v/lay); with the bias lines' couplings to signal nets moved to VSS the extracted stage read 8.346
   (dzdiag). So of the +10.1%: the extracted devices (junction areas and perimeters as drawn, e.g. the 1.2 um2 xp
   diffusion) give about +5%, and the wiring adds 1.49 ns where the lumped loads add 1.08 ns (coupling between
   nets that move together or against each other, such as a to out, counts more than its value to VSS). The
   bias lines' coupling is not the cause. Open: the schematic's junction areas from the drawing, and the
   coupling capacitors as Miller-weighted loads (or between the nets), then the 2% target.
16. **Completion at tt on this unit (the one whole-converter run of this cut).** `signoff sim signoff/guetra.toml
   completion --corner tt`: met, 6.507 ns, calibrated fine LSB 1.00034 ns, 3,616 devices (5 more than main: the
   bias), 351 s of ngspice, peak 2,681 MB (build/unit/compl2_tt). The residue generator's copy of the dummy load
   unit's input gates (XMrlp 0.42/1.35 in spice/guetra_resgen.spice) was not changed to the restore PMOS's new
   0.42/2; dead_zone's weight_err_ps on the schematic read +74 ps at tt (build/unit/dz_sch_tt).
17. **line_match at tt (30 fixed-seed samples, once).** msb_minus_rest_lsb sigma 0.387 LSB (limit 0.5, design
   target 0.35: not reached; main's lines 0.487), mean -1.06 LSB; lsb_ns mean 1.0029 ns, sigma 0.0437 ns (4.35%,
   V8 target 5%) (`signoff sim -j 3 signoff/guetra.toml line_match --corner tt`, build/unit/lm12_tt). The
   bias's gain stage (four more devices in series with every LSB) is in these samples.

## The third cut assembled (W1 to W6 together)

Main after the merges of the unit (switch on a's side, capacitor on a, bias gain of 2), the stage logic
(wire loads, weights exact by construction, the dead_zone bench), the OVR check (a weight-1 stage
behind stage 7) and the redrawn stage (unit-cell driver and a-path units). Schematic runs, `signoff sim
signoff/guetra.toml BENCH --corner tt --out build/m/BENCH_tt`, one thread each, on the merged tree
(b9c4773 to edc7d04; the later commits there change no netlist). Not run outside CI at ss_cold or
ff_hot: CI's figures are in the README.

1. **Figures at tt.** lsb_ratio 3.895 (fine 1.026 ns, coarse 3.997 ns in the 8-unit line; 3.951 on the
   unit before the merge: the line's driver unit and the a-path units came with the weight fix, and the
   bias load counts grew to the 160-unit converter). dead_zone 0.281 ns, trig_margin 170 ps, weight error
   +4.6 ps fine (+0.005 LSB), -1.5 ps coarse (-0.000 LSB), stage delay 2.70 ns, idle back within 1.75 ns,
   every check clean. history 0.130% (64.301 / 64.384 / 64.377 / 64.300 ns; unit 1's m under 0.1 mV before
   each firing). line_kick -0.680% (unmet). line_match 0.411 LSB (30 samples; LSB spread 4.6%).
   completion: 127 LSB reads 127 without OVR, 15.76 ns (stage 8 is waited for when every event is
   positive), LSB 1.0008 ns, 4,132 devices, 486 s, 3,059 MB. code_fine 0.420 LSB (codes 2 18 33 48 64 79
   100 118, gain 0.996; 1,749 s). code_coarse 0.244 LSB (gain 1.000; 1,369 s). power 52.29 uW (bias 8.26,
   stages 40.58, front 0.73, done 0.62, glue 0.31, IREF 1.80; the split adds up). burst: 0 failures, code
   error 1 LSB, 1,063 s wall with 3 processes, 2,727 s of ngspice.
2. **The bias-load counts followed the converter.** With a unit as each line's driver, two in each
   residue generator's a path and five in the OVR stage, the converter holds 160 units (134 before); the
   benches' fixture counts were set to the units each bench does not hold itself: lsb_ratio and dead_zone
   146, line_kick 60, history 94.
3. **The first burst run of the merged tree stopped at once:** burst.py found no build/rtl/guetra_capture.vvp
   in the work tree (signoff sim does not run `make rtl`; CI's `make test` does). The calibrations had
   already run (6 minutes of two processes). Rerun after `make rtl`.
4. **The reset test expected the old hold.** tests/capture_reset_tb.sv counted 335 cycles (1.5 x 2.23 us);
   with BIAS_SETTLE_NS at 1730 the logic holds 260, and five checks failed. The test's own figure now
   follows the settling it names (260); it passes.
5. **`make -n signoff` ran the whole sign-off.** The signoff recipe called `$(MAKE) pending` inside its one
   shell line, and make runs a line that holds `$(MAKE)` even under -n: a dry run started `signoff run -j 7`
   with six whole-converter processes beside other runs, and memory fell to 1 GB before it was stopped by
   its id. The recipe now prints the pending list itself.
6. **The process plan's memory figure.** A whole-converter process now peaks at 3,059 MiB (4,132 devices;
   2,918 MiB at 3,943). benches/guetra_jobs.py takes 3.1 GiB a process, so CI runs 6 benches at a time on
   8 cores and 23.4 GiB (7 at 2.9 GiB would plan 21.7 GiB of whole-converter processes).
7. **CI on a clean clone of edc7d04 (77 min 33 s, 476.7 core-minutes of ngspice).** Every row met at
   every corner but line_kick (0.680 / 0.429 / 0.926%) and the rows not built; the extracted stage's
   dead_zone met at tt (0.422 ns) and ff_hot (0.322) and was withheld at ss_cold (four kout-fall measures
   found nothing). signoff/guetra.toml ended SIGNOFF FAIL only because the pending rows of function_tt
   and function had nothing failing under them: signoff fails such a row ("remove the row"), so a row
   is listed only while it fails. The two rows were removed. The burst's corners took 32 / 39 / 21
   minutes with up to 3 processes; one at a time the sum of its runs at ss_cold is about 51 minutes, so its
   guard went from 50 to 65 minutes a corner.

## CI time and each stage's weight (third cut, after CI on edc7d04)

Runs: `signoff sim signoff/guetra.toml BENCH --corner tt --out /work/dev/BENCH` (outside the project's
tree), one thread each, on the third cut's netlists (unchanged since edc7d04), while the carry sweeps
ran beside them (7 to 8 ngspice processes on 8 cores, so their seconds are slower than CI's).

1. **Where CI's time goes (CI on edc7d04, benches/ci_cost.py).** Of 476.7 core-minutes of ngspice, the
   whole-converter benches took 362: the burst 153.5 (three corners), code_fine 94.0, code_coarse 72.9,
   completion 26.5, power 15.3. The rest: line_match 42.7 (30 samples), the extracted stage's dead_zone
   33.5, dead_zone 18.1, history 16.4, line_kick 2.8, lsb_ratio 1.5. In code_fine at tt (1,865 s) the
   transient took 1,787 s: 26,143 time points (7,127 rejected) and 105,153 Newton iterations, of which the
   device load took 1,358 s (73%), about 13 ms an iteration for 4,132 device instances; setup 15 s,
   the nine operating points about 60 s. Each fine conversion costs about 200 s whatever its width: every
   stage's line fires in full whenever its stage gets a pulse.
2. **Memory binds before the cores.** A whole-converter process peaks at 3.0 GiB, so 23.4 GiB holds six
   at once beside the small decks; 362 core-minutes over six processes is 60 minutes even perfectly
   packed. On this machine CI under 60 minutes needs fewer whole-converter core-minutes (fewer device
   instances a conversion, or cheaper ones), not a better schedule. Scheduling can only shorten the tail.
3. **Tried and dropped: ngspice's device bypass.** `.option bypass=1` on line_kick at tt ran 45 s against
   51 s, but the 32-unit line alone moved from 32.434 to 32.348 ns and the kick from -0.680% to -1.559%:
   it moves edges, so it is not used.
4. **line_match ended 160 ns after its last edge.** Its deck ran to 260 ns at a 0.1 ns largest step; the
   latest output edge of the 30 samples at tt came at 101 ns (CI on edc7d04). It now ends at 140 ns.
   Sample 1 of CI's run, rerun to 140 ns with signoff's start-up file: ta 95.42182 ns, tb 100.6336 ns,
   msb_minus_rest_lsb -5.11029, the same to the digits printed; 61 s against 84 s in CI (beside the
   carry sweeps). The step control does not look at tstop here (the first step is set by the 0.05 ns
   print step), so the edges cannot move.
5. **The code benches calibrate once.** code_fine ran its calibration and eight conversions in one
   process (31 minutes at tt), and a second process would have calibrated again. Now one process
   calibrates; the widths go round the list into GUETRA_JOBS groups (3 on 8 cores and 23.4 GiB, as
   the burst's processes; more where a group would hold over four widths, note 8), each a process given
   that LSB (`set lsb_fine_v`, checked against what the
   process echoes); each group process beyond the first starts only when the machine has room
   (benches/guetra_jobs.py), and with no room one worker runs the groups one after another. That costs
   a setup (about 15 s) a group over the one process before, and saves the wall time of the tail: at
   tt with room, about 5 minutes of calibration and then three groups of at most three conversions side
   by side. The carry sweeps use the same machinery (benches/code.py's `convert`).
6. **Each stage's weight, from the calibration.** The code benches' calibration (an over-range pulse of
   180 nominal LSB: every stage's event positive, a after b) now runs 30 ns (fine) or 90 ns (coarse)
   past TIN's fall, until the residue's end has passed stage 8, and times at each stage din's rise and
   fall and its a and b rises: W = (b - din rise) - (a - din fall), as the dead_zone bench defines it
   (there a and b come together; here a comes (residue - W) after b). The error is against W units of
   the calibration's LSB (the slope of stage 1's line against stage 7's). echo prints six digits, so
   the deck prints din's rise and three spans (din's width, din's fall to a, din's rise to b) to keep the
   picoseconds. The fine LSB read 1.00078 ns as in CI: the longer run does not move it.
7. **Each stage's weight at tt (code_fine's and code_coarse's calibrations, dev runs).** Fine, LSB
   1.00078 ns: stage 1 (64) -0.001, stage 2 (32) +0.060, stage 3 (16) +0.038, stage 4 (8) +0.028, stage 5
   (4) +0.021, stage 6 (2) +0.011, stage 7 (1) +0.013, the OVR stage (1) +0.012 LSB (from the spans
   printed at six digits; the bench prints them to 0.1 ps). Coarse, LSB 3.99425 ns: -0.0055, +0.1063,
   +0.0758, +0.0386, +0.0140, +0.0056, +0.0051, +0.0029 LSB. The budget is +/- 0.02 LSB: stages 2 to 4
   (and 5 in fine) are long. The dead_zone bench reads the weight-8 stage alone as +0.005 LSB fine at tt;
   here the same stage reads +0.028 after stages 1 to 3 have fired. The error grows with how many units
   fired just before a line runs (stage 2's line starts as stage 1's 64 units end) and is larger in
   coarse: the after-effect of V3's line kick (the bias's vbn and vbp recover over about 100 ns after a
   line's starvers go from triode to saturation and back), now with the opposite sign to the kick beside
   a running line. The fix is the one line_kick waits for (a vbn held by a faster bias); it is a circuit
   change, not made here. The carry sweeps (docs/long-runs.md) show what it costs the codes.
8. **The first carry sweep timed out in coarse.** carries_coarse64 at tt and ss_cold ran its eleven
   widths and the calibration in one ngspice process, as the code benches then did; beside seven other
   processes a coarse conversion took about 330 s, and the process passed benches/guetra_deck.py's
   3,000 s time-out of one ngspice run at its ninth width: both corners stopped with no figure (50
   minutes of two processes). Rerun on the new machinery (one calibration, then three processes of at
   most four widths), which keeps each process far under the time-out; benches/code.py now makes more
   groups where one would hold over four widths, so one worker alone (GUETRA_JOBS = 1) does the same.
9. **The handshake bench on the third cut (tt, ss_cold).** Its first run stopped on a node that no longer
   exists: the line's dummy driver (`dn`) is a unit cell since the weights were made exact, so the
   driver's node is `xdu.a`. With that mended, P1 (5.5 ns) at tt does not fire stage 7's line to dd (stage
   6 grants a zero and its kill clears stage 7's line after s rose), so the LSB read -64.7 ns, and no e7
   came in P1 at either corner, so the bundling measure took a later e7 (-399 ns). The bench now takes
   stage 7's line from the first conversion that fires it to dd (s as its rise 3 ns before) and the
   bundling from the first e7 to the DONE rise after it, and its restore list holds the third cut's unit
   (m and s of a line's first unit, the driver unit and the a path's first unit; the a path's two units'
   a). Rerun: every check met at tt and ss_cold (5 VALIDs, codes within 1, ack 0.26 / 0.32 ns, bundling
   1.80 / 1.62 ns, DONE 1.94 / 3.25 ns after CLR) but one: the restore. At each CLR fall after a
   conversion, node a of a line's units, its driver and load units and the a path's units stands 12 to
   39% of VDD under VDD at tt (84 node-clears) and up to 35% at ss_cold (29): the capacitor that W1 put on
   a (about 4.8 fF against 1.9) is restored through the 0.42/2 PMOS in longer than the clear lasts
   (CLR high about 2 ns). m and s are at VSS at every clear. a keeps restoring after CLR falls (the
   PMOS stays on while the unit's input is low), so at 2 MS/s the next conversion starts restored (the
   burst met function at every corner); a TIN within a few nanoseconds of CLR's fall would start with
   short units. Open (signoff/pending, unit-restore): a stronger restore, with its gate load on the
   previous unit counted in the unit's delay, or the stage's idle report waiting for the line's a.
10. **Power-up on the third cut (`make powerup`, tt and ss_cold).** The deck's pulses and its check of
   the hold followed the 3.36 us hold; the hold is 2.6 us (65 cycles of the bench's 40 ns clock for
   BIAS_SETTLE_NS = 1730). The check is now release at least 2,595 ns after RST_N and the run ends at
   3.65 us. The first code after the hold: 40 for 40.41 ns at tt (LSB 0.9964 ns, expected 40) and 35 for
   40.42 ns at ss_cold (LSB 1.1434 ns, expected 35); one VALID, no TIMEOUT, release 2,630 ns after RST_N,
   vbn and vbp move at most 0.0025% between the release and the first TIN; failures 0 at both corners
   (4,158 devices with the harness, 727 s and 779 s of ngspice).
11. **CI on a clean clone of 57382a7 (72 min 31 s, 471.4 core-minutes of ngspice).** Both
   configurations ended SIGNOFF OPEN, both planted faults caught; every figure as on edc7d04 (no netlist
   changed). The code benches' calibrations also printed each stage's weight at every corner
   (signoff/pending, weights-each-stage: stage 2 up to +0.142 LSB coarse at ff_hot). Their processes:
   code_fine ran two of its groups side by side for part of its run at each corner (its third group
   started before its second ended), and took 22 to 30 minutes of wall time a corner (31 before);
   code_coarse ran its groups one after another at every corner, 24 to 26 minutes (25 before): with six
   benches' first processes in 23.4 GiB the further processes seldom found room, as note 2 expected. line_match took 27.1 core-minutes (42.7) for
   the same msb_match (0.4109 LSB). The burst took 39, 34 and 22 minutes of wall time at tt, ss_cold and
   ff_hot and started about 35 minutes in. Five minutes saved in all: still over 60 (pending, ci-time).
12. **CI on the CI machine failed on bc0b6c3 (exit 2 after 4,249 s; `make signoff` exited 1).** The part
   of its output on record ends with the pending list and the cost, so the failing row is not in it;
   what it shows: code_coarse at ff_hot ran 2 ngspice processes in 8.0 minutes where every other run of
   that bench (here and at the other corners there) ran 4 in 24 to 31, so one of its group processes
   ended early. Cause, read from the plan (not reproduced here): the room check for a further process
   (note 2) reads MemAvailable at its start only. A bench's further processes could start while
   signoff's other jobs ran small decks (line_match samples, history, dead_zone), and when those jobs
   ended signoff started whole-converter benches in their place, whose first processes do not wait for
   room: more than the six processes that 23.4 GiB holds could then run at once, and the kernel ends
   one. Fix: a whole-converter process (every run of benches/guetra_deck.py's run_deck) now waits for,
   holds and gives back one of procs machine-wide slots, flock'ed lock files (guetra_jobs.WholeSlot,
   tests in tests/test_jobs_plan.py), and a further process starts only where a slot is free as well.
   `.ci/run` now also prints, last, each configuration's verdict and every failure that no pending row
   holds, so that the end of CI's output names a failing row.
   Run: CI on a clean clone of fb273e2 (empty HOME, CI=true): green, both configurations SIGNOFF OPEN,
   both planted faults caught, every figure as on 57382a7 to the digits printed. A record of the
   machine every 30 s (ngspice processes, slots held, MemAvailable; a shell loop outside the project)
   showed at most 6 slots held and at least 4.5 GiB available. The cost: 87 min 0 s and 555.2
   core-minutes (72 min 31 s and 471.4 on 57382a7). With six whole-converter processes side by side for
   most of the run, each ran 15 to 20% longer (code_fine 39 to 40 core-minutes a corner against 31 to
   37, the burst 58 to 60 against 48 to 56), code_fine's further processes found no free slot (its wall
   time, 39 to 40 minutes a corner, equals its ngspice time), and the burst, which signoff starts about
   47 minutes in (26, 41 and 28 minutes of wall time at tt, ss_cold and ff_hot), ended last. Still over 60
   minutes (pending, ci-time).


## The unit's wiring between nets, its input off the bias lines, and charge-balanced couplings (fourth cut, W1)

Runs: `signoff sim signoff/guetra.toml BENCH --corner C --out /work/dev/NAME` (outside the project's
tree), one thread each, several at once; the drawn stage by `make layout` and `signoff run
signoff/guetra_stage8.toml --only drc,lvs,pex` (each drawing below: DRC clean, LVS matched); "extracted
line" is lsb_ratio's deck with guetra_stage8 given its layout (a scratch configuration under build/ that
copies the main one's library and sets `layout` and `parasitics = "c"` on the stage, as
signoff/guetra_stage8.toml does). Scratch copies of the tree (/work/dev/v_*) hold each variant; none is
kept. The unit's capacitors are read from the extraction by the nets of unit 4 of the drawn line.
Figures of items 2 to 6 come from runs before the benches' bias-load fixture carried an idle unit's
wiring (item 4) unless said; with it lsb_ratio moved by 0.002 at most.

1. **Lumped wire loads hid how the unit's nets couple (what failed).** The third cut's unit carried five
   wire loads, each net's wiring capacitors summed and lumped to VSS, with generic junction areas; the
   drawn line read 10.1% slower than the schematic at tt (unit third cut, item 15). Cause: the junctions
   (shared diffusions, the 2.4 um2 xp) and the topology: a capacitor between two nets that move apart
   (a and out) or together (in steps s and a up as a unit starts) loads each by more or less than its
   value, and one to a bias line puts charge on that line. Fix: spice/guetra_unit.spice carries every
   wiring capacitor of a middle unit between the two nets it joins, and each device's ad, as, pd and ps
   as extracted.
2. **With its exact loads the unit was 10% slow.** On the unit as first drawn (its input under the NMOS
   row), XMP 0.42/2 and XCA 0.42/0.55, lsb_ratio's line read a fine LSB of 1.121 ns at tt (ratio 3.845);
   XMP's gate is most of the previous unit's out load. XMP L 1.6, 1.65, 1.7 at XCA 0.55 read 1.010,
   1.021, 1.036 ns; 1.6 with XCA 0.58 read 1.025 ns, ratio 3.887 / 3.835 / 4.065 at tt / ss_cold / ff_hot.
3. **The exact loads showed the units kicking the bias lines.** On that drawing line_kick read -3.63%
   at tt (-0.680% on the lumped unit in CI): vbp rose 126 mV while the 64-unit line fired and its last
   quarter ran 7.3% faster than its first. With 1 nF on both vbn and vbp (scratch copies) the kick read
   -0.006%, so all of it came through the bias lines; 1 nF on vbp alone -1.36%, on vbn alone -2.15%.
   Cause: out rises once a conversion and stays high until the clear, so its coupling to a bias line is
   charge that adds up over a line: out to vbp was 0.264 fF a unit (64 x 0.264 fF x 1.8 V = 30 fC on
   about 0.24 pF of vbp: 126 mV), out to vbn 0.115 fF. The schematic with those two at 0.02 fF read
   -0.91% (the last quarter +0.33%). Where it came from, by moving shapes and extracting again: vbp's m3
   line ran over the input wire (m1 at y = 0.86); moved over the VSS rail, out to vbp fell to 0.210 fF
   only, and with the line 1.8 um away still 0.158, so most of it was the input wire's dip under MK's
   vbp contact. Fix (layout/guetra_unit.tcl): vbp's line over the VSS rail, and the input wire rising at
   the cell's left end and running on m1 over the empty well above the starvers to a poly contact on
   XMP's gate (MS's gate is XMP's poly carried down across the gap). Extracted: out to vbp 0.069 fF, out
   to vbn 0.121, in to s 0.110 (0.249 before: the input ran beside s's strap). line_kick then read -2.08
   / -1.76 / -2.44% at tt / ss_cold / ff_hot (vbp 31 mV, vbn 4.3 mV at tt; the last quarter 3.55% fast);
   with 1 nF on vbn -0.70%, on vbp -1.37%. Tried and not taken: the input's run at y = 5.0 (out to vbn
   0.082 fF, but 0.47 fF more to VDD): -1.79%, the ratio down from 3.896 to 3.878 at tt; vbn's m3 line
   2.2 um further away changed out to vbn not at all (the coupling is local); the input's riser at the
   cell's very edge gained 0.005 fF.
4. **Charge-balanced couplings.** A fired unit's a falls by VDD as its out rises by VDD (and both come
   back at the clear), so a coupling of a to a bias line equal to out's leaves no charge on that line
   once the unit has fired. Drawn: a's li runs left along the gap over the starvers' vbn poly bar
   (A_VBN_X0, from 4.55 um: a to vbn 0.121 fF against out's 0.117; from 3.815 it read 0.165), and a li
   finger of a stands between MK's and MS's gates beside MK's vbp contact (A_VBP_Y0 0.85: a to vbp 0.060
   against 0.061; 0.6, 0.8, 1.0, 1.2 read 0.079, 0.066, 0.044, 0.038). They add about 0.35 fF to a, so
   the unit was retuned (item 5). With vbn's balance alone line_kick read -1.13 / -0.74 / -1.26% (vbn 1.9
   mV, vbp 17 mV at tt; last quarter against first -0.04 / -0.26 / +0.02%); with both, -0.74 / -0.41 /
   -0.97% (vbn 1.5 mV, vbp 1.1 mV; last quarter +0.65 / +0.51 / +0.85%), the lumped unit's level; with
   the benches' bias-load fixture also carrying an idle unit's wiring to vbn and vbp (0.482 and 0.151 fF
   a unit, benches/lib/guetra_bias_load.sp) -0.73 / -0.40 / -0.96%.
   Open (pending, line_kick): the rest is the starvers' own gate charge while a unit runs, which the
   bias's gm corrects over about 100 ns.
5. **Retuned.** On the drawing with vbn's balance: XMP L and XCA L (um) 1.6 / 0.45 read 1.013 ns fine at
   tt, 1.6 / 0.40 0.983, 1.5 / 0.45 0.982, 1.7 / 0.40 1.014, 1.6 / 0.35 0.955; at three corners (ratio tt /
   ss_cold / ff_hot) 1.5 / 0.52 1.020 ns, 3.924 / 3.874 / 4.091; 1.5 / 0.55 1.037 ns, 3.917 / 3.870 /
   4.092; 1.6 / 0.48 1.028 ns, 3.905 / 3.867 / 4.068. A shorter XMP (less out load, a smaller fixed part)
   raises the ratio; its leakage raises it most at ff_hot. Taken: 1.5 / 0.52. With both balances:
   lsb_ratio on the schematic 3.925 / 3.881 / 4.096, fine LSB 1.032 / 1.205 / 1.013 ns; on the extracted
   line 3.870 / 3.839 / 4.040 with the fixture's wiring, fine LSB 1.069 / 1.251 / 1.042 ns (the specification's row is the
   extracted line's: met at every corner; the architecture's 4.00 +/- 2% not at tt and ss_cold).
6. **The 8-unit line, schematic against extracted (W1's 2%).** At tt the schematic line reads 1.032 ns a
   unit against 1.069 extracted (-3.5%), all of it from one net: the line's output dd carries 31.1 fF as
   drawn (its m4 run along the row, matched by ay's 31.2) against the schematic's 3 fF budget. The
   schematic with dd and the residue generator's ay at 31.6 fF (scratch copy; the figure of the previous
   unit's drawing) reads 1.0693 against 1.0693 ns fine
   and 4.117 against 4.138 ns coarse (-0.5%) at tt; ratio 3.850 / 3.806 / 4.030 against the extracted
   3.870 / 3.839 / 4.040. So the unit's loads match the drawing; dd and ay stay at the budget in the
   schematic until the drawn stage goes back into the converter (pending, weight-8-layout).
7. **The converter and the block benches on this unit (dev runs, tt unless said).** completion: 127 LSB
   of the corner's LSB reads 127 without OVR, 15.85 ns after TIN falls; fine LSB 1.0054 ns from its
   calibration conversion; 4,132 device instances, 958 s of ngspice and 3,060 MB (on a machine running
   other benches). code_fine: codes 3 18 33 48 64 79 100 118, gain 0.991, code error 0.468 LSB (0.420 on
   the previous unit in CI); each stage's weight from its calibration +0.004 +0.057 +0.044 +0.026 +0.020
   +0.017 +0.014 +0.014 LSB (stages 1 to 7 and OVR), as before (pending weights-each-stage). With a's
   balance to vbn only (item 4), completion's calibration read a fine LSB of 0.9856 ns; with no balance,
   the 127-LSB input read OVR: the kick through the bias lines shortens the later stages' weights. history
   with the fixture's wiring: 0.174 / 0.0065 / 0.0059% at tt / ss_cold / ff_hot (limit 0.3). dead_zone on
   the schematic at tt / ss_cold / ff_hot: 0.281 / 0.428 / 0.225 ns, trig_margin 170 / 195 / 164 ps,
   stage delay 2.71 / 3.64 / 2.37 ns, weight error fine +0.000 / +0.020 / +0.004 and coarse -0.005 /
   -0.005 / +0.001 LSB, no bit error, hang or idle failure; on the extracted stage (signoff/guetra_stage8.toml)
   0.453 / 0.616 / 0.363 ns, as before this item's last change. Cost: dead_zone (72 transients) took 7 min 8 s of wall time at tt with six other
   ngspice runs on the 8 cores, history 5 min 9 s; an earlier run of dead_zone at tt with twelve processes
   on the 8 cores (four over the cores) hit its 20-minute guard, so the guard stays at 20 minutes and dev
   runs keep to the core count.
8. **CI on 8acb455 (this unit).** `.ci/run` on a clean clone: 71 min 25 s on 8 cores, 469.4 core-minutes
   of ngspice (364.1 in whole-converter runs; 87 min 0 s and 555.2 on fb273e2 with the previous unit and
   the same process plan; not traced which runs gained). guetra SIGNOFF OPEN, guetra_stage8 SIGNOFF
   PASS. Every figure of items 5 to 7 that CI repeats came out to the digit (lsb_ratio, dead_zone,
   history, line_kick, completion at tt, code_fine at tt); new: completion 19.57 / 14.02 ns at ss_cold /
   ff_hot (code 127, no OVR), power 52.14 uW, msb_match 0.410 LSB, code_error_fine 0.453 at ss_cold and
   ff_hot, code_error_coarse 0.244 at each corner, the burst 0 failures at each corner. function_tt
   reads 2 LSB, at its limit (1 on the previous unit): the burst's coarse 100 LSB of the corner's LSB is
   406.3 ns, 101.6 LSB of the nominal 4 ns, and reads 99; the coarse LSB at tt is 4.063 ns in the burst's
   calibration (4.047 in code_coarse's; 3.994 on the previous unit): the unit's coarse delay came out
   1.2 to 1.6% long when it was retuned on the fine LSB and the ratio (item 5). Each stage's weight: stage
   2 still long (pending weights-each-stage).
9. **The bias's settling on this unit, and what a stiffer vbn would cost (dev runs, after CI).** The bias
   bench at ss_cold (`signoff sim signoff/guetra.toml bias --corner ss_cold`, not in CI: no row reads
   it): power-up settling 1,806 ns (1,722 on the third cut's unit), back to fine 1,029 ns, to coarse
   757 ns, static 5.44 uA, IREF pin 0.791 V. The architecture's 2 us is met, but rtl/guetra_capture.sv
   still sets its holds at 1.5x of 1,730 ns (2.6 us, 1.44x of 1,806): pending bias-settle-hold. For the
   line kick (pending line_kick), ideal capacitors added to the bias's outputs in scratch copies (not
   kept), line_kick at tt: +3 pF on vbn 0.444%, +6 pF 0.324%, 1 nF 0.126%; +1 pF on vbp 0.616%, 1 nF on
   vbp 0.593%; +6 pF on vbn with +1 pF on vbp 0.231 / 0.124 / 0.327% at tt / ss_cold / ff_hot; +10 pF
   with +2 pF 0.184% at tt, 0.225% at ff_hot. So most of the kick is vbn's, and about 10 pF more on vbn
   (vbn carries about 3 pF of starver gates now) meets 0.3% at every corner. But with +6 pF / +1 pF the
   bias bench's power-up settling did not end inside its 3 us window at ss_cold (no figure): the
   added capacitance needs the reference finger's gm scaled with it (more current: the power row has
   about 8 uW of room at tt) or a bias amplifier, with its stability and start-up shown.

## Power: the power bench's step, and the unit's clear moved onto a (fifth cut)

All runs at tt (1.8 V, 27 C), fine range, schematic, `signoff sim` unless said; "stage energy" is a scratch
deck (build/scratch, not kept): one guetra_stage8 on its loaded bias, din 12 ns (a 4 ns positive residue),
the clear at 40 ns for 10 ns, each block on its own 0 V meter, energy from VDD over the conversion and over
the clear, and per device the current of each PMOS whose source is VDD.

1. **The power bench did not converge in time step.** The bench (120.5 LSB twice, 500 ns apart, the second
   period averaged) read 52.14 uW at its 0.25 ns largest step in CI on 8acb455, and 68.136 uW at 0.1 ns (same
   deck, `GUETRA_TMAX_NS=0.1`; stages 56.12 uW), over the 60 uW limit. A 0.05 ns run of that deck ran past
   the bench's 25-minute guard and gave no figure. Fix: benches/power.py runs its own transients at 0.1 ns
   (the other converter benches keep 0.25 ns, where their edges converged), with a 45-minute guard. On the
   cut of item 4 with its first clear NOR (nor2_2) and the bench of item 5: 57.900 uW at 0.1 ns and 57.860 at
   0.05 ns (-0.07%; 1,898 and 2,571 s of ngspice on a loaded machine), and 45.39 at 0.25 ns (120.5 LSB)
   against 45.45 at 0.1 ns: the step the old cut needed was the slow restore of a, which the clear on a
   removed.
2. **Where a stage's energy goes (stage energy, the cut of 8acb455).** 2,763 fJ a conversion: the line's
   ten units 645 (64.5 fJ a unit), the residue generator 1,022 (its two units 136), the triggers 695 (the
   kit cells 82, the replica path 195), the clear OR (clri) 308, all of it at the clear. A unit's supply
   drew 33.9 fJ through the NOR's series pull-up when it fired (out and the next unit's XMP gate), and at the
   clear 21.2 fJ through XMP (a restored) and 17.3 fJ through XPC (the series node xp, drained each
   conversion, and the NOR's current while a was still low after the clear); the clear line carried each
   unit's 4 um XPC gate and XNC, about 12 fJ a unit from the OR. The 160 units and eight stages' logic
   scale these to the whole converter.
3. **Attempts on the unit's clear (lsb_ratio at tt / ss_cold / ff_hot, stage energy).** (a) XPC 4 -> 1.26 um:
   -187 fJ a stage, but the slower out lengthens the fixed part of the delay: ratio 3.846 / 3.756 / 4.057
   (ss_cold under 3.80). XPC and XPA both 1.9: 3.920 / 3.861 / 4.079, -63 fJ; XPC 2.5: 3.903 / 3.849 / 4.083,
   -99 fJ. (b) XPC 1.26 with XMP L 1.5 -> 1.0 (less load on out): fine LSB 0.93 ns, ratio 3.948 / 3.811 /
   4.292 (ff_hot over 4.20: XMP's pull on a while in rises, longer against the coarse current). (c) The clear
   on a (kept, item 4). (d) Studied, not kept: a without XMP, held by a clear PMOS whose gate follows the
   stage's s, so that out drives only the next switch: fine LSB 0.68 ns, ratio 4.569 / 4.263 / 4.653; with
   XCA 0.42/1.1 and XPA 0.5 um, 4.187 / 3.995 / 4.333; the corner spread grew to 0.3, and the larger XCA
   that restores the LSB costs back most of the saving.
4. **Fix: the clear acts on a.** spice/guetra_unit.spice: out = NOT a (XPA 1.26 and XNA 0.46, no series
   device), and a least-size clear PMOS XPR (0.42/0.15) from VDD to a with its gate on the active-low clear
   clrb; XPC and XNC are gone (10 devices a unit). Each stage makes clrb = NOR(clr, kin) with one kit cell,
   which the residue generator and the triggers now take as their latches' clear (their clear inverters are
   gone). The drawn unit holds XPR left of XMP on its diffusion (layout/guetra_unit.tcl); a's li over the vbn
   bar starts at 4.80 instead of 4.55, since XPR's drain strap added 0.011 fF between a and vbn (a to vbn 0.120
   fF against out's 0.117). The unit's wiring capacitors are those of the new extraction (unit 4). Results:
   lsb_ratio 3.968 / 3.943 / 4.114 (fine LSB 1.062 / 1.236 / 1.038 ns); stage energy 2,482 fJ (-281: the clear
   line 105 fJ, the logic's clear inverters gone); dead_zone 0.281 / 0.431 / 0.228 ns (trig_margin 170 / 189
   / 161 ps); history 0.026 / 0.007 / 0.060% (nor2_4); msb_match 0.388 LSB at tt (30 samples; 0.410 in CI on 8acb455); line_kick 0.715% at tt (still over 0.3%); completion 15.80 ns at tt; the
   handshake bench at tt: every check met, and node a of every unit back within 0.97% of VDD at each CLR
   fall (restore_failures 0; 84 node-clears over 10% on the cut before).
5. **The bench's width left stages idle.** On the cut of item 4, 120.5 LSB read 45.4 uW at 0.1 ns: stage 4's
   residue is 0.5 LSB, stage 4 granted a zero in both conversions and stages 5 to 8 never started (a
   0.25 ns run with their nodes saved: z4 rose, d4 to d6 stayed low). No width in range keeps every residue
   clear of the dead zone (with half an LSB left over the last stages see 0.5 LSB). Fix: the bench converts
   127 LSB, whose residues are at least 1 LSB up to stage 6 (stage 7 grants a zero, bit 0 reads 1, the OVR
   stage stays cleared), and fails when stage 7 did not start in every conversion.
6. **The clear's release is a NOR's rise.** With the drawn stage the clear line carries 43.5 fF; the
   extracted stage at ss_cold (signoff/guetra_stage8.toml) read a stage weight error of +0.52 LSB fine
   (+0.17 on the cut before), and the schematic with 43.5 fF on clrb +0.48 LSB: in the dead_zone bench din
   rises 0.65 ns after CLR falls, and the nor2_2's two series PMOS had not yet raised clrb, the s latch's
   enable. With a nor2_4, +0.066 LSB (schematic, 43.5 fF, ss_cold); kept. The extracted stage with it
   (`signoff run -j 3 signoff/guetra_stage8.toml`, dev): SIGNOFF PASS, dead_zone 0.453 / 0.609 / 0.356 ns,
   weight error fine +0.030 / +0.123 / +0.025 LSB, trig_margin 180 / 211 / 177 ps, the layout fault caught.
   The clear's release still takes longer on a longer line (stage 1's clear line is about six times
   stage 8's); the converter's benches start TIN 20 ns after CLR falls.
7. **Power on the final cut (nor2_4; 127 LSB, 0.1 ns, dev).** 58.099 uW: bias 8.255, stages 46.227, front
   0.727, done 0.633, glue 0.457, IREF 1.800 (the split adds up); codes 127, each conversion's own LSB 1.049
   and 1.050 ns; 3,972 device instances, 1,345 s of ngspice, 2,937 MB. The limit is 60 uW: met with 1.9 uW
   to spare on the schematic; the extracted stage's larger wiring is not in this figure (the layout key is
   not set). The same bench on the cut of 8acb455 (a work tree of it, dev): 64.607 uW (stages 52.728),
   4,132 instances; there 120.5 LSB read 68.136, since every stage ran (stage 8 too) while 127 LSB ends on a
   zero at stage 7.
8. **The restore of a (pending unit-restore on the cut before).** The handshake bench (stages 4, 2, 1 with
   the front end, completion and capture logic) at tt and ss_cold: every check met, node a of every unit back
   within 0.97% / 0.34% of VDD at each CLR fall (restore_failures 0; on the cut before up to 39% / 35%,
   84 / 29 node-clears over 10%). Not run at ff_hot.
9. **Missed: function_tt (CI on f5a9c9f).** The burst at tt read a code error of 6 LSB against the nominal
   LSB (limit 2; 2 on 8acb455): coarse 100 LSB of the corner's LSB (422.5 ns, 105.6 nominal LSB) read 99,
   fine 64.0 LSB (66.5 ns) read 64. The clear on a left the LSB at tt longer (the burst's calibration 1.0392
   ns fine and 4.2246 ns coarse, against 1.0054 and 4.063 on the cut before), and this row judges codes
   against the nominal 1 and 4 ns. It was found in CI, after the circuit work. The burst's failures stayed
   0 at every corner. Fix: item 10.
10. **The trim of a's capacitor (sixth cut).** XCA 0.42/0.52 -> 0.42/0.43 in spice/guetra_unit.spice and
   layout/guetra_unit.tcl (its gate bar ends 0.09 um sooner; the island and its contacts are unchanged). Two
   scratch copies of the schematic (before the re-extraction), lsb_ratio at tt / ss_cold / ff_hot: L 0.45
   fine LSB 1.0235 ns, ratio 3.976 / 3.945 / 4.121; L 0.43 1.0155 ns, 3.966 / 3.947 / 4.124 (0.52 read
   1.062 ns). A burst calibration of 1.039 ns fine and 4.225 ns coarse needed about -5% for the coarse 100
   LSB to read within 1 LSB of floor(width / 4 ns) with fine 64 LSB within 1 of floor(width / 1 ns): 0.43
   taken. The unit's wiring capacitors are those of the new extraction (unit 4: a to VDD 0.371, a to VSS
   0.430, a to out 0.157, a to vbp 0.060, out to VSS 0.633 fF; the rest as before). Results (dev, `signoff
   sim` at the corner named; extracted: `signoff run -j 3 signoff/guetra_stage8.toml`):
   - lsb_ratio 3.968 / 3.948 / 4.127 (fine LSB 1.0102 / 1.1751 / 0.9861 ns).
   - function_tt 1 LSB at tt (limit 2): calibration 0.98915 ns fine and 4.02496 ns coarse; coarse 100 LSB
     (402.5 ns) reads 99, fine 64.0 LSB (63.3 ns) reads 64; function 0 failures at tt (9 conversions, 1,226 s
     wall, 3,174 s of ngspice in up to 3 processes, 2,954 MB a process).
   - power 56.885 uW at tt (bias 8.255, stages 45.004, front 0.729, done 0.638, glue 0.457, IREF 1.800;
     1,251 s of ngspice, 2,936 MB), 1.2 uW under the cut before: a's smaller charge.
   - dead_zone, schematic, fine: 0.281 / 0.428 / 0.228 ns (trig_margin 170 / 189 / 161 ps, stage delay 2.67
     / 3.59 / 2.34 ns, weight error fine +0.014 / +0.021 / +0.014 LSB).
   - extracted stage: SIGNOFF PASS (DRC, LVS, extraction, the layout fault caught); dead_zone 0.450 / 0.606
     / 0.359 ns, weight error fine +0.029 / +0.121 / +0.026 LSB, coarse +0.007 / +0.022 / +0.011 LSB,
     trig_margin 183 / 214 / 173 ps, stage delay 2.63 / 3.56 / 2.27 ns.
   - the dead zone in the coarse range (the dead_zone bench runs the fine range only): a scratch copy of
     the deck (build/scratch, not kept) with its sweep and bisections in the coarse range, the coarse weight
     in place of the fine one and the a path's delay from the coarse weight run: extracted stage 0.406 / 0.631 /
     0.322 ns (dz_lo / dz_hi at ss_cold -0.283 / +0.348 ns; trig_margin 205 / 295 / 177 ps), schematic at
     ss_cold 0.431 ns; no bit error, runt, hang or missing grant at any point (68 points a run). Limit 0.7.
   - the crossings (lsb_ratio with `--at`): fine LSB 0.765 ns at ff, 1.62 V, 125 C (coarse 3.062 ns, ratio
     4.004) and 0.867 ns at ss, 1.62 V, 125 C (ratio 4.014); 0.808 and 0.915 ns before the trim.
   CI on a clean clone of c1e861c (75 min 14 s, 462.6 core-minutes): guetra SIGNOFF OPEN (every failure in
   signoff/pending), guetra_stage8 SIGNOFF PASS; function_tt 1 LSB, power 56.885 uW, and every row that
   held on f5a9c9f held again (figures in the README). line_kick, unmet before, read 0.805% at tt (0.700 on
   f5a9c9f), 0.467 at ss_cold and 0.995 at ff_hot.

## Power with every stage running: the dummy loads and the C-element's keepers (seventh cut)

All runs at tt (1.8 V, 27 C), fine range, schematic, `signoff sim` unless said. "Stage energy" is a scratch
deck (build/scratch, not kept): one guetra_stage8 on its bias and the loaded fixture (146 units), din
5.5 ns (a negative residue of about 2.5 ns, as at most stages of a 14.4-LSB input), the clear at 40 ns for
20 ns, the line, the residue generator, the triggers and the stage's kit glue each on its own 0 V meter;
energy from VDD over the conversion and the clear, and per device the charge of each PMOS whose source is
VDD (and of the unit's devices).

1. **Missed: power when every stage runs.** The power bench converted 127 LSB, where stage 7's residue is
   about zero: stage 7 granted a zero and the OVR-check stage never started (item 5 of the fifth cut's
   section chose that width). A conversion's energy depends on how many stages run before one grants a
   zero, since the kill keeps the later stages cleared; with no zero all eight run. Fix of the bench:
   benches/power.py converts 14.4 LSB twice and fails unless every stage, the OVR-check stage included,
   starts and grants an event in each conversion (benches/guetra_meas.py, stages_run_failures). 10.3 LSB
   granted a zero at stage 6 in the second conversion on the schematic (dev run of a scratch copy of the
   bench): with the weight errors of each stage at tt (CI on c1e861c) its inputs come within 0.44 LSB of a
   weight, 14.4 LSB's within 0.49. On the sixth cut 14.4 LSB read **61.246 uW** (stages 49.307, bias 8.255,
   front 0.728, done 0.628, glue 0.528, IREF 1.800; 1,915 s of ngspice, 2,943 MB), against 56.885 for 127 LSB.
2. **Where the energy goes (stage energy, sixth cut).** 2,632 fJ a conversion for the weight-8 stage:
   line 603 (ten units, about 60 fJ each: a unit's output PMOS 31.5 fJ as it fires, its clear PMOS 31.3 at
   the clear, of which about 16 is a's charge and the rest the starvers' current through the switch until
   the unit's input falls), residue generator 1,010 (its two units included), triggers 712, the stage's
   kit glue 307 (the clear NOR's clrb, 200 of it at the clear). The largest single loads in the residue
   generator: a and b (86 and 84 fJ, each a 12 fF long net and the gates of the phases, the C-element, the
   triggers' replica and the idle sense), the C-element's output ab (77 fJ: its two keepers' 0.42/4 gates,
   about 24 fF), se (74 fJ). The stage's two dummy loads (the line's XLD and the a path's XRL) fire like
   every unit though nothing reads their output.
3. **Attempts (stage energy, residue generator and line).** (a) The C-element's keepers at L = 2: -35 fJ.
   (b) No NMOS keeper: -56 fJ (cb would float low between a's and b's fall at the clear; not kept). (c) Each
   keeper a least-size switch on ab at cb and a 0.42/4 device at the rail with its gate on the other rail
   (always on): -71 fJ, kept. (d) The dummy loads' starvers on VSS, so that they never fire: line -47 fJ,
   residue generator -47 fJ, din-to-e time -5 ps; with (c), 58.529 uW on the power bench (stages 46.590;
   2,165 s of ngspice). Not kept: line_kick rose to 0.884 / 0.506 / 1.067% at tt / ss_cold / ff_hot (0.805 /
   0.467 / 0.995 in CI on c1e861c; +9.9% at tt), since vbn lost 16 units' starver gates, about a tenth of its
   capacitance. (e) The dummy loads' cascode gate on VSS instead, their starvers left on vbn in the idle
   units' state: with (c), line -50 fJ and residue generator -116 fJ against the sixth cut (2,466 fJ the
   stage, -166), line_kick 0.812 / 0.469 / 1.006% (vbp loses 16 cascode gates, a small part of its
   load); kept. (f) The bias's gain of 2 from one NMOS copy into a PMOS diode of half the width (XN2 gone,
   XP0 1/4, XP1 two 1/4 devices; bias bench, scratch tree): static 4.49 uA for 5.59 at tt (-1.98 uW), but
   the coarse starver current moved -1.4% at tt and -3.0% at ss_cold (the vbp legs' mirror from a narrower
   diode) and power-up settling at ss_cold rose from 1,807 to 1,885 ns; with XP0 kept 2/4 at 1 uA and every
   leg doubled instead, 1,807 to 2,039 ns (limit 2 us) and +4.4% coarse current at ss_cold. Not kept: the
   LSB in the coarse range would move against the trims of the sixth cut.
4. **Fix (seventh cut).** spice/guetra_line*.spice: the dummy load XLD has its cascode's gate on VSS (port
   vbp tied to VSS); spice/guetra_resgen.spice: XRL likewise, and the C-element's keepers as in 3(c) (two
   devices more a stage: 3,988 device instances in the core). The weight stays W units: the line's load and
   the a path's copy change together. A dummy load's a stays near VDD (it shares charge with m only), and
   m keeps its charge between conversions. The converter has 160 units on vbn and 144 on vbp; the
   bias-load fixture takes both counts (benches/lib/guetra_bias_load.sp, n and np) and the benches that use
   it give them (dead_zone and lsb_ratio n 146, np 133; history 94 and 79; line_kick 60 and 46). The drawn
   stage: layout/guetra_stage8.tcl starts the vbp line at unit u8 and takes the dummies' vbp stacks down to
   the VSS rail in the gap between them; layout/guetra_resgen.tcl draws each keeper as [cb] S (ck) R [rail],
   R_n's gate up on m2 to VDD, R_p's over its island and down a poly strip past the islands to a contact
   whose li joins R_n's rail contact (the C-element 0.85 um wider). spice/guetra_bias.spice: the vbp
   capacitor XCP 3x3 -> 3x3.7 um (item 5).
5. **Each stage's weight in the whole converter (a scratch script, build/scratch, not kept: the code benches'
   calibration conversion alone, `gd.clear_deck(..., weigh=True)`, fine, LSB).** At ss_cold, stages 1 to 7
   and the OVR stage, before the change (CI on c1e861c): +0.023 +0.117 +0.108 +0.091 +0.085 +0.073 +0.033
   +0.033. With 3(c) and 3(e): +0.029 +0.137 +0.096 +0.064 +0.052 +0.063 +0.041 +0.041 (stage 2 +17%); with
   3(c) alone (scratch tree): +0.027 +0.121 +0.109 +0.094 +0.068 +0.046 +0.039 +0.041; with 3(c), 3(e) and
   XCP 3x3.7, which gives vbp back the 16 dummies' cascode gates and their wiring (about 17 fF): +0.026
   +0.095 +0.112 +0.058 +0.054 +0.055 +0.035 +0.039 (worst +0.112), kept. The figures move by about 0.02
   between cuts that change no line (stage 2 and 3 trade places). At tt with 3(c) and 3(e) (before XCP):
   fine +0.006 +0.056 +0.047 +0.023 +0.022 +0.009 +0.013 +0.016 (worst +0.061 before), coarse +0.002 +0.123
   +0.068 +0.036 +0.023 +0.014 +0.008 +0.008 (+0.121 before); coarse at ss_cold -0.002 +0.063 +0.030 +0.017
   +0.007 +0.007 +0.003 +0.005 (+0.067 before); with XCP, fine at tt +0.005 +0.063 +0.049 +0.025 +0.006
   +0.010 +0.014 +0.015. With XCP: line_kick 0.797 / 0.464 / 0.999% (0.805 / 0.467 /
   0.995 before); bias bench at ss_cold: power-up settling 1,806 ns (1,807 before), to coarse 792 ns (752),
   static 5.44 uA.
6. **Results of the seventh cut (dev; `signoff sim` at the corner named, extracted: `signoff run -j 3
   signoff/guetra_stage8.toml`).** XCP's change came after the power, dead_zone, lsb_ratio and extracted
   runs (it adds no current and no device; CI runs them all on the final netlists).
   - power **58.525 uW** at tt on the 14.4-LSB bench, every stage and the OVR-check stage granting an event
     in both conversions (codes 14, 14): bias 8.255, stages 46.590, front 0.728, done 0.627, glue 0.525,
     IREF 1.800; 3,988 devices, 2,212 s of ngspice (with eight other processes), 2,956 MB.
   - lsb_ratio 3.969 / 3.948 / 4.130 (fine LSB 1.0094 / 1.1749 / 0.9851 ns).
   - dead_zone, schematic, fine: 0.281 / 0.428 / 0.228 ns (trig_margin 170 / 189 / 161 ps, stage delay 2.67
     / 3.58 / 2.33 ns, weight error +0.014 / +0.021 / +0.015 LSB). Each run took over 20 minutes with eight
     other processes on the machine, past the bench's 20-minute guard (a scratch configuration with 60
     minutes gave the figures); the sixth cut's netlists in the same deck, run beside it from a copy of the
     last commit, had not finished either after 19 minutes of ngspice (stopped there).
   - extracted stage: SIGNOFF PASS (DRC, LVS, extraction, the layout fault caught); dead_zone 0.450 / 0.603
     / 0.363 ns, trig_margin 183 / 214 / 167 ps, stage delay 2.63 / 3.61 / 2.27 ns, weight error fine +0.032
     / +0.125 / +0.028, coarse +0.006 / +0.022 / +0.011 LSB; 468.6 fF of wiring, area 4120 um2.
   - the dead zone in the coarse range, extracted stage at ss_cold (the scratch copy of the deck that the
     power section's item 10 describes, made again: build/scratch, not kept): 0.631 ns (dz_lo / dz_hi -0.277 /
     +0.355 ns, trig_margin 292 ps); no bit error, runt, hang or missing grant in 68 points. Limit 0.7.
7. **CI on a clean clone of 8fa79fd (this machine).** guetra_stage8 SIGNOFF PASS (dead_zone 0.453 / 0.603 /
   0.363 ns extracted); lsb_ratio 3.969 / 3.949 / 4.130, dead_zone 0.281 / 0.428 / 0.228 ns, completion
   15.59 / 19.90 / 13.81 ns, power **58.515 uW** (stages 46.576; every stage granted an event in both
   conversions; 2,103 s of ngspice), history 0.0003 / 0.021 / 0.062%, line_kick 0.797 / 0.464 / 0.999%; the burst at tt 0 failures,
   function_tt 1 LSB (calibration 0.98801 / 4.02461 ns). The code benches ran their
   conversions one process at a time and ended past their guards with no figure: ngspice took about 39 ms
   a Newton iteration on the whole converter on this machine (completion at tt: 26,218 iterations in
   1,033 s), about three times the 13 ms of 8acb455's runs (the power bench's iterations were the same on
   the sixth and seventh cuts: 53,078 and 53,213). The burst at ss_cold ran past its 65-minute guard; guetra ended SIGNOFF FAIL on these
   time-outs after 142 min 10 s (guetra_stage8 SIGNOFF PASS).

## CI time on a slower machine (after CI on 8fa79fd)

CI on 8fa79fd ran 142 minutes on this machine (8 cores at 2.0 GHz, 23.5 GiB) and past the CI machine's
120-minute limit. Runs below: plain ngspice on copies of the decks that CI's run folders of 8fa79fd hold
(build/signoff/guetra/spec/BENCH/CORNER, a clean clone outside the project's tree), with signoff's start-up
file (SPICE_USERINIT_DIR), one thread, at most four processes on the machine; or `signoff sim` where said.

1. **The machine, not the cut.** `signoff sim signoff/guetra.toml completion --corner tt` on the sixth cut
   (a worktree of c1e861c) and on the seventh, side by side on an idle machine: 913.1 s and 940.1 s of
   ngspice (26,154 and 26,218 transient iterations, 3,972 and 3,988 devices), about 35 ms an iteration; the
   same bench took 512 s in CI on c1e861c beside five other whole-converter processes. The seventh cut
   costs what the sixth did; the machine runs ngspice about twice as slowly as it did then.
2. **Where CI's time went on 8fa79fd (benches/ci_cost.py, and the run folders' logs).** 901.9 core-minutes
   were summed; the code benches' processes that their guards ended are not in it (code_fine needs about 68
   minutes a corner one process at a time: its calibration 631 s, a conversion about 430 s; code_coarse
   about 54: 800 s and about 610 s), so the whole-converter benches needed about 730 core-minutes and the
   plain decks about 300 (the extracted stage's dead_zone 119, dead_zone 73, line_match 90, history 42). A
   whole-converter process peaks at 3.0 GB, so 23.5 GiB holds six at once: 730 / 6 is about 120 minutes
   however the benches are ordered. signoff took the six code benches first (row order), each in one
   process (no room for a second), for about 50 minutes; the dead_zone and line_match decks came next in
   the six jobs, and completion, power and the burst started only 73 to 76 minutes in. signoff/
   guetra_stage8.toml ran its three dead_zone corners one after another: 119 minutes.
3. **Huge pages for ngspice's heap (kept).** A whole-converter process holds about 3 GB, most of it the
   kit's model bins copied into each of about 4,000 MOSFET instances, and every Newton iteration reads one
   bin of each: a page-table walk per device on 4 kB pages. With `GLIBC_TUNABLES=glibc.malloc.hugetlb=1`
   glibc asks for transparent huge pages on its heap (the kernel's setting here is madvise): the
   completion deck at tt took 772.5 s of analysis against 856.1 s (795 against 878 s elapsed, both run side
   by side), with the same 26,218 iterations, every printed figure equal, and the same peak memory (3,019
   and 3,017 MB); line_match's sample 1 (with KLU) 59.2 s against 74.0 s. The Makefile exports it to every
   process that make starts; signoff passes it on to ngspice (seen in /proc/PID/environ of a `signoff sim`
   run, whose ngspice then held 800 MB of huge pages).
4. **line_match with KLU (kept).** The one deck that ran on ngspice's default sparse solver: sample 1 took
   157.2 s (factor 38.5 s, solve 21.0 s) and 81.5 s with KLU (6.1 and 1.7 s), in the same 4,925 iterations,
   with msb_minus_rest_lsb -4.88648 and lsb_ns 1.08179 both ways.
5. **The extracted stage's corners side by side (kept).** The Makefile runs each block-level
   configuration with BLOCK_JOBS = min(3, cores - 1) benches at a time, at nice 10: the six
   whole-converter processes, which the memory caps and which set CI's length, keep a core each, and the
   three dead_zone decks (about 0.4 GB each, estimated from their device count, not measured) share what is
   left.
6. **One signoff job beyond the slots (kept).** SIGNOFF_JOBS = min(procs + 1, cores - 1): 7 here. While
   the six code benches hold the six slots, the seventh job runs the plain decks that come next in row
   order (dead_zone, line_match), so fewer of them are left to hold jobs when completion, power and the
   burst come.
7. **Guards from that run.** The burst 100 minutes a corner (ss_cold waited 16 minutes for its first slot
   and ran past 65), code_fine 90 and code_coarse 75 (one process at a time, item 2), power 60 (2,103 s of
   ngspice), completion 30, dead_zone 45, history 30, the extracted stage's dead_zone 75; one
   whole-converter ngspice process 4,500 s (benches/guetra_deck.py).
8. **Tried and not kept.** ngspice's itl4 (the iterations a time point may take before the step is cut)
   at 30 and at 100 on the completion deck: the same 26,218 iterations, 6,122 time points and 1,684
   rejected, so the rejections are the truncation error's, and no time was saved.
9. **What was not changed.** No netlist, tolerance, largest step, bench case or corner. A conversion's
   cost stays where its edges are: in CI's records of code_fine at tt each fine conversion had about 2,000
   accepted time points, 150 of them before TIN rose and 400 to 440 after DONE (the record runs to 218 ns
   for every width; DONE came at 110 to 117 ns); a coarse conversion about 3,450, of which 290 to 1,210
   after DONE. Ending each record 40 ns after DONE would save some of those idle points, which take fewer
   iterations than the edges; not done here.
10. **CI on a clean clone of 22e3e55 (this machine, empty HOME): green, 95 min 48 s, 723.4 core-minutes.**
   guetra SIGNOFF OPEN (every failure in signoff/pending), guetra_stage8 SIGNOFF PASS (at about 47 minutes;
   its three corners 45.0, 46.9 and 46.1 minutes side by side), both planted faults caught, every figure as
   on 8fa79fd to the digits printed where both runs gave one (lsb_ratio, dead_zone, completion, power,
   history, line_kick, the burst at tt); the code rows, which 8fa79fd's run left without a figure, read
   fine 0.420 / 0.414 / 0.453 LSB and coarse 0.244 at every corner (fitted gains 0.996 to 1.001), the
   function row 0 failures at every corner. The core-minutes: the burst 192.6, code_fine 135.9,
   code_coarse 110.2, completion 30.4, power 21.5 (whole converter 490.6), the extracted stage's dead_zone
   138.0, dead_zone 38.8, line_match 27.2, history 23.4, line_kick 3.2, lsb_ratio 2.4. The machine ran
   faster than on 8fa79fd's run, by more than the huge pages give: code_fine's fine calibration took 407 to
   423 s of ngspice (631 there), a fine conversion about 270 s (430), completion at tt 623 s (1,033). The
   code benches ended 35 to 46 minutes in (each one process at a time, as before), completion, power and
   the burst had started by about 45 minutes, and the last 10 minutes ran two burst sequences alone. Still
   over 60 minutes (pending, ci-time).
11. **A second CI on a clean clone of 876b021 (comments and docs only after 22e3e55), the same machine,
   later the same day: slower.** Every bench but the burst had ended 93 minutes in, with the same figures
   to the digits printed (code rows, completion, power 58.515 uW, dead_zone and the extracted stage's,
   history, line_kick, msb_match's 30 samples; guetra_stage8 SIGNOFF PASS), but ngspice ran about 40%
   slower than in item 10's run: completion at tt 889 s (623), power 1,910 s (1,289), code_fine at tt
   3,373 s (2,690), the burst's calibrations 436 to 504 s (317 to 328). The bursts were still in their
   sequences at 93 minutes (item 10's ended with its run, at 95 minutes); the run's end is not recorded here.
   So CI's length on this kind of machine moves by a third from one run to the next, and at the slow end
   it reaches the CI machine's 120-minute limit: the cost of a conversion has to come down (pending,
   ci-time).

## CI time: what the plan can reach (after CI on 0ea844c passed the CI machine's 7,200 s)

CI on the CI machine, on a clean clone of 0ea844c (22e3e55's circuits, benches and plan; only comments and
records after it), did not end within its 7,200 s: its log ends with make's "Terminated" after both
signoff runs had started. Runs below: plain ngspice on copies of CI's decks (the run folders of a clean
clone of 876b021, build/signoff/guetra/spec/BENCH/CORNER) with signoff's start-up file, one thread each,
or `signoff sim` where said ("dev"); scratch decks and scripts outside the project, not kept.

1. **The machine's speed moves, most for the whole converter.** dead_zone at tt: 12.8 minutes in the CI
   on 876b021, 17.4 in the CI on 0ea844c here (item 5), 13.0 in a dev run on an otherwise idle machine
   (the drawn stage's, extracted, 14.4 / 16.7 / 15.2 at tt / ss_cold / ff_hot). code_fine's process of three
   fine conversions at tt: 1,156 s in the CI on 876b021; one of them (64 LSB, CI's deck cut to that
   conversion) 162.7 s of analysis in a dev run beside three other ngspice processes, and 186 to 214 s
   for each of six copies run at once on the 8 cores (1.24 times, with no core shared): whole-converter
   processes slow each other through what they share, the memory and its cache. In the slow CI on
   876b021 that code_fine process took about 2.2 times its dev time (three conversions and a setup),
   dead_zone at tt its dev time.
2. **Where a whole-converter process's 2.9 GiB goes.** 0.78 MB a kit MOSFET instance: 200 and 800
   instances of nfet_01v8 (operating point only) peaked at 174,668 and 640,488 kB. With a scratch copy of
   the kit's subcircuit that holds only the bin the size picks, 0.05 MB: each instance carries all 48 bins
   of its type (the kit's model cards sit inside its subcircuit and read the instance's w and nf, so
   ngspice copies them per instance). Mid-run, 2,969 MB of the heap's 3,073 MB were in use (glibc's
   malloc_stats, called through gdb in a running code_fine deck): live data, nothing to trim. An
   inverter chain of 4,000 MOSFETs, 2,222 iterations either way: load 39.9 s with the kit, 36.2 s with
   the one-bin copy. The bins cost memory, and with it the slots; the project uses the kit's models as
   signoff's header gives them. The load is most of a whole-converter run: 4.6 us a device and Newton
   iteration in the 64-LSB run above (123 of its 163 s), 6.2 us for completion at tt in 876b021's CI (653
   of 853 s).
3. **A record's end after DONE.** The 64-LSB conversion of CI's code_fine deck run to 218 ns (as CI) and
   to 140 ns (DONE at 98 ns): 6,709 against 5,773 iterations, 162.7 against 152.8 s of transient
   analysis. The idle points are cheap: ending each code conversion 40 ns after DONE would save about 6%
   of it. Not done.
4. **dead_zone's reset.** A copy of the extracted stage's deck with three `alterparam` and `reset` and two
   25 ns transients: about 1 s a reset against 11.4 s a transient. The transients are its cost.
5. **CI's timelines** (the run folders' file times). On 876b021 (slow): code_coarse's corners ended 45 to
   49 minutes in, code_fine's 56 to 59; signoff's seventh job ran dead_zone's three corners one after
   another until 54 minutes; line_match's samples took the jobs that the code benches gave back (45 to
   57 minutes); completion, power and the burst started 56 to 59 minutes in, and the burst's corners
   ended 100 to 109 minutes in. On a clean clone of 0ea844c here (stopped at 91 minutes, item 7):
   code_coarse ended 40 to 44 minutes in, code_fine 52 to 56, each bench's processes one at a time
   (code_fine's wall time equal to its ngspice time, 2,375 to 2,600 s); dead_zone's corners 17.4, 18.6
   and 17.5 minutes one after another; completion, power and the burst started 52.5 to 56 minutes in;
   completion took 870 to 919 s of ngspice (623 in CI on 22e3e55), power 1,802 s (1,289).
6. **A schedule model** (a scratch script): signoff's jobs in the locked rows' order, six slots, each
   bench's processes with their needs (a calibration before its conversions, a bench's further processes
   only where memory and cores allow), with the process times of 22e3e55's CI (a fast day) and of
   876b021's (a slow one). With the plan as it is it ends at 90 and 122 minutes (CI: 96, and over 110).
   More signoff jobs (8 to 60, memory aside), a line that serves the burst's and the power bench's
   processes first, the drawn stage's corners one or three at a time, and seven or eight slots end it at
   80 to 91 minutes on the fast day and 110 to 122 on the slow one: on the slow day the whole-converter
   work alone fills six slots for 107 minutes (641 slot-minutes), and CI passes 120 minutes however it is
   packed. Two changes were written with their tests and dropped before any CI: the line (in the model
   at most a few minutes, and completion, with its 30-minute guard, would wait behind the burst's
   processes), and eight signoff jobs (in the model about 5 minutes off the hand-over from the code
   benches to completion, power and the burst, when only two to four slots were held for 6 to 10
   minutes in CI on 22e3e55 and on 0ea844c here; but the drawn stage's three decks at nice 10, which now
   take the eighth core in the first 45 minutes, would move to the second half, and their count of
   ngspice processes would hold back the burst's further processes, which start only while fewer
   ngspice processes run than cores). Neither was kept.
7. **Further processes counted every ngspice (changed).** A bench's further whole-converter process
   (`may_start_extra`) waited while fewer ngspice processes than cores were running, and the count took
   the stage-8 configuration's three decks at nice 10 and every block deck. In the CI on 0ea844c here,
   from 40 minutes in, code_coarse's three slots came free while four line_match samples and the three
   stage-8 decks ran beside code_fine's three processes (ten ngspice): code_fine could not start its
   further processes, two to five of the six slots were held for 13 minutes (40 to 53 minutes in), and
   completion, power and the burst started only when code_fine ended. From 70 minutes in five slots were
   held beside the three history decks (eight ngspice, 6.9 to 7.6 GiB free) for 11 of 12 minutes, and the
   burst at tt and at ff_hot ran its coarse calibration after its fine one. At 91 minutes six of the
   burst's nine sequences were running (started 69 to 76 minutes in, after the calibrations) and none had
   ended; with the times of 876b021's sequences (19 to 26 minutes) the last three would have ended about
   115 to 125 minutes in (an estimate). The run was stopped there, by its process ids. Now
   (benches/guetra_jobs.py) the count takes only ngspice at the bench's nice or below, and a further
   process may start while that count is at most the cores (one beyond them after its start); memory (6.2
   GiB free) and a free slot are still required. CI on a clean clone of 94a1511: item 9.
8. **What has to come down.** The whole-converter work. The calibrations (five a corner and the power
   bench's: each bench measures its own LSB in its own run, R11) are about a fifth of it on the slow day,
   the conversions the rest. A conversion costs its device instances (3,988; the
   residue generator, triggers and glue are 274 of each stage's, 55% in all) times its Newton
   iterations (about 6,700 for a fine conversion at tt, most on the units' edges at trtol 1 and the
   0.25 ns step that the edges need). So the fix is a converter with fewer instances; not attempted in
   this cut (pending ci-time).
9. **CI on a clean clone of 94a1511 (this machine, empty HOME): green, rc 0, 112 min 31 s, 974.9
   core-minutes** (whole converter 613.5: burst 237.2, code_fine 170.5, code_coarse 137.0, completion
   39.8, power 29.0; dead_zone 60.8 and the drawn stage's 195.6, at nice 10 beside the rest; line_match
   44.2; history 52.2). guetra SIGNOFF OPEN (every failure in signoff/pending), guetra_stage8 SIGNOFF
   PASS; every figure as in CI on 22e3e55 to the digits printed (lsb_ratio, code rows, dead_zone and the
   drawn stage's, msb_match, completion, power 58.515 uW, function, history, line_kick). The code benches
   now ran further processes (code_fine at ff_hot: 2,292 s of wall time for 3,323 s of ngspice), but the
   machine ran the whole converter about 15% slower than in the run of item 7 (the calibrations 456 to
   675 s against 403 to 565), at the hand-over the free memory (3.7 to 5.5 GiB beside four line_match
   samples) held the further processes back, completion, power and the burst started 53 to 58 minutes
   in, and the burst's last sequences ended 112 minutes in. Under the CI machine's 120 minutes by 7.5
   minutes: on a slower day CI passes it (items 6 and 8; pending ci-time).

## CI on the machine of bda4eac (after the CI machine's 7,200 s passed again)

The CI runs that these notes name on 8fa79fd, 22e3e55, 876b021, 0ea844c and 94a1511 were made on work
whose CI on the CI machine did not end in time, so those commits never landed; their work (94a1511's
circuits, benches and plan, with the mend of the room check after it) is one commit, bda4eac. No
circuit, bench, tolerance, step, case or plan was changed for the runs below.

1. **The machine.** 8 cores of an Intel Xeon at 2.60 GHz (lscpu: model 106, under KVM) and 23.5 GiB,
   against the 2.0 GHz machines of the runs above. `signoff sim signoff/guetra.toml completion --corner
   tt` on an idle machine: 460.7 s of ngspice (447.7 s of analysis, 26,218 transient iterations, 4,438
   accepted and 1,684 rejected time points, as in every run of the seventh cut; load 334.6 s, about 3.1 us
   a device and iteration; the two operating points 10 s; setup 16 s), against 913 s on an idle 2.0 GHz
   machine (CI time on a slower machine, item 1).
2. **Device bypass again (not kept).** A copy of that deck with `.option bypass=1`, run side by side with
   the unchanged copy: 354 s against 445 s, and it moved edges: the fine LSB 0.985553 ns against 0.984213
   (+0.14%), so the 127-LSB input fell 0.17 ns later. As on the third cut, dropped.
3. **CI on a clean clone of bda4eac (this machine, empty HOME): green, 69 min 8 s, 546.4 core-minutes**
   (whole converter 360.8: burst 135.4, code_fine 101.6, code_coarse 80.5, completion 25.8, power 17.5;
   dead_zone 28.4, the drawn stage's 101.7 at nice 10, history 28.9, line_match 22.3). guetra SIGNOFF OPEN
   (every failure in signoff/pending), guetra_stage8 SIGNOFF PASS, both planted faults caught; every
   figure as in CI on 94a1511 to the digits printed (power 58.515 uW, lsb_ratio worst 4.130, code_fine
   0.420 at tt and 0.453 at worst, code_coarse 0.244, dead_zone worst 0.428 and the drawn stage's 0.603,
   msb_match 0.388, completion worst 19.897 ns, function 0, function_tt 1, history worst 0.062%,
   line_kick 0.999%). The code benches and the drawn stage's decks ended 33 to 34 minutes in, and
   completion, power and the burst's calibrations had started by then (the monitor's counts, once a
   minute, and the run folders' file times); from there on six whole-converter processes held the six
   slots, beside the three history decks from about 40 to 52 minutes and with cores idle otherwise (the
   memory, not the cores, set the pace), and in the last 10 minutes four, then two burst sequences ran.
   Completion at tt took 529.6 s of ngspice beside five other whole-converter processes (623 s on 22e3e55,
   803.7 on 94a1511). On the 2.0 GHz machines of the runs above the same work took 96 to 113 minutes here
   and passed 120 on the CI machine; the cost of a conversion is still the fix (pending ci-time).
