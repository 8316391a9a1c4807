#!/usr/bin/env python3
"""code_fine and code_coarse: the code error of the whole converter after a best-fit gain and offset.

    code.py --range fine --cases tests/cases/code_fine.txt

Each width (in LSB of the corner's own LSB, from the cases file) is a separate transient run of the
transistor-level converter from its own operating point.  One ngspice process first calibrates the
LSB on the converter itself (stage 1's and stage 7's lines in an over-range conversion) and, in the
same run, times each stage's weight; then the widths, shared out round the list into GUETRA_JOBS
groups (more where a group would hold over four widths), are converted in that LSB, a process a
group (each process is given it and calibrates nothing).
The first process starts at once, each further one only when the machine has room
(benches/guetra_jobs.py); with no room, one process takes the groups one after another.  The code is
read from B[6:0] when DONE rises.  Prints lsb_ns, each stage's weight error in ps and LSB with the
largest, each code, fit_gain, fit_offset_lsb, err_lsb, devices, sim_s, wall_s and peak_mb; fails when
the fitted gain is not within 2% of 1 or a run or measure fails.
"""

import argparse
import sys
import threading
import time

import guetra_deck as gd
import guetra_jobs as gj
import guetra_meas as gm

SAVES = ["TIN", "DONE", "CLR", "OVR"] + gd.BITS


# widths in one ngspice process at most: a coarse conversion took up to 330 s beside other runs, and
# one process has benches/guetra_deck.py's 3,000 s time-out (eleven coarse widths in one process passed it)
MOST_A_PROCESS = 4


def groups_of(indexed, jobs, most=MOST_A_PROCESS):
    """The widths shared out round the list over jobs groups, or more where a group would hold more
    than most widths; none empty."""
    if jobs < 1 or most < 1:
        raise gd.BenchError(f"{jobs} processes of {most} widths can convert nothing")
    k = max(jobs, -(-len(indexed) // most))
    return [indexed[j::k] for j in range(k) if indexed[j::k]]


def convert(sim_dir, rng, widths, jobs, name, weigh=False, say=print):
    """Calibrate once, then convert each width (in LSB) in its own transient, in up to jobs processes.

    Returns {"lsb": seconds, "weights": stage_weight_errors' result or None, "codes": {index: (code,
    ovr, late)}, "runs": [Run], "devices": count, "wall_s": seconds}."""
    indexed = list(enumerate(widths))
    groups = groups_of(indexed, jobs)
    lock = threading.Lock()
    t0 = time.monotonic()
    cal, codes, runs = {}, {}, {}

    def tell(lines):
        with lock:
            for ln in lines:
                say(ln)
            sys.stdout.flush()

    def calibrate(on_start):
        lines, devices = gd.clear_deck(f"GUETRA {name}: the corner's {rng} LSB and the stages' weights",
                                       [rng], [], weigh=weigh)
        run = gd.run_deck(sim_dir, f"{name}_cal", lines, on_start)
        lsb = gd.calibrated_lsb(run, rng)
        cal.update(lsb=lsb, devices=devices, weights=gd.stage_weights(run, rng, lsb) if weigh else None)
        runs["cal"] = run
        tell([f"# calibration {rng}: LSB {lsb * 1e9:.5f} ns ({run.elapsed_s:.0f} s of ngspice, "
              f"{time.monotonic() - t0:.0f} s into the bench)"])

    def group(j, grp, on_start):
        convs = [gd.single(f"code_{k}", rng, w, SAVES) for k, w in grp]
        lines, _ = gd.clear_deck(f"GUETRA {name}, {rng} range, widths {[k for k, _ in grp]}", [rng], convs,
                                 lsb_given={rng: cal["lsb"]})
        run = gd.run_deck(sim_dir, f"{name}_{j}", lines, on_start)
        gd.given_lsb(run, rng, cal["lsb"])
        out = []
        for (k, w), conv in zip(grp, convs):
            r = gm.read_conversion(gd.wave(sim_dir, conv.name, SAVES), gd.vdd())
            codes[k] = (r["code"], r["ovr"], r["late"])
            out.append(f"# width {w:8.3f} LSB -> code {r['code']:3d} ovr {r['ovr']}")
        runs[j] = run
        tell(out + [f"# process {j}: {len(grp)} widths, {run.elapsed_s:.0f} s of ngspice, ended "
                    f"{time.monotonic() - t0:.0f} s into the bench"])

    items = [{"name": "cal", "needs": [], "rank": (0, 0), "run": calibrate}]
    items += [{"name": f"group{j}", "needs": ["cal"], "rank": (1, j),
               "run": (lambda on_start, j=j, g=g: group(j, g, on_start))} for j, g in enumerate(groups)]
    tell([f"# {len(widths)} widths, {rng}: one calibration, then {len(groups)} groups in up to {jobs} "
          "ngspice processes at once (each further one when the machine has room: benches/guetra_jobs.py)"])
    try:
        gj.run_items(items, jobs)
    except gj.PlanError as exc:
        raise gd.BenchError(str(exc)) from exc
    return {"lsb": cal["lsb"], "weights": cal["weights"], "codes": codes, "devices": cal["devices"],
            "runs": [runs["cal"]] + [runs[j] for j in range(len(groups))], "wall_s": time.monotonic() - t0}


def print_weights(weights):
    """Each stage's weight error (gm.stage_weight_errors' result) as printed figures."""
    rows, worst = weights
    for stage, units, w, err_s, err_lsb in rows:
        print(f"# stage {stage:5s} ({units:2d} units): weight {w * 1e9:9.4f} ns, error {err_s * 1e12:+8.2f} ps "
              f"= {err_lsb:+.4f} LSB")
        print(f"weight_err_{stage}_lsb = {err_lsb:.4f}")
    print(f"weight_err_worst_stage = {[r[0] for r in rows].index(worst) + 1}")
    print(f"weight_err_max_lsb = {max(abs(r[4]) for r in rows):.4f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", choices=["fine", "coarse"], required=True)
    ap.add_argument("--cases", required=True)
    args = ap.parse_args()

    def body():
        sim_dir = gd.env("SIGNOFF_DIR")
        widths = gm.read_widths(args.cases)
        try:
            jobs = gj.jobs_from_env("GUETRA_JOBS", "guetra_jobs")
        except gj.PlanError as exc:
            raise gd.BenchError(str(exc)) from exc
        res = convert(sim_dir, args.range, widths, jobs, f"code_{args.range}", weigh=True)
        codes = res["codes"]
        print(f"lsb_ns = {res['lsb'] * 1e9:.5f}")
        print(f"# each stage's weight in the calibration (over-range: a after b), against its units of "
              f"this LSB (budget +/- 0.02 LSB; stage 8 is the weight-1 OVR check)")
        print_weights(res["weights"])
        bad = []
        for k, w in enumerate(widths):
            code, ovr, late = codes[k]
            print(f"# width {w:8.3f} LSB -> code {code:3d} ovr {ovr}{'  NOT SETTLED AT DONE: ' + late if late else ''}")
            if ovr:
                bad.append(f"width {w} LSB is in range but flagged OVR")
            if late:
                bad.append(f"width {w} LSB: bits not settled when DONE rose ({late})")
        # the codes as the core holds them once settled; a late bit is a failure of its own below
        gain, offset, worst = gm.best_fit(widths, [codes[k][0] for k in range(len(widths))])
        print(f"fit_gain = {gain:.5f}")
        print(f"fit_offset_lsb = {offset:.4f}")
        print(f"err_lsb = {worst:.4f}")
        print(f"wall_s = {res['wall_s']:.1f}")
        gd.print_cost(res["devices"], res["runs"])
        gain_bad = gm.fit_gain_failure(gain)
        if gain_bad:
            bad.append(gain_bad)
        if bad:
            raise gd.BenchError("; ".join(bad))

    return gd.main_guard("code.py", body)


if __name__ == "__main__":
    sys.exit(main())
