#!/usr/bin/env python3
"""power: the converter's supply power in the fine range at 2 MS/s, with its split by block.

    power.py

One ngspice process: a calibration run gives the corner's fine LSB, then a separate run converts two
127-LSB pulses 500 ns apart, CLR from the bench.  Power is the average over one period, the second, of
the converter's supply; the split comes from the core's 0 V supply meters (Vi_* in
spice/guetra_core.spice) and the meter of the 1 uA reference.  Prints each part, their sum and the
total; fails when they differ by more than 2%, a conversion was not read, or a stage before the last
saw a zero (stage 7 did not start), which would leave lines and logic idle and the figure low.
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
# Full scale, in range. Every stage's residue is then at least 1 LSB up to stage 6 (63, 31, 15, 7, 3, 1), so
# stages 1 to 7 start and run their lines whatever the weight errors; stage 7's residue is about 0 (a zero:
# bit 0 reads 1, and the weight-1 OVR stage stays cleared). No width in range keeps every residue clear of
# the dead zone: with half an LSB left over (120.5, as this bench had it), the cut with the clear on a
# granted a zero at stage 4 (0.5 LSB) and stages 5 to 8 never started, which read 45.4 uW for about 60
# (docs/design-notes.md, power)
WIDTH_LSB = 127.0
SAVES = ["TIN", "DONE", "CLR", "OVR"] + gd.BITS + list(gd.CAL_NODES.values())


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
        if len(edges["s1"]) != len(starts):
            raise gd.BenchError(f"stage 7 started {len(edges['s1'])} times in {len(starts)} conversions: a stage "
                                "before it saw a zero, and the lines and logic behind it did not run")
        if len(caps) != len(starts) or any(o for _, _, o in caps):
            raise gd.BenchError(f"{len(caps)} conversions read (OVR {[o for _, _, o in caps]}), "
                                f"{len(starts)} in range expected: the input was not in range")

    return gd.main_guard("power.py", body)


if __name__ == "__main__":
    sys.exit(main())
