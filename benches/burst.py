"""The burst bench of GUETRA: back-to-back conversions in both ranges at their rates, from a reset,
through the capture logic, on the transistor-level converter.  Called by converter.py.

The cases file lists one pulse a line: `RANGE WIDTH_NS [note]`, RANGE fine or coarse.  Pulses follow
each other at the range's rate (500 ns fine, 2 us coarse); where the range changes, RANGE moves after
the previous conversion and the next pulse waits RANGE_GAP_NS, which covers the capture logic's 1 us clear while the bias
settles.

Figures:
- failures: pulses with no capture or with more than one, watchdog time-outs, an over-range pulse
  not read as 127 with OVR, a pulse in range flagged OVR, and pairs of pulses of one range whose codes
  go down while their widths go up.
- code_error_lsb: the largest distance of a code from the ideal code at the nominal LSB (1 ns fine,
  4 ns coarse), floor(width / LSB) clipped to 127.
"""

import os

import guetra_meas as gm
from converter import (NOMINAL_LSB_NS, T_FIRST_NS, BenchError, case_lines, converter_deck,
                       measure_lsb, pulses, read_wave, write_and_run)

PERIOD_NS = {"fine": 500.0, "coarse": 2000.0}
RANGE_GAP_NS = 1200.0


def read_burst_cases(path):
    cases = []
    for k, body in case_lines(path):
        if body[0] not in PERIOD_NS or len(body) < 2:
            raise BenchError(f"{path}:{k}: expected `fine|coarse WIDTH_NS`, got {' '.join(body)}")
        try:
            width = float(body[1])
        except ValueError as exc:
            raise BenchError(f"{path}:{k}: not a width: {body[1]}") from exc
        if width <= 0:
            raise BenchError(f"{path}:{k}: a width must be positive")
        cases.append((body[0], width))
    if not cases:
        raise BenchError(f"{path} holds no pulses")
    return cases


def schedule(cases):
    """Start times of the pulses, the RANGE level's change points and the end of the record (ns)."""
    starts, range_pts = [], [(0.0, cases[0][0] == "coarse")]
    t = T_FIRST_NS
    prev = cases[0][0]
    for rng, width in cases:
        if rng != prev:
            # RANGE moves once the previous conversion and its handshake are surely over
            last_start, last_width = starts[-1], cases[len(starts) - 1][1]
            change = last_start + max(last_width, 130 * NOMINAL_LSB_NS[prev]) + 100.0
            range_pts.append((change, rng == "coarse"))
            t = max(t, change + RANGE_GAP_NS)
            prev = rng
        starts.append(t)
        t += max(PERIOD_NS[rng], width + 300.0)
    # the record ends once the last conversion and its capture are surely over
    last_rng, last_width = cases[-1]
    end = starts[-1] + max(last_width, 130 * NOMINAL_LSB_NS[last_rng]) * 1.15 + 150.0
    return starts, range_pts, end


def judge(cases, starts, caps, timeouts, lsb_corner):
    """Failures and the largest code error, from the captures (time, code, ovr) of a burst."""
    failures = 0
    notes = []
    worst = 0.0
    got = []
    for k, (rng, width) in enumerate(cases):
        end = starts[k + 1] if k + 1 < len(starts) else float("inf")
        mine = [c for c in caps if starts[k] < c[0] <= end]
        if len(mine) != 1:
            failures += 1
            notes.append(f"pulse {k} ({rng} {width} ns): {len(mine)} captures")
            got.append(None)
            continue
        _, code, ovr = mine[0]
        got.append(code)
        ideal = gm.ideal_code(width / NOMINAL_LSB_NS[rng])
        worst = max(worst, abs(code - ideal))
        over = width / lsb_corner[rng] > 128.0
        inside = width / lsb_corner[rng] < 126.0
        if over and (code != 127 or ovr != 1):
            failures += 1
            notes.append(f"pulse {k} ({rng} {width} ns) is over range, read {code} ovr {ovr}")
        if inside and ovr == 1:
            failures += 1
            notes.append(f"pulse {k} ({rng} {width} ns) is in range, flagged OVR")
    failures += len(timeouts)
    if timeouts:
        notes.append(f"{len(timeouts)} watchdog time-outs")
    for rng in PERIOD_NS:
        pts = sorted((w, c) for (r, w), c in zip(cases, got) if r == rng and c is not None)
        for (w1, c1), (w2, c2) in zip(pts, pts[1:]):
            if w2 > w1 and c2 < c1:
                failures += 1
                notes.append(f"{rng}: {w1} ns reads {c1} but {w2} ns reads {c2}")
    return failures, worst, got, notes


def bench_burst(args, sim_dir, vdd):
    cases = read_burst_cases(args.cases)
    lsb = {"fine": measure_lsb(sim_dir, "fine") * 1e9}
    if any(r == "coarse" for r, _ in cases):
        lsb["coarse"] = measure_lsb(sim_dir, "coarse") * 1e9
    for r, v in lsb.items():
        print(f"lsb_{r}_ns = {v:.5f}")
    starts, range_pts, tstop = schedule(cases)
    saves = ["valid", "timeout", "ovr_q", "TIN", "RANGE", "DONE", "CLR"] + [f"code{k}" for k in range(6, -1, -1)]
    deck = converter_deck("GUETRA burst of conversions in both ranges", sim_dir,
                          pulses(list(zip(starts, [w for _, w in cases]))), range_pts, tstop,
                          "burst.txt", saves)
    write_and_run(sim_dir, "burst", deck)
    wave = read_wave(os.path.join(sim_dir, "burst.txt"), saves)
    caps = [(t * 1e9, c, o) for t, c, o in gm.captures(wave, vdd, flag="ovr_q")]
    timeouts = gm.crossings(wave["time"], wave["timeout"], vdd / 2)
    failures, worst, got, notes = judge(cases, starts, caps, timeouts, lsb)
    for (r, w), c in zip(cases, got):
        print(f"# {r:6s} {w:9.3f} ns -> {c}")
    for n in notes:
        print(f"# failure: {n}")
    print(f"conversions = {len(cases)}")
    print(f"failures = {failures}")
    print(f"code_error_lsb = {worst:.3f}")
