"""Writes and runs GUETRA's whole-converter ngspice decks; the one module the converter benches share.

A deck holds signoff's header and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), the kit's standard
cells that the core and the bench use, the project's parent subcircuits (chains, lines, stages,
core), the transistor-level guetra_core, kit buffers between every bench source and a core pin, and
a .save of only the nodes a bench reads.  Two kinds:

- A clear deck (`clear_deck`): CLR comes from a timed source through a kit buffer, so one ngspice
  process runs several transients one after another (a .control list of `tran`, each from its own
  operating point; the capture logic's d_cosim can't be rerun in one process, so it is not in
  these decks).  The first transients calibrate: an over-range pulse in each range asked for, in
  which stage 1's line (64 units) and stage 7's line (1 unit) are timed from s to dd; the corner's
  LSB is (t64 - t1) / 63.  The later transients place their TIN and CLR edges in that LSB
  (`alter` of the sources' PWL), so the widths are in the corner's own LSB.  The code, completion
  and power benches run on this kind; they read B[6:0], OVR and DONE at the core's pins.
- A logic deck (`logic_deck`): the capture logic acting through d_cosim (benches/lib/capture_cosim.sp),
  one transient with every pulse in it, from a reset edge.  The burst runs on this kind, with widths
  in ns from a clear deck's calibration.

Every run goes through /usr/bin/time, so each bench can print its ngspice cost: kit device
instances in the core (`devices`), elapsed seconds summed over its ngspice runs (`sim_s`, one thread
each) and the largest resident memory (`peak_mb`).
"""

import os
import re
import signal
import subprocess
import threading
import time

import guetra_jobs as gj
import guetra_meas as gm

ROOT = os.getcwd()
WEIGHTS = [1, 2, 4, 8, 16, 32, 64]
NOMINAL_LSB_NS = {"fine": 1.0, "coarse": 4.0}
BITS = ["B6", "B5", "B4", "B3", "B2", "B1", "B0"]
# calibration pulse: over range, so every stage's event is positive, no stage sees a zero and stage 7's
# line runs before TIN falls: 127 LSB and the seven stages' own delays (about 20 ns fine) fit inside 180
# nominal LSB for an LSB up to 1.25x nominal (the 8-unit line reads 1.00 ns fine at tt and 1.05 at
# ss_cold). It was 250 when the 8-device unit read 1.22 ns at tt; every
# whole-converter bench calibrates in each of its runs, so the shorter pulse saves a quarter of each
CAL_WIDTH_NOMINAL_LSB = 180.0
T_CLR_NS = 10.0            # CLR from the bench, high from the operating point until here
T_PULSE_NS = 30.0          # first TIN rising edge of a clear deck, once the front end has armed
# The transient's largest step.  ngspice's error control (trtol 7) takes long steps over a starved
# node's linear ramp: the LSB read 1.773 ns at 2 ns, 1.164 at 1 ns, 1.241 at 0.5 ns and 1.225 at
# 0.25 ns (completion at tt, docs/design-notes.md, whole-converter benches, note 11), so clear decks run at 0.25 ns.
TMAX_NS = float(os.environ.get("GUETRA_TMAX_NS", "0.25"))
# Logic decks run at trtol 1 (ngspice forces it for XSPICE devices), which resolves the ramps at a 2 ns
# largest step (1.2407 ns, as 0.5 ns at trtol 7); their calibration runs with the same numerics
LOGIC_TMAX_NS = float(os.environ.get("GUETRA_LOGIC_TMAX_NS", "2"))
# ngspice's truncation-error tolerance for clear decks: 1, as XSPICE forces in the logic decks.  At
# ngspice's default 7 and a 0.25 ns step, one stage's trigger, bit, grant and latch closing fell
# inside 40 ps in an order no circuit has, and bit 5 of a 17.61-LSB conversion read 1; at trtol 1
# they came 46 to 180 ps apart and the bit read 0 (docs/design-notes.md, whole converter, second cut)
TRTOL = os.environ.get("GUETRA_TRTOL", "1")
# one ngspice process's time-out: the longest, the power bench's (a calibration and two conversions at a
# 0.1 ns step), took 2,103 s at tt in CI on 8fa79fd (about 39 ms a Newton iteration on the whole converter)
SIM_TIMEOUT_S = int(os.environ.get("GUETRA_SIM_TIMEOUT_S", "4500"))
LINK_LOCK = threading.Lock()
# kit cells that the benches themselves use (drivers of TIN, RANGE, CLR and reset)
BENCH_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_1",
               "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__or2_4",
               "sky130_fd_sc_hd__and2_1"]
# a logic deck's power-on clear: the capture logic's outputs are unknown (dac_bridge's out_undef, VDD/2)
# at the operating point, and the whole converter's operating point did not converge with CLR and
# RANGE at VDD/2; the bench holds CLR high and RANGE low until here, then the logic alone drives them
T_POR_NS = 20.0


class BenchError(Exception):
    pass


def env(name):
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"{name} is not set: run this through signoff")
    return val


def vdd():
    return float(env("SIGNOFF_VDD"))


# ---------------------------------------------------------------- netlist text

def subckt_names(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def read(path):
    if not os.path.isfile(path):
        raise BenchError(f"missing file {path}")
    with open(path) as fh:
        return fh.read()


def parent_files(netlist_text):
    """The project's parent subcircuits (chains, lines, stages, core) in the order they depend on,
    less those that signoff's netlist already holds."""
    leaves = subckt_names(netlist_text)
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


def kit_cells(names, have):
    """The kit's SPICE of the named standard cells that the netlist does not hold yet."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")
    want = {n.lower() for n in names} - have
    if not want:
        return []
    out, keep = [], False
    for ln in read(path).splitlines():
        m = re.match(r"\s*\.subckt\s+(\S+)", ln, re.I)
        if m:
            keep = m.group(1).lower() in want
            if keep:
                want.discard(m.group(1).lower())
        if keep:
            out.append(ln)
        if keep and re.match(r"\s*\.ends", ln, re.I):
            keep = False
    if want:
        raise BenchError(f"the kit has no cell {sorted(want)}")
    return out


def count_devices(text, top):
    """Kit device instances (sky130_fd_pr__* subcircuit calls and M elements) inside subcircuit top,
    expanded through every level of the given netlist text."""
    body = {}
    cur = None
    joined = re.sub(r"\n\s*\+", " ", text)
    for ln in joined.splitlines():
        s = ln.strip()
        if not s or s[0] == "*":
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            # ngspice keeps the first of repeated definitions ("redefinition ... ignored")
            cur = low.split()[1]
            if cur in body:
                cur = "#ignored"
            body[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            if low[0] == "m":
                body[cur].append("#device")
            elif low[0] == "x":
                names = [t for t in low.split("$")[0].split()[1:] if "=" not in t]
                if names:
                    body[cur].append(names[-1])
    memo = {}

    def count(name):
        if name.startswith("sky130_fd_pr__") or name == "#device":
            return 1
        if name not in body:
            raise BenchError(f"subcircuit {name} is called but not defined in the deck")
        if name not in memo:
            memo[name] = sum(count(c) for c in body[name])
        return memo[name]

    return count(top.lower())


def header(title, with_harness):
    """The deck's first lines: title, signoff's header and netlist, kit cells, parents.  Returns the
    lines and the core's kit device count."""
    netlist = env("SIGNOFF_NETLIST")
    net_text = read(netlist)
    parents = parent_files(net_text)
    used = set(BENCH_CELLS)
    sources = parents + ([harness_path()] if with_harness else [])
    for p in sources:
        used |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", read(p)))
    cells = kit_cells(sorted(used), subckt_names(net_text))
    lines = [f"* {title}", f".include {env('SIGNOFF_HEADER')}", f".include {netlist}"]
    lines += cells
    lines += [f".include {p}" for p in parents]
    devices = count_devices("\n".join([net_text, "\n".join(cells)] + [read(p) for p in parents]), "guetra_core")
    return lines, devices


# ---------------------------------------------------------------- sources and pins

def pwl_values(points, level):
    """PWL pairs from (time_ns, high) points; level is the high voltage as deck text."""
    return " ".join(f"{t:.4f}n {level if hi else '0'}" for t, hi in points)


def pulse_points(starts_widths_ns, edge_ns=0.1):
    pts = [(0.0, 0)]
    for start, width in starts_widths_ns:
        pts += [(start, 0), (start + edge_ns, 1), (start + width, 1), (start + width + edge_ns, 0)]
    return pts


def level_points(changes, edge_ns=0.1):
    """PWL points of a level that steps: changes are (time_ns, high) pairs in time order, the first at
    0; each later change holds the level before it until its time and reaches the new one edge_ns
    later (a PWL interpolates, so two points with no step between them would make a ramp)."""
    if not changes or changes[0][0] != 0:
        raise BenchError("a stepped level starts with its value at time 0")
    pts = [changes[0]]
    for (t0, _), (t, hi) in zip(changes, changes[1:]):
        if t <= t0 + edge_ns:
            raise BenchError(f"level changes at {t0} ns and {t} ns are not in time order, an edge apart")
        pts += [(t, pts[-1][1]), (t + edge_ns, hi)]
    return pts


def core_lines(range_net="RANGE", trtol=None):
    """The supplies, the reference, the TIN driver and the converter instance.  The converter's VDD
    also feeds IREF, through a 0 V meter (i_iref) so the power bench can split the reference off."""
    return [
        ".option klu" + (f" trtol={float(trtol or TRTOL):g}" if (trtol or TRTOL) else ""),
        "* the converter's supply, measured for power; the bench's drivers have their own (VDDB)",
        "Vdd VDD 0 {vdd}",
        "Vddb VDDB 0 {vdd}",
        "Vgnd VSS 0 0",
        "* the 1 uA reference, drawn from the converter's supply through a meter",
        "Vi_iref VDD iref_sup 0",
        "Iref iref_sup IREF 1u",
        "* TIN reaches its pin through kit cells: real edges and source impedance",
        "xtin1 tin_src VSS VSS VDDB VDDB tin_n sky130_fd_sc_hd__inv_1",
        "xtin2 tin_n VSS VSS VDDB VDDB TIN sky130_fd_sc_hd__inv_2",
        f"xcore TIN {range_net} IREF CLR B6 B5 B4 B3 B2 B1 B0 OVR DONE BUSY VDD VSS guetra_core",
        "* estimated wire loads of the pins",
        "Cw_tin TIN 0 5f", "Cw_done DONE 0 5f", "Cw_clr CLR 0 5f",
    ]


# ---------------------------------------------------------------- clear decks (several runs a process)

CAL_NODES = {"s64": "xcore.xs1.s", "dd64": "xcore.xs1.dd", "s1": "xcore.xs7.s", "dd1": "xcore.xs7.dd"}
# The stages weighed in a calibration run that asks for it (the code benches'): name, instance in
# guetra_core, weight in units, and the core's net that feeds its din.  In the over-range pulse every
# stage's event is positive and each stage's a and b both come, a after b.
WEIGHED_STAGES = [("s64", "xs1", 64, "d0"), ("s32", "xs2", 32, "d1"), ("s16", "xs3", 16, "d2"),
                  ("s8", "xs4", 8, "d3"), ("s4", "xs5", 4, "d4"), ("s2", "xs6", 2, "d5"),
                  ("s1", "xs7", 1, "d6"), ("s1ovr", "xs8", 1, "d7")]
# How long the weighing calibration runs past TIN's fall: the residue's end passes eight stages, each
# in its a path's delay (two units, 1.6 ns fine and 6.4 coarse at tt) and a gate, before stage 8's a
# comes: 14.5 ns after TIN's fall at tt, fine (code_fine's calibration); about 17 ns fine and 61 ns
# coarse with ss_cold's LSB (1.14 and 4.54 ns)
WEIGHT_TAIL_NS = {"fine": 30.0, "coarse": 90.0}


def weight_nodes():
    """{(stage, edge): (node, rising)} of the weighing calibration's measures."""
    out = {}
    for name, inst, _units, din in WEIGHED_STAGES:
        out[(name, "dr")] = (f"xcore.{din}", True)
        out[(name, "df")] = (f"xcore.{din}", False)
        out[(name, "a")] = (f"xcore.{inst}.a", True)
        out[(name, "b")] = (f"xcore.{inst}.b", True)
    return out


class Conversion:
    """One transient of a clear deck: TIN pulses and CLR pulses whose times are a_ns + b * LSB of
    its range (the LSB measured by the calibration of that range in the same process).

    tin: list of (start, width) and clr: list of (rise, high_ns), each time a pair (a_ns, b_lsb);
    tstop likewise.  saves: nodes written to NAME.txt.  meas: extra .control lines after the run."""

    def __init__(self, name, rng, tin, clr, tstop, saves, meas=()):
        if rng not in NOMINAL_LSB_NS:
            raise BenchError(f"unknown range {rng}")
        self.name, self.rng, self.tin, self.clr, self.tstop = name, rng, tin, clr, tstop
        self.saves, self.meas = list(saves), list(meas)


def single(name, rng, width_lsb, saves, meas=()):
    """A conversion of one pulse of width_lsb, CLR low from T_CLR_NS, the record long enough for
    DONE: the pulse or 130 LSB, whichever is longer, plus 7 stage delays and margin."""
    end = max(width_lsb, 130.0)
    return Conversion(name, rng, [((T_PULSE_NS, 0.0), (0.0, width_lsb))], [],
                      (T_PULSE_NS + 60.0, end), saves, meas)


def _let(var, a_ns, b, lsb):
    # the LSB lives in a control variable: a vector made by let belongs to the run that made it
    return f"let {var} = {a_ns:.6g}e-9 + {b:.6g} * ${lsb}"


def conversion_control(conv, k, tmax):
    """.control lines that set the sources of conversion k, run it and write its record."""
    lsb = f"lsb_{conv.rng}_v"
    out = [f"* ---- run {k}: {conv.name} ({conv.rng})",
           f"alter @vrange[dc] = {'$vhi' if conv.rng == 'coarse' else '0'}"]
    tin = ["0", "0"]
    for j, ((sa, sb), (wa, wb)) in enumerate(conv.tin):
        out += [_let(f"r{j}", sa, sb, lsb), f"let re{j} = r{j} + 0.1e-9",
                _let(f"w{j}", wa, wb, lsb), f"let f{j} = r{j} + w{j}", f"let fe{j} = f{j} + 0.1e-9"]
        tin += [f"$&r{j}", "0", f"$&re{j}", "$vhi", f"$&f{j}", "$vhi", f"$&fe{j}", "0"]
    clr = ["0", "$vhi", f"{T_CLR_NS}n", "$vhi", f"{T_CLR_NS + 0.1}n", "0"]
    for j, ((ca, cb), high) in enumerate(conv.clr):
        out += [_let(f"c{j}", ca, cb, lsb), f"let ce{j} = c{j} + 0.1e-9",
                f"let cf{j} = c{j} + {high:.6g}e-9", f"let cfe{j} = cf{j} + 0.1e-9"]
        clr += [f"$&c{j}", "0", f"$&ce{j}", "$vhi", f"$&cf{j}", "$vhi", f"$&cfe{j}", "0"]
    out += [_let("tstop", conv.tstop[0], conv.tstop[1], lsb),
            f"alter @vtin[pwl] = [ {' '.join(tin)} ]",
            f"alter @vclr[pwl] = [ {' '.join(clr)} ]",
            f"tran {tmax:g}n $&tstop",
            "rusage time",
            f"wrdata {conv.name}.txt " + " ".join(f"v({s})" for s in conv.saves),
            *conv.meas]
    return out


def calibration_control(rng, tmax, weigh=False):
    """.control lines of the calibration run of range rng: an over-range pulse; prints the four edge
    times as edge_RNG_NAME = seconds and defines lsb_RNG in the control language.  With weigh, the
    run goes on until the residue's end has passed the eight stages, and prints each stage's din rise
    as wedge_RNG_STAGE_dr and, as wspan_RNG_STAGE_din, _a and _b, din's width, din's fall to a and din's
    rise to b, in seconds (stage_weights reads them)."""
    w = CAL_WIDTH_NOMINAL_LSB * NOMINAL_LSB_NS[rng]
    tstop = T_PULSE_NS + w + (WEIGHT_TAIL_NS[rng] if weigh else 10)
    out = [f"* ---- calibration of the {rng} range: stage 1's and stage 7's lines, s to dd",
           f"alter @vrange[dc] = {'$vhi' if rng == 'coarse' else '0'}",
           f"alter @vtin[pwl] = [ 0 0 {T_PULSE_NS}n 0 {T_PULSE_NS + 0.1}n $vhi {T_PULSE_NS + w}n $vhi "
           f"{T_PULSE_NS + w + 0.1}n 0 ]",
           f"alter @vclr[pwl] = [ 0 $vhi {T_CLR_NS}n $vhi {T_CLR_NS + 0.1}n 0 ]",
           f"tran {tmax:g}n {tstop:.1f}n",
           "rusage time"]
    for key, node in CAL_NODES.items():
        out += [f"meas tran cal_{rng}_{key} when v({node})=$vhalf rise=1",
                f'echo "edge_{rng}_{key} = $&cal_{rng}_{key}"']
    if weigh:
        # echo prints six digits: din's rise as a time, the rest as spans from an edge before them
        # (0.1 ps or finer), so that the weight keeps its picoseconds
        for (name, edge), (node, rising) in weight_nodes().items():
            out.append(f"meas tran wg_{rng}_{name}_{edge} when v({node})=$vhalf {'rise' if rising else 'fall'}=1")
        for name, _, _, _ in WEIGHED_STAGES:
            g = f"wg_{rng}_{name}"
            out += [f"let {g}_in = {g}_df - {g}_dr", f"let {g}_sa = {g}_a - {g}_df", f"let {g}_sb = {g}_b - {g}_dr",
                    f'echo "wedge_{rng}_{name}_dr = $&{g}_dr"',
                    f'echo "wspan_{rng}_{name}_din = $&{g}_in"',
                    f'echo "wspan_{rng}_{name}_a = $&{g}_sa"',
                    f'echo "wspan_{rng}_{name}_b = $&{g}_sb"']
    out += [f"let lsb_{rng} = ((cal_{rng}_dd64 - cal_{rng}_s64) - (cal_{rng}_dd1 - cal_{rng}_s1)) / 63",
            f'set lsb_{rng}_v = "$&lsb_{rng}"',
            f'echo "lsb_{rng}_s = $lsb_{rng}_v"']
    return out


def given_lsb_control(rng, lsb_s):
    """.control lines that set the LSB of range rng to a value that the bench's calibration process
    measured (the later processes of a bench convert in that LSB, with no calibration of their own)."""
    if not lsb_s > 0:
        raise BenchError(f"a {rng} LSB of {lsb_s!r} s is no time")
    return [f"* the {rng} LSB that this bench's calibration process measured on the converter",
            f'set lsb_{rng}_v = "{lsb_s:.10g}"',
            f'echo "lsb_{rng}_s = $lsb_{rng}_v"']


def clear_deck(title, ranges, conversions, extra_saves=(), currents=(), tmax_ns=None, trtol=None,
               weigh=False, lsb_given=None):
    """A deck that calibrates each range in ranges, then runs each Conversion.  Returns (lines,
    devices).  tmax_ns and trtol default to TMAX_NS and TRTOL.  weigh: the calibrations also time each
    stage's weight (calibration_control).  lsb_given: {range: seconds}, the ranges whose LSB another
    process of the bench measured; these are not calibrated again."""
    tmax = tmax_ns or TMAX_NS
    lsb_given = dict(lsb_given or {})
    if weigh and set(lsb_given) >= set(ranges):
        raise BenchError("weighing the stages needs a calibration run in the deck")
    v = vdd()
    lines, devices = header(title, with_harness=False)
    weighing = {n for n, _ in weight_nodes().values()} if weigh else set()
    saves = sorted({s for c in conversions for s in c.saves} | set(CAL_NODES.values())
                   | set(extra_saves) | weighing, key=str.lower)
    lines += core_lines(trtol=trtol) + [
        "* RANGE and CLR from the bench, through kit cells (the capture logic is not in this deck)",
        "Vtin tin_src 0 PWL(0 0 1n 0)",
        "Vrange range_src 0 DC 0",
        "xrange range_src VSS VSS VDDB VDDB RANGE sky130_fd_sc_hd__buf_1",
        f"Vclr clr_src 0 PWL(0 {{vdd}} {T_CLR_NS}n {{vdd}} {T_CLR_NS + 0.1}n 0)",
        "xclr clr_src VSS VSS VDDB VDDB CLR sky130_fd_sc_hd__buf_4",
        ".save " + " ".join(f"v({s})" for s in saves) + "".join(f" {c}" for c in currents),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"set vhi = {v}",
        f"set vhalf = {v / 2}",
    ]
    for rng in ranges:
        if rng in lsb_given:
            lines += given_lsb_control(rng, lsb_given[rng])
        else:
            lines += calibration_control(rng, tmax, weigh)
    for k, conv in enumerate(conversions):
        if conv.rng not in ranges:
            raise BenchError(f"{conv.name}: its range {conv.rng} is not calibrated in this deck")
        lines += conversion_control(conv, k, tmax)
    lines += ["rusage all", ".endc", ".end"]
    return lines, devices


# ---------------------------------------------------------------- logic decks (capture logic acting)

def harness_path():
    return os.path.join(ROOT, "benches", "lib", "capture_cosim.sp")


def harness_ports(text):
    m = re.search(r"^\s*\.subckt\s+guetra_capture_cosim\s+(.*?)\n(?!\s*\+)", text, re.M | re.I | re.S)
    if not m:
        raise BenchError("benches/lib/capture_cosim.sp defines no guetra_capture_cosim")
    return re.sub(r"\n\s*\+", " ", m.group(1)).split()


def harness_lines(sim_dir):
    """The capture logic's d_cosim harness, its .vvp reached through a lower-case link in the run
    folder (ngspice lowers the case of a d_cosim path)."""
    path = harness_path()
    vvp = os.path.join(ROOT, "build", "rtl", "guetra_capture.vvp")
    if not os.path.exists(vvp):
        raise BenchError(f"missing {vvp} (it comes from `make rtl`)")
    link = os.path.join(sim_dir, "cosim_capture.vvp")
    with LINK_LOCK:
        if not (os.path.islink(link) and os.readlink(link) == vvp):
            if os.path.lexists(link):
                os.remove(link)
            os.symlink(vvp, link)
    text = read(path)
    if "$ROOT/build/rtl/guetra_capture.vvp" not in text:
        raise BenchError(f"{path} no longer names $ROOT/build/rtl/guetra_capture.vvp")
    return text.replace("$ROOT/build/rtl/guetra_capture.vvp", "./cosim_capture.vvp").splitlines(), \
        harness_ports(text)


# the harness's ports and the deck's nets; RANGE is the core's pin, range_req what the bench asks
HARNESS_NETS = {"clk": "clk", "rst_n": "rst_n", "done": "DONE", "ovr": "OVR", "busy": "BUSY",
                "range_sel": "RANGE", "range_req": "range_req", "rng": "rng_h", "clr": "clr_h",
                "ovr_q": "ovr_q", "valid": "valid", "timeout": "timeout", "vdd": "VDDB", "vss": "VSS",
                **{f"b{k}": f"B{k}" for k in range(7)}, **{f"code{k}": f"code{k}" for k in range(7)}}


def logic_deck(title, sim_dir, tin_ns, range_ns, reset_ns, tstop_ns, saves, wave_file):
    """One transient of the converter with the capture logic acting.  tin_ns: (start, width) pulses;
    range_ns: (time, coarse?) points of what the bench asks for; reset_ns: (rst_n high, rst_n low
    until); returns (lines, devices, ports)."""
    lines, devices = header(title, with_harness=True)
    hlines, ports = harness_lines(sim_dir)
    try:
        nets = [HARNESS_NETS[p.lower()] for p in ports]
    except KeyError as exc:
        raise BenchError(f"the harness has a port the bench does not know: {exc}") from exc
    new_harness = "rng" in [p.lower() for p in ports]
    asked = "range_req" if new_harness else "RANGE"
    rst_hi, rst_low_until = reset_ns
    rst = [(0.0, 1), (rst_hi, 1), (rst_hi + 0.1, 0), (rst_low_until, 0), (rst_low_until + 0.1, 1)] \
        if rst_hi > 0 else [(0.0, 0), (rst_low_until, 0), (rst_low_until + 0.1, 1)]
    rpts = level_points(list(range_ns) if range_ns[0][0] == 0 else [(0.0, range_ns[0][1])] + list(range_ns))
    lines += core_lines() + [
        f"Vtin tin_src 0 PWL({pwl_values(pulse_points(tin_ns), '{vdd}')})",
        "* what the user asks for on RANGE, through a kit buffer",
        f"Vrange range_src 0 PWL({pwl_values(rpts, '{vdd}')})",
        f"xrange range_src VSS VSS VDDB VDDB {asked} sky130_fd_sc_hd__buf_1",
        "* reset with an edge, through a kit buffer",
        f"Vrst rst_src 0 PWL({pwl_values(rst, '{vdd}')})",
        "xrst rst_src VSS VSS VDDB VDDB rst_n sky130_fd_sc_hd__buf_1",
    ]
    lines += [
        "* power-on clear of the bench: CLR = the logic's clr or por; RANGE = the logic's rng and not por",
        f"Vpor por 0 PWL(0 {{vdd}} {T_POR_NS}n {{vdd}} {T_POR_NS + 0.1}n 0)",
        "xporclr clr_h por VSS VSS VDDB VDDB CLR sky130_fd_sc_hd__or2_4",
    ]
    if new_harness:
        lines += ["xporn por VSS VSS VDDB VDDB por_n sky130_fd_sc_hd__inv_1",
                  "xporrng rng_h por_n VSS VSS VDDB VDDB RANGE sky130_fd_sc_hd__and2_1"]
    if "clk" in [p.lower() for p in ports]:
        lines += ["* the old harness takes an analog CLK (100 MHz)",
                  "Vclk clk 0 PULSE(0 {vdd} 3n 100p 100p 4.9n 10n)"]
    lines += hlines + [
        "xcap " + " ".join(nets) + " guetra_capture_cosim",
        ".save " + " ".join(f"v({s})" for s in saves),
        f".tran {LOGIC_TMAX_NS:g}n {tstop_ns:.1f}n",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"wrdata {wave_file} " + " ".join(f"v({s})" for s in saves),
        "rusage all",
        ".endc",
        ".end",
    ]
    return lines, devices, ports


# ---------------------------------------------------------------- running

class Run:
    """One ngspice process: its output, elapsed seconds and peak resident memory."""

    def __init__(self, name, text, elapsed_s, peak_mb):
        self.name, self.text, self.elapsed_s, self.peak_mb = name, text, elapsed_s, peak_mb

    def printed(self, name):
        return gm.printed_value(self.text, name)


def run_deck(sim_dir, name, lines, on_start=None):
    """Write NAME.sp into sim_dir, run it in ngspice (one thread) and return a Run.  on_start, if
    given, is called once the process has started (benches/guetra_jobs.py's start lock).  Every deck
    run here is a whole-converter one: the process waits for, holds and gives back one of the
    machine's whole-converter slots (guetra_jobs.WholeSlot)."""
    deck = os.path.join(sim_dir, name + ".sp")
    with open(deck, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    log = os.path.join(sim_dir, name + ".log")
    try:
        slot = gj.WholeSlot()
    except gj.PlanError as exc:
        raise BenchError(str(exc)) from exc
    with slot:   # one of the machine's whole-converter slots while the process runs (guetra_jobs.py)
        t0 = time.monotonic()
        proc = subprocess.Popen(["/usr/bin/time", "-v", "ngspice", "-b", deck], stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE, text=True, cwd=sim_dir, start_new_session=True)
        if on_start:
            on_start()
        try:
            out, err = proc.communicate(timeout=SIM_TIMEOUT_S)
        except subprocess.TimeoutExpired as exc:
            os.killpg(proc.pid, signal.SIGKILL)   # /usr/bin/time and its ngspice
            proc.communicate()
            raise BenchError(f"ngspice timed out after {SIM_TIMEOUT_S} s on {deck}") from exc
        elapsed = time.monotonic() - t0
    text = out + err
    with open(log, "w") as fh:
        fh.write(text)
    if proc.returncode != 0 or gm.ngspice_failed(text):
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {deck} (exit {proc.returncode}):\n{tail}")
    return Run(name, text, elapsed, gm.peak_rss_mb(text))


def calibrated_lsb(run, rng):
    """The LSB of range rng in seconds from a clear deck's calibration run, checked against the
    value the deck's own control language used for its widths."""
    t = {k: run.printed(f"edge_{rng}_{k}") for k in CAL_NODES}
    lsb = gm.lsb_from_stage_lines(t["s64"], t["dd64"], t["s1"], t["dd1"])
    used = run.printed(f"lsb_{rng}_s")
    if abs(used - lsb) > 2e-5 * lsb:  # the control language keeps six digits
        raise BenchError(f"{run.name}: the deck used an LSB of {used:g} s, the edges give {lsb:g} s")
    return lsb


def given_lsb(run, rng, lsb):
    """Checks that a deck given the LSB (clear_deck's lsb_given) used it; returns it."""
    used = run.printed(f"lsb_{rng}_s")
    if abs(used - lsb) > 1e-6 * lsb:
        raise BenchError(f"{run.name}: the deck used an LSB of {used:g} s, the calibration gave {lsb:g} s")
    return lsb


def stage_weights(run, rng, lsb):
    """Each stage's weight error from a weighing calibration run (gm.stage_weight_errors): the edges
    from din's rise and the spans printed (din's width, din's fall to a, din's rise to b)."""
    edges = {}
    for name, _, _, _ in WEIGHED_STAGES:
        dr = run.printed(f"wedge_{rng}_{name}_dr")
        din, sa, sb = (run.printed(f"wspan_{rng}_{name}_{x}") for x in ("din", "a", "b"))
        edges[name] = (dr, dr + din, dr + din + sa, dr + sb)
    return gm.stage_weight_errors(edges, lsb, {name: units for name, _, units, _ in WEIGHED_STAGES})


def wave(sim_dir, name, saves):
    """The record NAME.txt of a run, columns named as in saves (bare node names)."""
    data = gm.read_wrdata(os.path.join(sim_dir, name + ".txt"))
    names = list(data)
    out = {"time": data[names[0]]}
    for s in saves:
        for key in (f"v({s})", s, f"v({s.lower()})", s.lower()):
            if key in data:
                out[s] = data[key]
                break
        else:
            raise BenchError(f"{name}.txt has no column for {s}")
    return out


def print_cost(devices, runs):
    """The bench's ngspice cost: device count, summed elapsed seconds, the largest memory."""
    for r in runs:
        stats = {k: re.findall(rf"^{k}\s*=\s*(\S+)", r.text, re.M) for k in
                 ("Circuit Equations", "Transient timepoints", "Rejected timepoints", "Transient iterations")}
        more = ", ".join(f"{k.lower()} {v[-1]}" for k, v in stats.items() if v)
        print(f"# run {r.name}: {r.elapsed_s:.1f} s, peak {r.peak_mb:.0f} MB{', ' + more if more else ''}")
    print(f"devices = {devices}")
    print(f"sim_s = {sum(r.elapsed_s for r in runs):.1f}")
    print(f"peak_mb = {max(r.peak_mb for r in runs):.0f}")


def main_guard(bench, body):
    """Run a bench's body; a BenchError or MeasureError is a failed bench (exit 1)."""
    try:
        body()
    except (BenchError, gm.MeasureError) as exc:
        print(f"{bench}: {exc}", flush=True)
        return 1
    return 0
