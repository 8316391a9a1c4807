#!/usr/bin/env python3
"""power: the converter's supply power in the fine range at 2 MS/s, with its split by block.

    power.py

One ngspice process: a calibration run gives the corner's fine LSB, then a separate run converts two
14.4-LSB pulses 500 ns apart, CLR from the bench.  At this width no stage grants a zero, so every stage,
the OVR-check stage too, runs its line and its logic: the conversion that costs the most (a zero at a
stage keeps the later stages cleared).  Power is the average over one period, the second, of the
converter's supply; the split comes from the core's 0 V supply meters (Vi_* in spice/guetra_core.spice)
and the meter of the 1 uA reference.  Prints each part, their sum and the total; fails when they differ by
more than 2%, a conversion was not read, or any stage did not start and grant an event in every
conversion, which would leave lines and logic idle and the figure low.
"""

import re
import sys

import guetra_deck as gd
import guetra_meas as gm

PERIOD_NS = 500.0          # 2 MS/s
# The largest time step of this bench's transients (its calibration too): 0.1 ns, against the converter
# benches' 0.25 ns (guetra_deck.TMAX_NS). Power is the sum of every node's charge, and at 0.25 ns ngspice
# stepped over part of it: on the cut before the clear moved to a, 52.14 uW at 0.25 ns (CI) against 68.136 uW
# at 0.1 ns; with the clear on a, 0.05 ns read 0.07% under 0.1 ns (docs/design-notes.md, power, item 1). The
# timing rows keep 0.25 ns, where their edges converged.
TMAX_NS = 0.1
# The input: every stage's input differs from its weight by about half an LSB or more, so that no stage
# grants a zero and all eight run. With w = 14.4 LSB the residues are 49.6, 17.6, 1.6, 6.4, 2.4, 0.4, 0.6
# and 0.4 LSB (stages 1 to 7 and the OVR stage), and with the weight errors of each stage at tt (CI on
# c1e861c, +0.06 LSB at most) each stage's input stays at least 0.49 LSB from its weight, twice the dead
# zone (0.28 ns at tt), and at least 0.43 with those errors doubled (10.3 LSB: 0.44 and 0.44). No width in
# range keeps the last stages more than half an LSB from their weights. A width whose residue at some stage
# is near zero (127 LSB: stage 7; 120.5 LSB on an earlier cut: stage 4) ends on a zero there and costs
# less: on the sixth cut 127 LSB read 56.9 uW (docs/design-notes.md, power).
WIDTH_LSB = 14.4
STAGES = [(str(k), f"xcore.xs{k}.s", f"xcore.e{k}", f"xcore.z{k}") for k in range(1, 9)]
SAVES = (["TIN", "DONE", "CLR", "OVR"] + gd.BITS + list(gd.CAL_NODES.values())
         + sorted({n for _, *nodes in STAGES for n in nodes} - set(gd.CAL_NODES.values())))


def core_meters():
    """The names of the core's supply meters (Vi_NAME VDD ...), lower case, from its netlist."""
    text = gd.read(f"{gd.ROOT}/spice/guetra_core.spice")
    names = [m.lower() for m in re.findall(r"^\s*V(i_\w+)\s+VDD\s", text, re.M | re.I)]
    if not names:
        raise gd.BenchError("spice/guetra_core.spice has no supply meters (Vi_* from VDD)")
    return names


def main():
    def body():
        sim_dir = gd.env("SIGNOFF_DIR")
        v = gd.vdd()
        starts = [gd.T_PULSE_NS, gd.T_PULSE_NS + PERIOD_NS]
        t0, t1 = starts[1] - 20.0, starts[1] - 20.0 + PERIOD_NS
        meters = core_meters()
        probes = {"total": "i(vdd)", "iref": "i(vi_iref)", **{m[2:]: f"i(v.xcore.v{m})" for m in meters}}
        meas = []
        for part, probe in probes.items():
            meas += [f"meas tran p_{part} avg {probe} from={t0}n to={t1}n", f'echo "i_{part} = $&p_{part}"']
        conv = gd.Conversion("power_run", "fine", [((s, 0.0), (0.0, WIDTH_LSB)) for s in starts],
                             [((s + 20.0, 135.0), 30.0) for s in starts], (t1 + 5.0, 0.0), SAVES, meas)
        lines, devices = gd.clear_deck("GUETRA power, fine, 2 MS/s", ["fine"], [conv],
                                       currents=list(probes.values()), tmax_ns=TMAX_NS)
        run = gd.run_deck(sim_dir, "power", lines)
        lsb = gd.calibrated_lsb(run, "fine")
        w = gd.wave(sim_dir, conv.name, SAVES)
        caps = gm.codes_at_done(w, v)
        print(f"lsb_ns = {lsb * 1e9:.5f}")
        print(f"# codes {[c for _, c, _ in caps]}, OVR {[o for _, _, o in caps]} for {WIDTH_LSB} LSB")
        # each conversion's own LSB, from its stage 1 and stage 7 lines (the calibration's LSB is
        # that of a conversion from the operating point)
        edges = {k: gm.crossings(w["time"], w[n], v / 2) for k, n in gd.CAL_NODES.items()}
        for j in range(min(len(e) for e in edges.values())):
            own = gm.lsb_from_stage_lines(*(edges[k][j] for k in ("s64", "dd64", "s1", "dd1")))
            print(f"# conversion {j}: its own LSB {own * 1e9:.5f} ns")
        # a supply source reads minus the current it delivers; a 0 V meter from VDD to a block reads
        # the block's current as it is
        total = -run.printed("i_total") * v * 1e6
        parts = {p: run.printed(f"i_{p}") * v * 1e6 for p in probes if p != "total"}
        for p, uw in parts.items():
            print(f"p_{p}_uw = {uw:.3f}")
        s, ok = gm.power_split(total, parts)
        print(f"p_sum_uw = {s:.3f}")
        print(f"p_uw = {total:.3f}")
        gd.print_cost(devices, [run])
        if not ok:
            raise gd.BenchError(f"the parts add up to {s:.3f} uW against a total of {total:.3f} uW (> 2%)")
        # each conversion's window is a period from 20 ns before its TIN (the second is the averaged one)
        ran = gm.stages_run_failures(w, v, [(x - 20.0) * 1e-9 for x in starts], PERIOD_NS * 1e-9, STAGES)
        for r in ran:
            print(f"# not every stage ran: {r}")
        if ran:
            raise gd.BenchError(f"{len(ran)} misses of a stage's start or event: the input did not run every "
                                "stage, and the figure is not the conversion that costs the most")
        if len(caps) != len(starts) or any(o for _, _, o in caps):
            raise gd.BenchError(f"{len(caps)} conversions read (OVR {[o for _, _, o in caps]}), "
                                f"{len(starts)} in range expected: the input was not in range")

    return gd.main_guard("power.py", body)


if __name__ == "__main__":
    sys.exit(main())
