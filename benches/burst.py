#!/usr/bin/env python3
"""burst: back-to-back conversions from a reset, through the capture logic, in both ranges at their rates.

    burst.py --cases tests/cases/burst.txt

Calibration processes (clear decks, one a range) measure the corner's fine and coarse LSB on the
converter itself.  The cases file (tests/cases/burst.txt: `RANGE WIDTH_LSB [OFFSET_NS [TAG]]`) is cut
into independent sequences by `sequence NAME [after PREV]` lines; each sequence is one transient of the
converter with the capture logic acting through d_cosim, from its own reset (so each pays the logic's
reset hold), in its own ngspice process.  Up to GUETRA_BURST_JOBS processes run at once (the first at
once, each further one only when the machine has room: benches/guetra_jobs.py); the calibrations go
first, then the sequences, the most pulses first, each as soon as the calibrations of its ranges are
done.  With fewer processes than sequences, a sequence marked `after PREV` follows PREV's pulses in
PREV's record (one reset serves both).  Fine pulses follow 500 ns apart (2 MS/s), coarse 2 us
apart (500 kS/s).  Where RANGE is asked to change between pulses, it changes after the previous
conversion and the next pulse waits for the logic's settle hold.  A `toggle` pulse has RANGE asked to
change 20 ns after it starts, inside its conversion; an `after_ack` pulse starts 20 ns after the
previous conversion's ACK (CLR rising), which the bench places from an estimate of when that
conversion ends; the interval actually met is printed.  Each sequence is judged on its own, and its
codes are printed as soon as it ends; the failures and the worst code error are combined, and codes
of one range must not go down as widths go up over every sequence together.
Prints failures, code_error_lsb (from floor(width / nominal LSB)), wall_s (the bench's wall time),
devices, sim_s (summed over the processes) and peak_mb.
"""

import argparse
import os
import re
import sys
import threading
import time

import guetra_deck as gd
import guetra_jobs as gj
import guetra_meas as gm

PERIOD_NS = {"fine": 500.0, "coarse": 2000.0}
CLK_NS = 10.0              # the capture logic's clock (100 MHz)
STAGE_NS = 3.0             # a stage's own delay at most (architecture's budget), for the estimates
ACK_NS = 5.0               # ACK within 5 ns of DONE
VALID_CLOCKS = 3           # VALID rises at most three CLK edges after DONE (two-flop synchroniser, then VALID's flop)
T_RST_HIGH_NS = 1.0        # rst_n high from power-up for 1 ns: an edge for the asynchronous reset
T_RST_LOW_NS = 30.0        # then low until here


def rtl_params():
    """The capture logic's integer localparams that plain arithmetic gives (SystemVerilog's integer
    division), each from the ones before it, with CLK_PERIOD_NS the bench wrapper's."""
    # the bench wrapper's CLK period first: the logic's holds are counted in its cycles
    top = re.sub(r"//[^\n]*", "", gd.read(os.path.join(gd.ROOT, "benches", "lib", "capture_cosim_top.sv")))
    clk = re.findall(r"localparam\s+int\s+CLK_PERIOD_NS\s*=\s*(\d+)\s*;", top)
    if len(clk) != 1:
        raise gd.BenchError("benches/lib/capture_cosim_top.sv names no single CLK_PERIOD_NS")
    text = gd.read(os.path.join(gd.ROOT, "rtl", "guetra_capture.sv"))
    text = re.sub(r"//[^\n]*", "", text)
    vals = {"CLK_PERIOD_NS": int(clk[0])}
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
        try:
            jobs = gj.jobs_from_env("GUETRA_BURST_JOBS", "burst_jobs")
        except gj.PlanError as exc:
            raise gd.BenchError(str(exc)) from exc
        cases = gm.read_burst_cases(args.cases)
        seqs = gm.burst_sequences(cases, jobs)
        ranges = sorted({c["range"] for c in cases}, key=["fine", "coarse"].index)
        # the reset hold and the settle hold after a RANGE change last as long (rtl/guetra_capture.sv)
        params = rtl_params()
        settle_ns = hold_ns(params)
        clk_ns = params.get("CLK_PERIOD_NS", CLK_NS)
        first_ns = T_RST_LOW_NS + settle_ns + 200.0
        print(f"# the capture logic's settle and reset hold: {settle_ns:.0f} ns")
        print(f"# {len(ranges)} calibrations and {len(seqs)} sequences ({', '.join(n for n, _ in seqs)}), "
              f"up to {jobs} ngspice processes at once (the first at once, each further one when the "
              "machine has room: benches/guetra_jobs.py)", flush=True)
        saves = ["valid", "timeout", "ovr_q", "TIN", "RANGE", "DONE", "CLR"] + [f"code{k}" for k in range(6, -1, -1)]
        out_lock = threading.Lock()
        t0 = time.monotonic()
        cal, done = {}, {}

        def say(lines):
            with out_lock:
                for ln in lines:
                    print(ln)
                sys.stdout.flush()

        def calibrate(rng, on_start):
            # one range a process, with the numerics of the logic decks it serves (trtol 1, their step)
            lines, devices = gd.clear_deck(f"GUETRA burst: the corner's {rng} LSB", [rng], [],
                                           tmax_ns=gd.LOGIC_TMAX_NS, trtol=1)
            run = gd.run_deck(sim_dir, f"burst_lsb_{rng}", lines, on_start)
            cal[rng] = (run, devices, gd.calibrated_lsb(run, rng) * 1e9)
            say([f"# calibration {rng}: LSB {cal[rng][2]:.5f} ns ({run.elapsed_s:.0f} s, "
                 f"{time.monotonic() - t0:.0f} s into the bench)"])
            return cal[rng]

        def sequence(name, seq_cases, on_start):
            lsb_ns = {r: cal[r][2] for r in {c["range"] for c in seq_cases}}
            pulses, range_pts, tstop = schedule(seq_cases, lsb_ns, settle_ns, first_ns)
            lines, _, _ = gd.logic_deck(f"GUETRA burst through the capture logic, sequence {name}", sim_dir,
                                        [(p["start_ns"], p["width_ns"]) for p in pulses], range_pts,
                                        (T_RST_HIGH_NS, T_RST_LOW_NS), tstop, saves, f"burst_{name}.txt")
            run = gd.run_deck(sim_dir, f"burst_{name}", lines, on_start)
            w = gd.wave(sim_dir, f"burst_{name}", saves)
            caps = [(t * 1e9, c, o) for t, c, o in gm.captures(w, v, flag="ovr_q")]
            # each capture at the DONE that made it: VALID comes up to three bench clocks later
            dones = [x * 1e9 for x in gm.crossings(w["time"], w["DONE"], v / 2, rising=True)]
            caps = gm.captures_at_done(caps, dones, VALID_CLOCKS * clk_ns + 20.0)
            timeouts = gm.crossings(w["time"], w["timeout"], v / 2)
            acks = [x * 1e9 for x in gm.crossings(w["time"], w["CLR"], v / 2, rising=True)]
            f, wst, got, notes = gm.judge_burst(pulses, caps, timeouts, lag_ns=0.0, monotonic=False)
            # printed as soon as the sequence ends (make's demo shows each sequence's codes then)
            out = [f"# sequence {name}: {len(pulses)} conversions, {tstop / 1000:.2f} us from its reset, "
                   f"{f} failures ({run.elapsed_s:.0f} s of ngspice, ended {time.monotonic() - t0:.0f} s "
                   "into the bench)"]
            for p, c in zip(pulses, got):
                out.append(f"# {name}: {p['range']:6s} {p['width_lsb']:8.3f} LSB {p['width_ns']:9.3f} ns at "
                           f"{p['start_ns']:8.1f} ns {p['tag']:9s} -> {c}")
                if p["tag"] == "after_ack":
                    before = [a for a in acks if a < p["start_ns"]]
                    if before:
                        out.append(f"# {name}: after_ack: TIN rose {p['start_ns'] - before[-1]:.1f} ns after the last CLR rise")
            out += [f"# {name}: {n}" for n in notes]
            say(out)
            done[name] = (pulses, got, f, wst, run)
            return done[name]

        # the calibrations first (every sequence needs one), then the sequences, costliest first: a
        # sequence costs about 150 to 230 s of ngspice a pulse at tt whatever its range or holds (zero's
        # 4 pulses took 910 s, toggle's 3 728 s, coarse's 2 675 s; docs/design-notes.md, third cut), so
        # by its number of pulses, then its record's length (with the nominal LSB)
        items = [{"name": f"cal_{r}", "needs": [], "rank": (0, 0, k),
                  "run": (lambda on_start, r=r: calibrate(r, on_start))} for k, r in enumerate(ranges)]
        for name, sc in seqs:
            est = schedule(sc, gd.NOMINAL_LSB_NS, settle_ns, first_ns)[2]
            items.append({"name": name, "needs": [f"cal_{r}" for r in ranges if any(c["range"] == r for c in sc)],
                          "rank": (1, -len(sc), -est),
                          "run": (lambda on_start, name=name, sc=sc: sequence(name, sc, on_start))})
        try:
            gj.run_items(items, jobs)
        except gj.PlanError as exc:
            raise gd.BenchError(str(exc)) from exc
        wall = time.monotonic() - t0
        for r in ranges:
            print(f"lsb_{r}_ns = {cal[r][2]:.5f}")
        failures, worst, all_pulses, all_got = 0, 0.0, [], []
        for name, _ in seqs:
            pulses, got, f, wst, _ = done[name]
            failures, worst = failures + f, max(worst, wst)
            all_pulses += pulses
            all_got += got
        # codes of one range must not go down as widths go up, over every sequence together
        mono = gm.monotonic_failures(all_pulses, all_got)
        for n in mono:
            print(f"# {n}")
        failures += len(mono)
        print(f"conversions = {len(all_pulses)}")
        print(f"failures = {failures}")
        print(f"code_error_lsb = {worst:.3f}")
        print(f"# the burst's wall time at corner {os.environ.get('SIGNOFF_CORNER', '?')}: {wall:.1f} s, "
              f"up to {jobs} ngspice processes at once")
        print(f"wall_s = {wall:.1f}")
        gd.print_cost(cal[ranges[0]][1], [cal[r][0] for r in ranges] + [done[n][4] for n, _ in seqs])

    return gd.main_guard("burst.py", body)


if __name__ == "__main__":
    sys.exit(main())
