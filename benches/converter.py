#!/usr/bin/env python3
"""Whole-converter command benches of GUETRA: code_fine, code_coarse, completion, power, burst.

Run by signoff from the project's root, once a corner.  Each bench first measures its corner's own
LSB (the slope of the 64- and 1-unit lines on one guetra_bias, in the range it converts in), then
writes one ngspice deck a run into $SIGNOFF_DIR: the transistor-level guetra_core (every analog
block, glue of sky130_fd_sc_hd), driven through kit cells, with the capture logic acting through
d_cosim (benches/lib/capture_cosim.sp).  It prints its figures as `name = number` and exits non-zero
when a simulation fails or a measurement can't be made.

    converter.py code --range fine --cases tests/cases/code_fine.txt
    converter.py completion
    converter.py power
    converter.py burst --cases tests/cases/burst.txt
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import guetra_meas as gm  # noqa: E402

ROOT = os.getcwd()
NOMINAL_LSB_NS = {"fine": 1.0, "coarse": 4.0}
T_RESET_NS = 30.0      # rst_n held low from power-up, so CLR clears every latch (R6)
T_FIRST_NS = 80.0      # the first TIN pulse, after the clear and the front end's arming
WEIGHTS = [1, 2, 4, 8, 16, 32, 64]
CODE_BITS = [f"code{k}" for k in range(6, -1, -1)]
SIM_TIMEOUT_S = int(os.environ.get("GUETRA_SIM_TIMEOUT_S", "1500"))
LINK_LOCK = threading.Lock()
# The transient's step, which ngspice also takes as its largest: the edges are resolved by its error
# control, and an idle converter between conversions needs no finer grid
TSTEP_NS = 2
# ngspice runs at once inside one bench: each whole-converter run takes about 3.8 GB, and signoff
# already runs benches side by side, so a bench runs its conversions one after another unless
# GUETRA_JOBS says otherwise (`make codes` outside CI uses more)
JOBS = int(os.environ.get("GUETRA_JOBS", "1"))


class BenchError(Exception):
    pass


def env(name):
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"{name} is not set: run this through signoff")
    return val


def leaf_names(netlist):
    with open(netlist) as fh:
        return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", fh.read(), re.M | re.I)}


def parent_includes(netlist):
    """The project's parent subcircuits (lines, stages, core), in the order they depend on, less the
    leaf cells that signoff's netlist already holds."""
    leaves = leaf_names(netlist)
    files = []
    for stem in [f"guetra_chain{w}" for w in WEIGHTS] + [f"guetra_line{w}" for w in WEIGHTS] \
            + [f"guetra_stage{w}" for w in WEIGHTS] + ["guetra_core"]:
        path = os.path.join(ROOT, "spice", stem + ".spice")
        if stem.lower() in leaves:
            continue
        if os.path.exists(path):
            files.append(path)
        elif not stem.startswith("guetra_chain"):  # the chains are an optional split of the lines
            raise BenchError(f"missing parent subcircuit file {path}")
    return files


def run_ngspice(deck_path, log_path):
    try:
        proc = subprocess.run(["ngspice", "-b", deck_path], capture_output=True, text=True,
                              timeout=SIM_TIMEOUT_S, cwd=os.path.dirname(deck_path))
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"ngspice timed out after {SIM_TIMEOUT_S} s on {deck_path}") from exc
    with open(log_path, "w") as fh:
        fh.write(proc.stdout)
        fh.write(proc.stderr)
    text = proc.stdout + proc.stderr
    checked = text
    if re.search(r"condition met: stop", text):
        # a `stop when` ends the run on purpose; ngspice reports that as an interrupted analysis
        checked = re.sub(r"doAnalyses: Too many iterations without convergence|run simulation interrupted",
                         "", text)
    if proc.returncode != 0 or re.search(r"simulation interrupted|error:|fatal", checked, re.I):
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {deck_path} (exit {proc.returncode}):\n{tail}")
    return text


def printed(text, name):
    """The value printed as `name = number`; a missing or repeated one is an error."""
    vals = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if len(vals) != 1:
        raise BenchError(f"expected one printed {name}, found {len(vals)}")
    return float(vals[0])


# kit cells that the benches themselves use (drivers of TIN, RANGE, CLK, reset; the harness's buffer)
BENCH_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_1",
               "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"]


def kit_cells(names, have):
    """The kit's SPICE of the named standard cells that the netlist does not hold yet."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")
    want = {n.lower() for n in names} - have
    if not want:
        return []
    if not os.path.exists(path):
        raise BenchError(f"the kit's cell netlist {path} is missing")
    out, keep = [], False
    with open(path) as fh:
        for ln in fh:
            m = re.match(r"\s*\.subckt\s+(\S+)", ln, re.I)
            if m:
                keep = m.group(1).lower() in want
                if keep:
                    want.discard(m.group(1).lower())
            if keep:
                out.append(ln.rstrip("\n"))
            if keep and re.match(r"\s*\.ends", ln, re.I):
                keep = False
    if want:
        raise BenchError(f"the kit has no cell {sorted(want)}")
    return out


def header(title, sim_dir):
    netlist = env("SIGNOFF_NETLIST")
    lines = [f"* {title}", f".include {env('SIGNOFF_HEADER')}", f".include {netlist}"]
    parents = parent_includes(netlist)
    used = set(BENCH_CELLS)
    for p in parents + [os.path.join(ROOT, "benches", "lib", "capture_cosim.sp")]:
        with open(p) as fh:
            used |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", fh.read()))
    lines += kit_cells(sorted(used), leaf_names(netlist))
    lines += [f".include {p}" for p in parents]
    return lines


# ---------------------------------------------------------------- the corner's LSB

def measure_lsb(sim_dir, rng):
    vdd = float(env("SIGNOFF_VDD"))
    """Delay of the 64- and 1-unit lines on one bias in range rng; their slope is the LSB."""
    rbit = "{vdd}" if rng == "coarse" else "0"
    deck = header(f"GUETRA LSB of the {rng} range at this corner", sim_dir) + [
        ".option num_threads=1",
        "Vdd VDD 0 {vdd}",
        "Vgnd VSS 0 0",
        "Iref VDD iref 1u",
        f"Vrng rng_src 0 {rbit}",
        "xrng rng_src VSS VSS VDD VDD rng sky130_fd_sc_hd__buf_1",
        "xbias iref rng vbn vbp VDD VSS guetra_bias",
        "Vin in_src 0 PWL(0 0 60n 0 60.1n {vdd})",
        "Vclr clr_src 0 PWL(0 {vdd} 30n {vdd} 30.1n 0)",
        "xin in_src VSS VSS VDD VDD in sky130_fd_sc_hd__buf_2",
        "xclr clr_src VSS VSS VDD VDD clr sky130_fd_sc_hd__buf_2",
        "xl64 in o64 clr vbn vbp VDD VSS guetra_line64",
        "xl1 in o1 clr vbn vbp VDD VSS guetra_line1",
        "xld64 o64 VSS VSS VDD VDD n64 sky130_fd_sc_hd__inv_1",
        "xld1 o1 VSS VSS VDD VDD n1 sky130_fd_sc_hd__inv_1",
        ".save v(in) v(o64) v(o1)",
        f".tran 1n {60 + 64 * (6 if rng == 'coarse' else 1.5) + 20:.0f}n",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran d64 trig v(in) val={vdd / 2} rise=1 targ v(o64) val={vdd / 2} rise=1",
        f"meas tran d1 trig v(in) val={vdd / 2} rise=1 targ v(o1) val={vdd / 2} rise=1",
        'echo "d64 = $&d64"',
        'echo "d1 = $&d1"',
        ".endc",
        ".end",
    ]
    text = write_and_run(sim_dir, f"lsb_{rng}", deck)
    return gm.lsb_from_lines(printed(text, "d64"), 64, printed(text, "d1"), 1)


def write_and_run(sim_dir, name, deck_lines):
    path = os.path.join(sim_dir, name + ".sp")
    with open(path, "w") as fh:
        fh.write("\n".join(deck_lines) + "\n")
    return run_ngspice(path, os.path.join(sim_dir, name + ".log"))


# ---------------------------------------------------------------- the converter deck

def pwl(points):
    """A PWL source text from (time_ns, level) pairs, level 0 or 1 of vdd."""
    return "PWL(" + " ".join(f"{t:.4f}n {'{vdd}' if v else '0'}" for t, v in points) + ")"


def pulses(starts_widths_ns, edge_ns=0.1):
    pts = [(0.0, 0)]
    for start, width in starts_widths_ns:
        pts += [(start, 0), (start + edge_ns, 1), (start + width, 1), (start + width + edge_ns, 0)]
    return pts


def converter_deck(title, sim_dir, tin_points, range_points, tstop_ns, wave_file, saves, extra=(),
                   stop_at_valid=False, currents=()):
    deck = header(title, sim_dir) + [
        ".option num_threads=1",
        "* the converter's supply, measured for power; the bench's drivers have their own",
        "Vdd VDD 0 {vdd}",
        "Vddb VDDB 0 {vdd}",
        "* the 1 uA reference comes from the bench, drawn from the converter's supply",
        "Iref VDD IREF 1u",
        "* TIN, RANGE, CLK and reset reach their pins through kit cells: real edges and source impedance",
        f"Vtin tin_src 0 {pwl(tin_points)}",
        "xtin1 tin_src VSS VSS VDDB VDDB tin_n sky130_fd_sc_hd__inv_1",
        "xtin2 tin_n VSS VSS VDDB VDDB TIN sky130_fd_sc_hd__inv_2",
        f"Vrange range_src 0 {pwl(range_points)}",
        "xrange range_src VSS VSS VDDB VDDB RANGE sky130_fd_sc_hd__buf_1",
        "* CLK reaches only the capture logic (d_cosim, behind its adc_bridge), no transistor: a source",
        "Vclk clk 0 PULSE(0 {vdd} 3n 100p 100p 4.9n 10n)",
        f"Vrst rst_src 0 PWL(0 0 {T_RESET_NS}n 0 {T_RESET_NS + 0.1}n {{vdd}})",
        "xrst rst_src VSS VSS VDDB VDDB rst_n sky130_fd_sc_hd__buf_1",
        "Vgnd VSS 0 0",
        "xcore TIN RANGE IREF CLR B6 B5 B4 B3 B2 B1 B0 OVR DONE BUSY VDD VSS guetra_core",
        "xcap clk rst_n DONE B6 B5 B4 B3 B2 B1 B0 OVR BUSY RANGE CLR code6 code5 code4 code3 code2 code1 "
        "code0 ovr_q valid timeout VDDB VSS guetra_capture_cosim",
        "* estimated wire loads of the pins",
        "Cw_tin TIN 0 5f", "Cw_done DONE 0 5f", "Cw_clr CLR 0 5f",
        *harness_lines(sim_dir),
        ".save " + " ".join(f"v({s})" for s in saves) + "".join(f" {c}" for c in currents),
        f".tran {TSTEP_NS}n {tstop_ns:.1f}n",
        ".control",
        "set num_threads=1",
        *([f"stop when v(valid) > {0.97 * float(env('SIGNOFF_VDD')):.4f}"] if stop_at_valid else []),
        "run",
        "rusage time",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {wave_file} " + " ".join(f"v({s})" for s in saves),
        *extra,
        ".endc",
        ".end",
    ]
    return deck


def harness_lines(sim_dir):
    """The capture logic's d_cosim harness.  Its .vvp is reached through a link in the run folder,
    named in lower case, because ngspice lowers the case of a d_cosim path."""
    path = os.path.join(ROOT, "benches", "lib", "capture_cosim.sp")
    vvp = os.path.join(ROOT, "build", "rtl", "guetra_capture.vvp")
    for need in (path, vvp):
        if not os.path.exists(need):
            raise BenchError(f"missing {need} (the .vvp comes from `make rtl`)")
    link = os.path.join(sim_dir, "cosim_capture.vvp")
    with LINK_LOCK:  # decks are written from several threads; the link is made once
        if not (os.path.islink(link) and os.readlink(link) == vvp):
            if os.path.lexists(link):
                os.remove(link)
            os.symlink(vvp, link)
    with open(path) as fh:
        text = fh.read()
    if "$ROOT/build/rtl/guetra_capture.vvp" not in text:
        raise BenchError(f"{path} no longer names $ROOT/build/rtl/guetra_capture.vvp")
    return text.replace("$ROOT/build/rtl/guetra_capture.vvp", "./cosim_capture.vvp").splitlines()


def read_wave(path, saves):
    wave = gm.read_wrdata(path)
    names = list(wave)
    # wrdata names the columns v(x) or x; map them to the bare names asked for
    out = {"time": wave[names[0]]}
    for s in saves:
        for key in (f"v({s})", s):
            if key in wave:
                out[s] = wave[key]
                break
        else:
            raise BenchError(f"{path} has no column for {s}")
    return out


def convert_once(sim_dir, name, width_ns, rng, vdd):
    """One conversion of one pulse from a reset: the code and flag that VALID presents."""
    lsb_nom = NOMINAL_LSB_NS[rng]
    saves = ["valid", "timeout", "ovr_q", "DONE", "TIN"] + CODE_BITS
    tstop = T_FIRST_NS + 130 * lsb_nom * 1.2 + 150
    deck = converter_deck(f"GUETRA one conversion, {rng}, {width_ns:.4f} ns", sim_dir,
                          pulses([(T_FIRST_NS, width_ns)]),
                          [(0, rng == "coarse")], tstop, f"{name}.txt", saves, stop_at_valid=True)
    write_and_run(sim_dir, name, deck)
    wave = read_wave(os.path.join(sim_dir, f"{name}.txt"), saves)
    caps = gm.captures(wave, vdd, flag="ovr_q")
    if len(caps) != 1:
        raise BenchError(f"{name}: {len(caps)} captures where one was expected")
    if gm.crossings(wave["time"], wave["timeout"], vdd / 2):
        raise BenchError(f"{name}: the watchdog fired")
    return caps[0][1], caps[0][2]


def parallel(jobs, at_once=None):
    """Run (function, args) jobs, JOBS (or at_once) at a time, one ngspice thread each; results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, at_once or JOBS)) as pool:
        futs = [pool.submit(f, *a) for f, a in jobs]
        return [f.result() for f in futs]


def case_lines(path):
    """(line number, fields) of each line of a cases file that is not blank or a comment."""
    if not os.path.isfile(path):
        raise BenchError(f"cases file {path} is missing")
    with open(path) as fh:
        for k, ln in enumerate(fh, 1):
            fields = ln.split("#", 1)[0].split()
            if fields:
                yield k, fields


def read_cases(path):
    """Widths in LSB, one a line."""
    vals = []
    for k, fields in case_lines(path):
        try:
            vals.append(float(fields[0]))
        except ValueError as exc:
            raise BenchError(f"{path}:{k}: not a width: {fields[0]}") from exc
    if not vals:
        raise BenchError(f"{path} holds no widths")
    return vals


# ---------------------------------------------------------------- benches

def bench_code(args, sim_dir, vdd):
    widths = read_cases(args.cases)
    lsb = measure_lsb(sim_dir, args.range)
    print(f"lsb_ns = {lsb * 1e9:.5f}")
    jobs = [(convert_once, (sim_dir, f"code_{k}", w * lsb * 1e9, args.range, vdd))
            for k, w in enumerate(widths)]
    results = parallel(jobs)
    codes = [c for c, _ in results]
    for w, (c, o) in zip(widths, results):
        print(f"# width {w:8.3f} LSB -> code {c:3d} ovr {o}")
    gain, offset, worst = gm.best_fit(widths, codes)
    print(f"fit_gain = {gain:.5f}")
    print(f"fit_offset_lsb = {offset:.4f}")
    print(f"err_lsb = {worst:.4f}")


def bench_completion(args, sim_dir, vdd):
    lsb = measure_lsb(sim_dir, "fine")
    print(f"lsb_ns = {lsb * 1e9:.5f}")
    width = 127 * lsb * 1e9
    saves = ["TIN", "DONE", "valid"]
    deck = converter_deck("GUETRA completion after a 127-LSB fine input", sim_dir,
                          pulses([(T_FIRST_NS, width)]), [(0, 0)],
                          T_FIRST_NS + width + 320, "completion.txt", saves)
    write_and_run(sim_dir, "completion", deck)
    wave = read_wave(os.path.join(sim_dir, "completion.txt"), saves)
    t = wave["time"]
    falls = gm.crossings(t, wave["TIN"], vdd / 2, rising=False)
    dones = gm.crossings(t, wave["DONE"], vdd / 2, rising=True)
    if len(falls) != 1 or len(dones) != 1:
        raise BenchError(f"completion: {len(falls)} TIN falls and {len(dones)} DONE rises, one each expected")
    print(f"t_done_ns = {(dones[0] - falls[0]) * 1e9:.3f}")


POWER_PERIODS = 2          # conversions in a train; the first is left out of the average
POWER_PERIOD_NS = 500.0    # 2 MS/s
SUPPLY_PARTS = ["bias", "front", "stages", "done", "glue"]


def power_train(sim_dir, name, width_ns, vdd):
    starts = [T_FIRST_NS + k * POWER_PERIOD_NS for k in range(POWER_PERIODS)]
    t0 = starts[1] - 20
    t1 = t0 + (POWER_PERIODS - 1) * POWER_PERIOD_NS
    meas = [f"meas tran i_total avg i(Vdd) from={t0}n to={t1}n",
            'echo "i_total = $&i_total"']
    for part in SUPPLY_PARTS:
        meas += [f"meas tran i_{part} avg i(v.xcore.vi_{part}) from={t0}n to={t1}n",
                 f'echo "i_{part} = $&i_{part}"']
    saves = ["valid", "TIN"]
    deck = converter_deck(f"GUETRA power, fine, 2 MS/s, {width_ns:.3f} ns", sim_dir,
                          pulses([(s, width_ns) for s in starts]), [(0, 0)], t1 + 5,
                          f"{name}.txt", saves, extra=meas,
                          currents=["i(Vdd)"] + [f"i(v.xcore.vi_{p})" for p in SUPPLY_PARTS])
    text = write_and_run(sim_dir, name, deck)
    wave = read_wave(os.path.join(sim_dir, f"{name}.txt"), saves)
    ncap = len(gm.captures(wave, vdd))
    if ncap != POWER_PERIODS:
        raise BenchError(f"{name}: {ncap} captures in a train of {POWER_PERIODS}")
    # ngspice gives a source's current from its + node through it to its - node: the supply Vdd
    # (+ at VDD, - at ground) reads minus the current it delivers, while each 0 V meter in the core
    # (+ at VDD, - at the group's supply) reads the group's current as it is
    total = -printed(text, "i_total") * vdd * 1e6
    parts = {p: printed(text, f"i_{p}") * vdd * 1e6 for p in SUPPLY_PARTS}
    return total, parts


def bench_power(args, sim_dir, vdd):
    lsb = measure_lsb(sim_dir, "fine")
    print(f"lsb_ns = {lsb * 1e9:.5f}")
    # widths whose conversions end on e7, so no zero holds later stages idle (every line runs)
    widths = [126.5, 0.5]
    # the two trains side by side: the power row runs at tt alone, so two runs fit beside the rest
    results = parallel([(power_train, (sim_dir, f"power_{k}", w * lsb * 1e9, vdd))
                        for k, w in enumerate(widths)], at_once=2)
    for w, (tot, parts) in zip(widths, results):
        split = " ".join(f"{p} {v:.2f}" for p, v in parts.items())
        print(f"# width {w} LSB: {tot:.2f} uW ({split})")
    worst = max(range(len(widths)), key=lambda k: results[k][0])
    tot, parts = results[worst]
    for p, v in parts.items():
        print(f"p_{p}_uw = {v:.3f}")
    print(f"p_uw = {tot:.3f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=["code", "completion", "power", "burst"])
    ap.add_argument("--range", choices=["fine", "coarse"], default="fine")
    ap.add_argument("--cases")
    args = ap.parse_args()
    try:
        sim_dir = env("SIGNOFF_DIR")
        vdd = float(env("SIGNOFF_VDD"))
        if args.bench in ("code", "burst") and not args.cases:
            raise BenchError(f"{args.bench} needs --cases")
        vvp = os.path.join(ROOT, "build", "rtl", "guetra_capture.vvp")
        if not os.path.exists(vvp):
            raise BenchError(f"{vvp} is missing: run `make rtl` first")
        if args.bench == "code":
            bench_code(args, sim_dir, vdd)
        elif args.bench == "completion":
            bench_completion(args, sim_dir, vdd)
        elif args.bench == "power":
            bench_power(args, sim_dir, vdd)
        else:
            import burst
            burst.bench_burst(args, sim_dir, vdd)
    except Exception as exc:
        # the burst module imports this file as `converter`, a second copy of this __main__ with its
        # own BenchError: both copies' errors (and any other) end here, as a failed bench
        if type(exc).__name__ not in ("BenchError", "MeasureError"):
            raise
        print(f"converter.py {args.bench}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
