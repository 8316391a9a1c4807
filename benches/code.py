#!/usr/bin/env python3
"""code_fine and code_coarse: the code error of the whole converter after a best-fit gain and offset.

    code.py --range fine --cases tests/cases/code_fine.txt

Each width (in LSB of the corner's own LSB, from the cases file) is a separate transient run of the
transistor-level converter from its own operating point; the runs share ngspice processes
(GUETRA_JOBS of them side by side), each of which first calibrates the LSB on the converter itself
(stage 1's and stage 7's lines in an over-range conversion).  The code is read from B[6:0] when DONE
rises.  Prints lsb_ns, each code, fit_gain, fit_offset_lsb, err_lsb, devices, sim_s and peak_mb;
fails when the fitted gain is not within 2% of 1 or a run or measure fails.
"""

import argparse
import sys

import guetra_deck as gd
import guetra_meas as gm

SAVES = ["TIN", "DONE", "CLR", "OVR"] + gd.BITS


def run_group(sim_dir, rng, group):
    convs = [gd.single(f"code_{k}", rng, w, SAVES) for k, w in group]
    lines, devices = gd.clear_deck(f"GUETRA code bench, {rng} range", [rng], convs)
    name = f"code_{rng}_{group[0][0]}"
    run = gd.run_deck(sim_dir, name, lines)
    lsb = gd.calibrated_lsb(run, rng)
    codes = {}
    for (k, w), conv in zip(group, convs):
        r = gm.read_conversion(gd.wave(sim_dir, conv.name, SAVES), gd.vdd())
        codes[k] = (r["code"], r["ovr"], r["late"])
    return run, devices, lsb, codes


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--range", choices=["fine", "coarse"], required=True)
    ap.add_argument("--cases", required=True)
    args = ap.parse_args()

    def body():
        sim_dir = gd.env("SIGNOFF_DIR")
        widths = gm.read_widths(args.cases)
        indexed = list(enumerate(widths))
        groups = [indexed[j::gd.JOBS] for j in range(gd.JOBS) if indexed[j::gd.JOBS]]
        results = gd.parallel([(run_group, (sim_dir, args.range, g)) for g in groups])
        lsbs = [r[2] for r in results]
        if max(lsbs) - min(lsbs) > 1e-4 * max(lsbs):
            raise gd.BenchError(f"the processes measured different LSBs: {lsbs}")
        codes = {}
        for r in results:
            codes.update(r[3])
        print(f"lsb_ns = {lsbs[0] * 1e9:.5f}")
        bad = []
        for k, w in indexed:
            code, ovr, late = codes[k]
            print(f"# width {w:8.3f} LSB -> code {code:3d} ovr {ovr}{'  NOT SETTLED AT DONE: ' + late if late else ''}")
            if ovr:
                bad.append(f"width {w} LSB is in range but flagged OVR")
            if late:
                bad.append(f"width {w} LSB: bits not settled when DONE rose ({late})")
        # the codes as the core holds them once settled; a late bit is a failure of its own below
        gain, offset, worst = gm.best_fit(widths, [codes[k][0] for k, _ in indexed])
        print(f"fit_gain = {gain:.5f}")
        print(f"fit_offset_lsb = {offset:.4f}")
        print(f"err_lsb = {worst:.4f}")
        gd.print_cost(results[0][1], [r[0] for r in results])
        gain_bad = gm.fit_gain_failure(gain)
        if gain_bad:
            bad.append(gain_bad)
        if bad:
            raise gd.BenchError("; ".join(bad))

    return gd.main_guard("code.py", body)


if __name__ == "__main__":
    sys.exit(main())
