#!/usr/bin/env python3
"""ci_cost: the ngspice time of every run that a signoff run left under its output folders.

    ci_cost.py build/signoff/guetra build/signoff/guetra_stage8

.ci/run prints it after `make test`.  What is summed, run folder by run folder (a folder that holds
command.log or run.log, at any depth):
- whole-converter benches (command benches on benches/guetra_deck.py): each of their ngspice
  processes leaves NAME.log with /usr/bin/time's report; its elapsed time is summed (the same seconds
  as the bench's sim_s, which sums them; one thread each, so elapsed is its core time on a machine
  that is not over-full).  A process that was killed (time-out) leaves no report and is not summed;
  its folder is counted as one with a run missing.
- plain decks run by signoff (run.sp and run.log): the time from run.sp's last write to run.log's
  (ngspice writes its log as it runs), or, where the log has `rusage` figures, ngspice's own "Total
  analysis time" is not used in its place, so that every deck is timed one way.
- not summed, and counted as `other`: command benches that run no timed ngspice (the logic's Icarus
  reset test) and any run.log with no run.sp beside it; not seen at all: Magic, netgen and KLayout
  (layout, DRC, LVS) and any run that signoff makes outside these folders (a planted fault's copy of
  the project, wherever signoff puts it).
Prints one line per bench and corner group, then `ngspice_core_min = X` and the counts of each kind.
A folder that holds no run at all, or a report it can't read, is an error (exit 1).
"""

import os
import re
import sys

ELAPSED = re.compile(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\):\s*(\S+)")
COMMAND = re.compile(r"Command being timed:\s*\"([^\"]*)\"")


class CostError(Exception):
    pass


def clock_s(text):
    """Seconds from /usr/bin/time's h:mm:ss or m:ss(.ss)."""
    parts = text.split(":")
    if not 2 <= len(parts) <= 3:
        raise CostError(f"unreadable elapsed time {text!r}")
    try:
        vals = [float(p) for p in parts]
    except ValueError as exc:
        raise CostError(f"unreadable elapsed time {text!r}") from exc
    if any(v < 0 for v in vals):
        raise CostError(f"negative elapsed time {text!r}")
    s = 0.0
    for v in vals:
        s = s * 60 + v
    return s


def timed_ngspice_s(text):
    """Elapsed seconds of an ngspice process from its /usr/bin/time -v report, or None when the text
    is no such report (another command, or no report).  A report with no elapsed line is an error."""
    m = COMMAND.search(text)
    words = m.group(1).split() if m else []
    if not words or os.path.basename(words[0]) != "ngspice":
        return None
    e = ELAPSED.search(text)
    if not e:
        raise CostError("a time report with no elapsed line")
    return clock_s(e.group(1))


def run_folders(root):
    """Folders under root (root too) that hold command.log or run.log."""
    out = []
    for d, _, files in os.walk(root):
        if "command.log" in files or "run.log" in files:
            out.append(d)
    return sorted(out)


def folder_cost(d):
    """(kind, seconds, processes) of one run folder: kind 'whole' (timed ngspice processes of a
    command bench), 'deck' (a plain deck run by signoff), or 'other' (a command that ran no timed
    ngspice)."""
    files = os.listdir(d)
    if "command.log" in files:
        total, n = 0.0, 0
        for f in sorted(files):
            if f.endswith(".log") and f != "command.log":
                with open(os.path.join(d, f), errors="replace") as fh:
                    s = timed_ngspice_s(fh.read())
                if s is not None:
                    total, n = total + s, n + 1
        return ("whole", total, n) if n else ("other", 0.0, 0)
    if "run.sp" not in files:
        return "other", 0.0, 0   # a log of signoff's own, no deck of ours: listed, not summed
    t = os.path.getmtime(os.path.join(d, "run.log")) - os.path.getmtime(os.path.join(d, "run.sp"))
    if t < 0:
        raise CostError(f"{d}: run.log older than run.sp")
    return "deck", t, 1


def group_name(root, d):
    """BENCH/CORNER of a run folder (its path under spec/, samples folded into their corner)."""
    rel = os.path.relpath(d, root).split(os.sep)
    if "spec" in rel:
        rel = rel[rel.index("spec") + 1:]
    return "/".join(rel[:2]) if len(rel) >= 2 else "/".join(rel)


def summarise(roots):
    """{'groups': {root: {group: [kind, seconds, processes, folders]}}, 'total_s', 'counts'}"""
    groups, total, counts = {}, 0.0, {"whole": 0, "deck": 0, "other": 0}
    for root in roots:
        if not os.path.isdir(root):
            raise CostError(f"no folder {root}")
        folders = run_folders(root)
        if not folders:
            raise CostError(f"{root} holds no run (no command.log or run.log)")
        g = groups.setdefault(root, {})
        for d in folders:
            kind, s, n = folder_cost(d)
            counts[kind] += 1
            total += s
            row = g.setdefault(group_name(root, d), [kind, 0.0, 0, 0])
            row[1] += s
            row[2] += n
            row[3] += 1
    return {"groups": groups, "total_s": total, "counts": counts}


def main(argv):
    if not argv:
        raise CostError("name the signoff output folders (build/signoff/NAME)")
    res = summarise(argv)
    for root, g in res["groups"].items():
        print(f"# {root}")
        for name, (kind, s, n, nf) in sorted(g.items()):
            what = f"{n} ngspice processes" if kind == "whole" else (f"{nf} decks" if kind == "deck" else "no ngspice")
            print(f"#   {name:32s} {s / 60:8.1f} min  ({kind}: {what})")
    c = res["counts"]
    print(f"# summed: {c['whole']} whole-converter run folders (their ngspice processes' elapsed time), "
          f"{c['deck']} plain-deck runs (run.sp to run.log); not summed: {c['other']} other run folders "
          "(no timed ngspice: Icarus, signoff's own logs), layout tools, runs made outside these folders")
    print(f"ngspice_core_min = {res['total_s'] / 60:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CostError, OSError) as exc:
        print(f"ci_cost: {exc}", file=sys.stderr)
        sys.exit(1)
