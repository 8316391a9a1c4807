#!/usr/bin/env python3
"""carries: the whole converter swept across a major carry in small steps; each code's width.

    carries.py --range fine --sweep 62.0:66.0:0.2 [--sweep ...]

Outside CI (`make carries`, benches/extra/guetra_carries.toml).  The machinery of the code benches
(benches/code.py's convert): one process calibrates the LSB on the converter itself, then the widths,
in LSB of that corner's own LSB, are converted each in a separate transient from its own operating
point, shared out over up to GUETRA_JOBS processes given that LSB.  Prints each width's code
and OVR, each transition (midway between the two widths around it, so within half a step), the
width of each code whose both transitions lie in the sweep, the widest and narrowest of them, and
failures: codes going down as widths go up, codes missing, OVR at 127.5 LSB or under or missing
from 128.5 LSB up.  A failed run or measure exits non-zero; failures of the converter are printed and
counted (the sweep is a record, not a gate).
"""

import argparse
import importlib.util
import os
import sys

import guetra_deck as gd
import guetra_jobs as gj
import guetra_meas as gm

# benches/code.py by its path: `import code` could find Python's own module of that name
_spec = importlib.util.spec_from_file_location("guetra_code_bench", os.path.join(os.path.dirname(
    os.path.abspath(__file__)), "code.py"))
code_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(code_bench)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", choices=["fine", "coarse"], required=True)
    ap.add_argument("--sweep", action="append", required=True,
                    help="FROM:TO:STEP or W1,W2,... in LSB; may be given more than once")
    args = ap.parse_args()

    def body():
        sim_dir = gd.env("SIGNOFF_DIR")
        widths = sorted({w for s in args.sweep for w in gm.sweep_widths(s)})
        try:
            jobs = gj.jobs_from_env("GUETRA_JOBS", "guetra_jobs")
        except gj.PlanError as exc:
            raise gd.BenchError(str(exc)) from exc
        res = code_bench.convert(sim_dir, args.range, widths, jobs, f"carries_{args.range}")
        got = res["codes"]
        print(f"lsb_ns = {res['lsb'] * 1e9:.5f}")
        codes = [got[k][0] for k in range(len(widths))]
        ovrs = [got[k][1] for k in range(len(widths))]
        notes = []
        for k, (w, c, o) in enumerate(zip(widths, codes, ovrs)):
            late = got[k][2]
            print(f"# width {w:8.3f} LSB -> code {c:3d} ovr {o}{'  NOT SETTLED AT DONE: ' + late if late else ''}")
            if late:
                notes.append(f"failure: {w:.3f} LSB: bits not settled when DONE rose ({late})")
        cw, trans, cnotes = gm.code_widths(widths, codes)
        for c1, c2, at in trans:
            print(f"# transition {c1} -> {c2} at {at:.3f} LSB")
        for c, lsb in sorted(cw.items()):
            print(f"# code {c:3d}: {lsb:.3f} LSB wide")
        wide, narrow = gm.widest_narrowest(cw)
        if wide:
            print(f"widest_code = {wide[0]}")
            print(f"widest_lsb = {wide[1]:.3f}")
            print(f"narrowest_code = {narrow[0]}")
            print(f"narrowest_lsb = {narrow[1]:.3f}")
        else:
            print("# no code lies wholly inside the sweep")
        notes += cnotes + gm.ovr_failures(widths, codes, ovrs)
        for n in notes:
            print(f"# {n}")
        print(f"failures = {len(notes)}")
        print(f"wall_s = {res['wall_s']:.1f}")
        gd.print_cost(res["devices"], res["runs"])

    return gd.main_guard("carries.py", body)


if __name__ == "__main__":
    sys.exit(main())
