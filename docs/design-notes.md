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
