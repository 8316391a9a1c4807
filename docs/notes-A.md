# Notes: unit, bias and lines (guetra_unit, guetra_bias, lines)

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

## Second round (vbp droop, fine LSB, ratio)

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
