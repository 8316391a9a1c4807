#!/usr/bin/env python3
"""burst: back-to-back conversions from a reset, through the capture logic, in both ranges at their rates.

    burst.py --cases tests/cases/burst.txt

A calibration process (a clear deck) measures the corner's fine and coarse LSB on the converter
itself; then one transient of the converter with the capture logic acting through d_cosim converts
every pulse of the cases file (tests/cases/burst.txt: `RANGE WIDTH_LSB [OFFSET_NS [TAG]]`), fine
pulses 500 ns apart (2 MS/s), coarse 2 us apart (500 kS/s).  Where RANGE is asked to change between
pulses, it changes after the previous conversion and the next pulse waits for the logic's settle
hold.  A `toggle` pulse has RANGE asked to change 20 ns after it starts, inside its conversion; an
`after_ack` pulse starts 20 ns after the previous conversion's ACK (CLR rising), which the bench
places from an estimate of when that conversion ends; the interval actually met is printed.
Prints failures, code_error_lsb (from floor(width / nominal LSB)), devices, sim_s and peak_mb.
"""

import argparse
import os
import re
import sys

import guetra_deck as gd
import guetra_meas as gm

PERIOD_NS = {"fine": 500.0, "coarse": 2000.0}
CLK_NS = 10.0              # the capture logic's clock (100 MHz)
STAGE_NS = 3.0             # a stage's own delay at most (architecture's budget), for the estimates
ACK_NS = 5.0               # ACK within 5 ns of DONE
T_RST_HIGH_NS = 1.0        # rst_n high from power-up for 1 ns: an edge for the asynchronous reset
T_RST_LOW_NS = 30.0        # then low until here


def rtl_params():
    """The capture logic's integer localparams that plain arithmetic gives (SystemVerilog's integer
    division), each from the ones before it."""
    text = gd.read(os.path.join(gd.ROOT, "rtl", "guetra_capture.sv"))
    text = re.sub(r"//[^\n]*", "", text)
    vals = {}
    for name, expr in re.findall(r"localparam\s+(?:int\s+)?(\w+)\s*=\s*([^;]+);", text):
        if re.fullmatch(r"[\w\s+\-*/()]+", expr):
            try:
                vals[name] = int(eval(expr.replace("/", "//"), {"__builtins__": {}}, dict(vals)))  # noqa: S307
            except (NameError, SyntaxError, ZeroDivisionError):
                pass
    return vals


def hold_ns(params):
    """The settle hold (and reset hold) of the capture logic in ns; the older logic's SETTLE_CYCLES."""
    clk = params.get("CLK_PERIOD_NS", CLK_NS)
    for name in ("SETTLE_HOLD_CYCLES", "SETTLE_CYCLES"):
        if name in params:
            return params[name] * clk
    raise gd.BenchError("rtl/guetra_capture.sv names no SETTLE_HOLD_CYCLES")


def schedule(cases, lsb_ns, settle_ns, first_ns):
    """The pulses (dicts for gm.judge_burst), RANGE points asked for and the record's end (ns)."""
    pulses, range_pts = [], [(0.0, cases[0]["range"] == "coarse")]
    asked, t = cases[0]["range"], first_ns
    for c in cases:
        if c["tag"] == "after_ack":
            if c["range"] != asked:
                raise gd.BenchError("an after_ack pulse must be in the range asked for last")
            start = pulses[-1]["ack_est"] + 20.0
        else:
            if c["range"] != asked:
                change = pulses[-1]["end_est"] + 100.0
                range_pts.append((change, c["range"] == "coarse"))
                t = max(t, change + settle_ns + 300.0)
                asked = c["range"]
            start = t
        lsb = lsb_ns[c["range"]]
        width_ns = c["lsb"] * lsb + c["offset_ns"]
        end_est = start + gm.conversion_end_lsb(width_ns / lsb) * lsb + 7 * STAGE_NS
        p = dict(range=c["range"], start_ns=start, width_ns=width_ns, width_lsb=width_ns / lsb,
                 tag=c["tag"], end_est=end_est, ack_est=end_est + ACK_NS)
        pulses.append(p)
        t = start + max(PERIOD_NS[c["range"]], end_est - start + 150.0)
        if c["tag"] == "toggle":
            asked = "fine" if c["range"] == "coarse" else "coarse"
            range_pts.append((start + 20.0, asked == "coarse"))
        if c["tag"] in ("toggle", "after_ack"):
            t = max(t, p["ack_est"] + settle_ns + 300.0)
    return pulses, range_pts, pulses[-1]["end_est"] + 300.0


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cases", required=True)
    args = ap.parse_args()

    def body():
        sim_dir = gd.env("SIGNOFF_DIR")
        v = gd.vdd()
        cases = gm.read_burst_cases(args.cases)
        ranges = sorted({c["range"] for c in cases}, key=["fine", "coarse"].index)
        # the calibration with the numerics of the logic deck it serves (trtol 1, its largest step)
        cal_lines, devices = gd.clear_deck("GUETRA burst: the corner's LSB", ranges, [],
                                           tmax_ns=gd.LOGIC_TMAX_NS, trtol=1)
        cal = gd.run_deck(sim_dir, "burst_lsb", cal_lines)
        lsb_ns = {r: gd.calibrated_lsb(cal, r) * 1e9 for r in ranges}
        for r, x in lsb_ns.items():
            print(f"lsb_{r}_ns = {x:.5f}")
        # the reset hold and the settle hold after a RANGE change last as long (rtl/guetra_capture.sv)
        settle_ns = hold_ns(rtl_params())
        print(f"# the capture logic's settle and reset hold: {settle_ns:.0f} ns")
        pulses, range_pts, tstop = schedule(cases, lsb_ns, settle_ns, T_RST_LOW_NS + settle_ns + 200.0)
        saves = ["valid", "timeout", "ovr_q", "TIN", "RANGE", "DONE", "CLR"] + [f"code{k}" for k in range(6, -1, -1)]
        lines, _, ports = gd.logic_deck("GUETRA burst through the capture logic", sim_dir,
                                        [(p["start_ns"], p["width_ns"]) for p in pulses], range_pts,
                                        (T_RST_HIGH_NS, T_RST_LOW_NS), tstop, saves, "burst.txt")
        run = gd.run_deck(sim_dir, "burst", lines)
        w = gd.wave(sim_dir, "burst", saves)
        caps = [(t * 1e9, c, o) for t, c, o in gm.captures(w, v, flag="ovr_q")]
        timeouts = gm.crossings(w["time"], w["timeout"], v / 2)
        acks = [x * 1e9 for x in gm.crossings(w["time"], w["CLR"], v / 2, rising=True)]
        failures, worst, got, notes = gm.judge_burst(pulses, caps, timeouts)
        for p, c in zip(pulses, got):
            print(f"# {p['range']:6s} {p['width_lsb']:8.3f} LSB {p['width_ns']:9.3f} ns at {p['start_ns']:8.1f} ns "
                  f"{p['tag']:9s} -> {c}")
            if p["tag"] == "after_ack":
                before = [a for a in acks if a < p["start_ns"]]
                if before:
                    print(f"# after_ack: TIN rose {p['start_ns'] - before[-1]:.1f} ns after the last CLR rise")
        for n in notes:
            print(f"# {n}")
        print(f"conversions = {len(pulses)}")
        print(f"failures = {failures}")
        print(f"code_error_lsb = {worst:.3f}")
        gd.print_cost(devices, [cal, run])

    return gd.main_guard("burst.py", body)


if __name__ == "__main__":
    sys.exit(main())
