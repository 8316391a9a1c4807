#!/usr/bin/env python3
"""completion: time from TIN falling to DONE rising for a 127-LSB fine input, in the corner's own LSB.

    completion.py [--width-lsb 127]

One ngspice process: a calibration run (stage 1's and stage 7's lines, s to dd, in an over-range fine
conversion) gives the LSB, then a separate run converts a pulse of 127 of those LSB, with CLR from the
bench.  Prints lsb_ns, the code, t_done_ns, devices, sim_s and peak_mb.  Fails when DONE comes before
TIN falls, when OVR is set or when the code is under 125 (--width-lsb shows that failure on an
over-range input).
"""

import argparse
import sys

import guetra_deck as gd
import guetra_meas as gm

SAVES = ["TIN", "DONE", "CLR", "OVR"] + gd.BITS


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--width-lsb", type=float, default=127.0)
    args = ap.parse_args()

    def body():
        sim_dir = gd.env("SIGNOFF_DIR")
        conv = gd.single("completion_run", "fine", args.width_lsb, SAVES)
        lines, devices = gd.clear_deck(f"GUETRA completion, {args.width_lsb} LSB fine", ["fine"], [conv])
        run = gd.run_deck(sim_dir, "completion", lines)
        lsb = gd.calibrated_lsb(run, "fine")
        code, ovr, t_done = gm.one_conversion(gd.wave(sim_dir, conv.name, SAVES), gd.vdd())
        print(f"lsb_ns = {lsb * 1e9:.5f}")
        print(f"# width {args.width_lsb} LSB = {args.width_lsb * lsb * 1e9:.3f} ns -> code {code} ovr {ovr}")
        print(f"t_done_ns = {t_done * 1e9:.3f}")
        gd.print_cost(devices, [run])
        bad = gm.completion_failures(t_done, code, ovr)
        if bad:
            raise gd.BenchError("; ".join(bad))

    return gd.main_guard("completion.py", body)


if __name__ == "__main__":
    sys.exit(main())
