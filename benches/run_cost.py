"""Cost of one ngspice run of a plain deck: device count and what `rusage all` printed.

Run by signoff as a bench's post script: it reads the run folder ($SIGNOFF_DIR) that the deck ran in
(run.sp, cells.spice and run.log) and prints

    devices = N           transistor instances (sky130_fd_pr__* and M cards), hierarchy expanded
    sim_s = X             ngspice's "Total analysis time (seconds)"
    timepoints = N        "Transient timepoints"
    rejected_points = N   "Rejected timepoints"
    mem_mb = X            "Maximum ngspice program size"

A missing file or a missing line is an error (exit 1): a cost that can't be read is not zero.
"""
import os
import re
import sys


class CostError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and .control blocks dropped."""
    out = []
    in_control = False
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if low.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if s.startswith("+"):
            if not out:
                raise CostError("a continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_netlist(texts):
    """Returns (subckts, top): subckts maps a lower-case name to its element lines."""
    subckts = {}
    top = []
    stack = []   # (name, lines or None for a redefinition that ngspice ignores)
    for text in texts:
        for line in logical_lines(text):
            low = line.lower()
            if low.startswith(".subckt"):
                parts = low.split()
                if len(parts) < 2:
                    raise CostError(f"a .subckt with no name: {line!r}")
                if parts[1] in subckts or any(name == parts[1] for name, _ in stack):
                    stack.append((parts[1], None))   # ngspice keeps the first definition
                else:
                    subckts[parts[1]] = []
                    stack.append((parts[1], subckts[parts[1]]))
                continue
            if low.startswith(".ends"):
                if not stack:
                    raise CostError("an .ends with no .subckt")
                stack.pop()
                continue
            if low.startswith("."):
                continue
            if not stack:
                top.append(low)
            elif stack[-1][1] is not None:
                stack[-1][1].append(low)
    if stack:
        raise CostError(f"unterminated .subckt {stack[-1][0]}")
    return subckts, top


def instance_target(line):
    """The subcircuit or model an X line calls: its last token that is not a parameter."""
    tokens = [t for t in line.split() if "=" not in t]
    if len(tokens) < 2:
        raise CostError(f"an X line with no target: {line!r}")
    return tokens[-1]


def count_devices(subckts, top):
    memo = {}

    def count(lines, path):
        n = 0
        for line in lines:
            kind = line[0]
            if kind == "m":
                n += 1
            elif kind == "x":
                target = instance_target(line)
                if target.startswith("sky130_fd_pr__"):
                    n += 1
                elif target in subckts:
                    if target in path:
                        raise CostError(f"recursive subcircuit {target}")
                    if target not in memo:
                        memo[target] = count(subckts[target], path | {target})
                    n += memo[target]
                else:
                    raise CostError(f"instance of an unknown subcircuit {target}")
        return n

    return count(top, frozenset())


RUSAGE = {
    "sim_s": r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)",
    "timepoints": r"Transient timepoints\s*=\s*([0-9]+)",
    "rejected_points": r"Rejected timepoints\s*=\s*([0-9]+)",
    "mem_mb": r"Maximum ngspice program size\s*=\s*([0-9.eE+-]+)\s*MB",
}


def parse_rusage(log):
    """The last value of each rusage line in the log; every one must be there."""
    out = {}
    for name, pattern in RUSAGE.items():
        found = re.findall(pattern, log)
        if not found:
            raise CostError(f"run.log has no {name} line (is `rusage all` in the deck?)")
        try:
            out[name] = float(found[-1])
        except ValueError as exc:
            raise CostError(f"unreadable {name}: {found[-1]!r}") from exc
    return out


def read(path):
    if not os.path.isfile(path):
        raise CostError(f"missing {path}")
    with open(path, errors="replace") as fh:
        return fh.read()


def main(run_dir):
    deck = read(os.path.join(run_dir, "run.sp"))
    texts = [deck]
    cells = os.path.join(run_dir, "cells.spice")
    if os.path.isfile(cells):
        texts.insert(0, read(cells))
    subckts, top = parse_netlist(texts)
    devices = count_devices(subckts, top)
    if devices == 0:
        raise CostError("no devices found in the deck")
    cost = parse_rusage(read(os.path.join(run_dir, "run.log")))
    print(f"devices = {devices}")
    print(f"sim_s = {cost['sim_s']:g}")
    print(f"timepoints = {int(cost['timepoints'])}")
    print(f"rejected_points = {int(cost['rejected_points'])}")
    print(f"mem_mb = {cost['mem_mb']:g}")


if __name__ == "__main__":
    run_dir = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    try:
        if not run_dir:
            raise CostError("no run folder: pass one or set SIGNOFF_DIR")
        main(run_dir)
    except CostError as exc:
        print(f"run_cost: {exc}", file=sys.stderr)
        sys.exit(1)
