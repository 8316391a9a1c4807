#!/usr/bin/env python3
"""power: the converter's supply power in the fine range at 2 MS/s, with its split by block.

    power.py

One ngspice process: a calibration run gives the corner's fine LSB, then a separate run converts two
126.5-LSB pulses 500 ns apart (in range, and every line runs: no stage sees a zero), CLR from the
bench.  Power is the average over one period, the second, of the converter's supply; the split
comes from the core's 0 V supply meters (Vi_* in spice/guetra_core.spice) and the meter of the 1 uA
reference.  Prints each part, their sum and the total; fails when they differ by more than 2% or
a conversion was not read.
"""

import re
import sys

import guetra_deck as gd
import guetra_meas as gm

PERIOD_NS = 500.0          # 2 MS/s
# in range with a margin (126.5 LSB read over range in the second conversion of a train on the
# 8-device unit: the LSB of a conversion that follows another is shorter than the calibrated one), and
# no integer: no stage sees a zero, so every line runs
WIDTH_LSB = 120.5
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
                                       currents=list(probes.values()))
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
        if len(caps) != len(starts) or any(o for _, _, o in caps):
            raise gd.BenchError(f"{len(caps)} conversions read (OVR {[o for _, _, o in caps]}), "
                                f"{len(starts)} in range expected: the input was not in range")

    return gd.main_guard("power.py", body)


if __name__ == "__main__":
    sys.exit(main())
