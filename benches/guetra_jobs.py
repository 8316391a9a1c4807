#!/usr/bin/env python3
"""How many ngspice processes GUETRA's runs start at once, from the machine's cores and memory.

    guetra_jobs.py signoff_jobs | burst_jobs | plan

The rule (the Makefile reads it, so CI follows `nproc` and /proc/meminfo; a whole-converter ngspice
process peaks at about 3.0 GiB (4,132 devices), docs/design-notes.md; GB here are GiB as
/proc/meminfo's kB / 1048576):
- procs = floor((MemTotal - 3 GB) / 3.1 GB): the whole-converter processes that the memory holds, with
  3 GB left for the system, the stage-8 configuration's jobs beside (plain decks of about 0.4 GB each, an
  estimate from their device count, not measured),
  Icarus and Python.
- SIGNOFF_JOBS = min(procs + 1, cores - 1) (at least 1; with fewer than 4 cores, min(procs, cores)):
  each of signoff's jobs runs one ngspice process at a time (a block deck, the largest line_match at 1.1 GB
  measured, or a
  whole-converter bench's first process, which waits for a slot), so one job more than the slots runs
  a block deck on a core that the whole-converter processes leave free: while six code benches hold the
  six slots, the dead_zone and line_match decks that signoff takes next start beside them, and fewer of
  them are left to hold jobs when the whole-converter benches after them come (completion, power and the
  burst started 44 to 46 minutes into CI on 22e3e55, 73 to 76 on 8fa79fd with six jobs and a slower
  ngspice).
- BLOCK_JOBS = min(3, cores - 1) (at least 1): each block-level configuration's benches at a time
  (signoff/guetra_stage8.toml: its three corners of dead_zone, side by side; one after another they
  took 119 minutes in CI on 8fa79fd, past every other bench's end).
- GUETRA_BURST_JOBS = min(3, procs, cores - 1) (at least 1): the burst's processes (its calibrations,
  then its sequences).  Its first process starts as any job's does; each further one starts only
  when the machine has room at that moment (`may_start_extra`): MemAvailable of at least two
  whole-converter processes (the new one, and one more job that signoff may start meanwhile), a free
  slot, and no more ngspice processes at the bench's CPU priority or above than cores, so that the
  new one makes at most one beyond them; the stage-8 configuration's decks, at nice 10, are not
  counted.  With fewer than cores counted, every ngspice alike, slots stood empty while the stage-8
  decks, line_match's samples or the history decks ran: at the hand-over from the code benches to
  completion, power and the burst (CI on 22e3e55 and on 0ea844c: two to four of six slots held for 6
  to 10 minutes, code_fine's conversions one at a time), and under the burst's calibrations, which
  ran one after the other beside five whole-converter processes and three history decks (0ea844c;
  docs/design-notes.md, CI time: what the plan can reach).  Starts of further processes are taken one at a time
  through a machine-wide lock that each holds until its process has grown (GROW_S), so two never
  count the same free memory.  Where no room comes, the burst runs its processes one after another
  on its first, as it did with one process.
- GUETRA_JOBS = GUETRA_BURST_JOBS: the code benches' (and the carry sweeps') processes.  One process
  calibrates the LSB; the widths then go to up to GUETRA_JOBS processes given that LSB (none
  calibrates again), each beyond the first started as the burst's are.
- Whatever the jobs and the room seen at a start, no more than procs whole-converter processes run on
  the machine at once: each takes one of procs machine-wide slots (`WholeSlot`, a lock file each
  under GUETRA_SLOT_DIR) before its ngspice starts and gives it back when it ends, waiting for one
  where none is free.  The room check alone let a bench's further processes start while signoff's
  other jobs ran small decks, and those jobs' next benches then start whole-converter processes of
  their own, past what the memory holds.
"""

import fcntl
import math
import os
import sys
import threading
import time

WHOLE_GB = 3.1        # GiB: a whole-converter process's peak, 3,059 MiB with the weight-exact stages and the OVR stage
                      # (4,132 devices, completion at tt), and about 4% over it for the corners' differences
RESERVE_GB = 3.0      # the system, the stage-8 configuration's job, Icarus, Python
GROW_S = 60.0         # a whole-converter process reaches its size within its setup (about 30 s at tt)
POLL_S = 10.0
LOCK_PATH = os.environ.get("GUETRA_START_LOCK", "/tmp/guetra-ngspice-start.lock")
SLOT_DIR = os.environ.get("GUETRA_SLOT_DIR", "/tmp")
SLOT_POLL_S = 5.0


class PlanError(Exception):
    pass


def meminfo_kb(text, key):
    """A /proc/meminfo field in kB; a missing or garbled one is an error."""
    for ln in text.splitlines():
        parts = ln.split()
        if parts and parts[0] == key + ":":
            if len(parts) < 2 or not parts[1].isdigit() or (len(parts) > 2 and parts[2] != "kB"):
                raise PlanError(f"/proc/meminfo: unreadable {key}: {ln!r}")
            return int(parts[1])
    raise PlanError(f"/proc/meminfo has no {key}")


def read_meminfo():
    try:
        with open("/proc/meminfo") as fh:
            return fh.read()
    except OSError as exc:
        raise PlanError(f"cannot read /proc/meminfo: {exc}") from exc


def plan(cores, mem_total_gb):
    """{'procs', 'signoff_jobs', 'burst_jobs', 'guetra_jobs'} for a machine (see the module's text)."""
    if cores < 1 or not mem_total_gb > 0:
        raise PlanError(f"{cores} cores and {mem_total_gb} GB is no machine")
    procs = math.floor((mem_total_gb - RESERVE_GB) / WHOLE_GB)
    if procs < 1:
        raise PlanError(f"{mem_total_gb:.1f} GB holds no whole-converter ngspice process "
                        f"({WHOLE_GB} GB and {RESERVE_GB} GB left for the rest)")
    spare = cores - 1 if cores >= 4 else cores
    return {"procs": procs,
            "signoff_jobs": max(1, min(procs + 1, spare) if cores >= 4 else min(procs, spare)),
            "burst_jobs": max(1, min(3, procs, cores - 1)),
            "guetra_jobs": max(1, min(3, procs, cores - 1)),
            "block_jobs": max(1, min(3, cores - 1))}


def machine_plan():
    return plan(os.cpu_count() or 1, meminfo_kb(read_meminfo(), "MemTotal") / 1048576.0)


def jobs_from_env(var, key):
    """A bench's process count: the environment's var (the Makefile sets it from this plan), else the
    machine's plan[key].  A value that is not a whole number of 1 or more is an error."""
    val = os.environ.get(var)
    if val is None:
        return machine_plan()[key]
    if not val.isdigit() or int(val) < 1:
        raise PlanError(f"{var}={val!r}: a whole number of processes, 1 or more")
    return int(val)


def may_start_extra(mem_available_gb, ngspice_running, cores, free_slots=1):
    """Whether a bench may start a further whole-converter process now: ngspice_running counts the
    ngspice processes at the bench's CPU priority or above (`ngspice_running()`)."""
    return mem_available_gb >= 2 * WHOLE_GB and ngspice_running <= cores and free_slots >= 1


def slot_count():
    """The machine-wide whole-converter slots: GUETRA_WHOLE_SLOTS, else the plan's procs."""
    return jobs_from_env("GUETRA_WHOLE_SLOTS", "procs")


def _try_slot(i, slot_dir):
    """Slot i's lock file, locked, as an open descriptor; None where another process holds it."""
    path = os.path.join(slot_dir, f"guetra-whole-slot-{i}.lock")
    try:
        fd = os.open(path, os.O_CREAT | os.O_RDWR, 0o666)
    except OSError as exc:
        raise PlanError(f"cannot open the slot file {path}: {exc}") from exc
    try:
        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(fd)
        return None
    return fd


def free_slots(n=None, slot_dir=None):
    """How many of the n slots no process holds at this moment (each tried and let go at once)."""
    n = slot_count() if n is None else n
    free = 0
    for i in range(n):
        fd = _try_slot(i, slot_dir or SLOT_DIR)
        if fd is not None:
            os.close(fd)
            free += 1
    return free


class WholeSlot:
    """One of the n machine-wide slots of a whole-converter process, held from `take()` (which waits,
    polling every SLOT_POLL_S, until a slot is free; `take(wait=False)` returns False at once where
    none is) to `give()`.  A slot is an flock on its own file, so the system lets it go if its holder
    dies.  Also a context manager that takes and gives."""

    def __init__(self, n=None, slot_dir=None):
        self.n = slot_count() if n is None else n
        if self.n < 1:
            raise PlanError(f"{self.n} whole-converter slots: 1 or more")
        self.slot_dir, self.fd, self.index = slot_dir or SLOT_DIR, None, None

    def take(self, wait=True):
        if self.fd is not None:
            raise PlanError("a slot taken twice by one holder")
        while True:
            for i in range(self.n):
                fd = _try_slot(i, self.slot_dir)
                if fd is not None:
                    self.fd, self.index = fd, i
                    return True
            if not wait:
                return False
            time.sleep(SLOT_POLL_S)

    def give(self):
        fd, self.fd, self.index = self.fd, None, None
        if fd is not None:
            os.close(fd)

    def __enter__(self):
        self.take()
        return self

    def __exit__(self, *exc):
        self.give()
        return False


def stat_nice(text):
    """The nice value (field 19) of a /proc/PID/stat line; a garbled line is an error."""
    try:
        fields = text[text.rindex(")") + 2:].split()   # from field 3 (the state) on
        return int(fields[16])
    except (ValueError, IndexError) as exc:
        raise PlanError(f"unreadable /proc stat line: {text[:80]!r}") from exc


def count_running(procs, max_nice):
    """The ngspice processes among (comm, nice) pairs whose nice is at most max_nice."""
    return sum(1 for comm, nice in procs if comm == "ngspice" and nice <= max_nice)


def ngspice_running(max_nice=None):
    """ngspice processes running on the machine at nice max_nice or below (default: this process's
    nice), from /proc/*/comm and /proc/*/stat; a process that ends while it is read is not counted."""
    if max_nice is None:
        max_nice = os.nice(0)
    procs = []
    for pid in os.listdir("/proc"):
        if pid.isdigit():
            try:
                with open(f"/proc/{pid}/comm") as fh:
                    comm = fh.read().strip()
                if comm != "ngspice":
                    continue
                with open(f"/proc/{pid}/stat") as fh:
                    procs.append((comm, stat_nice(fh.read())))
            except OSError:
                pass
    return count_running(procs, max_nice)


class ExtraStart:
    """A further process's start: `wait()` polls for room (may_start_extra) under the machine-wide
    start lock and returns True once there is room, holding the lock, or False as soon as stop()
    says there is nothing left to start; `started()` lets the lock go GROW_S after the process
    started (a timer), `release()` at once (nothing was started)."""

    def __init__(self, stop=lambda: False):
        self.stop, self.fd = stop, None

    def wait(self):
        while not self.stop():
            fd = os.open(LOCK_PATH, os.O_CREAT | os.O_RDWR, 0o666)
            fcntl.flock(fd, fcntl.LOCK_EX)
            try:
                avail = meminfo_kb(read_meminfo(), "MemAvailable") / 1048576.0
                room = may_start_extra(avail, ngspice_running(), os.cpu_count() or 1, free_slots())
            except BaseException:
                os.close(fd)      # an unreadable /proc file: give the start lock back, then fail
                raise
            if room:
                self.fd = fd
                return True
            os.close(fd)
            time.sleep(POLL_S)
        return False

    def started(self):
        fd, self.fd = self.fd, None
        if fd is not None:
            t = threading.Timer(GROW_S, os.close, (fd,))
            t.daemon = True
            t.start()

    def release(self):
        fd, self.fd = self.fd, None
        if fd is not None:
            os.close(fd)


def run_items(items, workers, extra_start=ExtraStart):
    """Run work items on `workers` threads; returns {name: result}.

    items: dicts with name, needs (names that must be done first), rank (lower first among the
    ready) and run (a function of one argument, on_start: called once its ngspice process has
    started, or None).  Worker 0 takes the best ready item at once; every other worker first waits
    for room for a further process (extra_start(stop).wait()), then takes the best ready item, if any
    is left.  The first error stops new starts and is raised once every worker has ended."""
    names = [it["name"] for it in items]
    if len(set(names)) != len(names):
        raise PlanError(f"work items named twice: {names}")
    for it in items:
        if not set(it["needs"]) <= set(names) or it["name"] in it["needs"]:
            raise PlanError(f"item {it['name']} needs {sorted(it['needs'])}, not all among the items")
    pending = sorted(items, key=lambda it: it["rank"])
    done, results, errors = set(), {}, []
    cond = threading.Condition()

    def ready():
        return [it for it in pending if set(it["needs"]) <= done]

    def nothing_left():
        with cond:
            return bool(errors) or not pending

    def take():
        with cond:
            while not errors and pending and not ready():
                cond.wait()
            if errors or not pending:
                return None
            it = ready()[0]
            pending.remove(it)
            return it

    def finish(it, result=None, exc=None):
        with cond:
            if exc is not None:
                errors.append(exc)
            else:
                done.add(it["name"])
                results[it["name"]] = result
            cond.notify_all()

    def worker(j):
        while True:
            gate = None
            if j > 0:
                with cond:
                    while not errors and pending and not ready():
                        cond.wait()
                gate = extra_start(nothing_left)
                try:
                    room = gate.wait()
                except Exception as exc:  # noqa: BLE001 - a room check that can't run fails the run
                    finish(None, exc=exc)
                    return
                if not room:
                    return
            if gate is None:
                it = take()
                if it is None:
                    return
            else:
                with cond:
                    r = [] if errors else ready()
                    it = r[0] if r else None
                    if it is not None:
                        pending.remove(it)
                if it is None:
                    gate.release()
                    continue
            try:
                res = it["run"](gate.started if gate else None)
            except Exception as exc:  # noqa: BLE001 - handed to the caller below
                if gate:
                    gate.release()
                finish(it, exc=exc)
                return
            finish(it, res)

    threads = [threading.Thread(target=worker, args=(j,), daemon=True) for j in range(max(1, workers))]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    if errors:
        raise errors[0]
    missing = [n for n in names if n not in results]
    if missing:
        raise PlanError(f"work items never ran: {missing}")
    return results


if __name__ == "__main__":
    try:
        p = machine_plan()
        what = sys.argv[1] if len(sys.argv) > 1 else "plan"
        if what == "plan":
            print(" ".join(f"{k}={v}" for k, v in p.items()))
        elif what in p:
            print(p[what])
        else:
            raise PlanError(f"unknown item {what}: signoff_jobs, burst_jobs, guetra_jobs, block_jobs, procs "
                            "or plan")
    except PlanError as exc:
        print(f"guetra_jobs: {exc}", file=sys.stderr)
        sys.exit(1)
