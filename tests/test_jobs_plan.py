"""Tests of benches/guetra_jobs.py: the process plan from cores and memory, the room check for a
further process, and the work queue the burst runs its calibrations and sequences on."""
import os
import sys
import threading
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import guetra_jobs as gj  # noqa: E402

MEMINFO = "MemTotal:       24523908 kB\nMemFree:        19000000 kB\nMemAvailable:   20123456 kB\n"


def test_meminfo_known_answer_and_bad_input():
    assert gj.meminfo_kb(MEMINFO, "MemTotal") == 24523908
    assert gj.meminfo_kb(MEMINFO, "MemAvailable") == 20123456
    with pytest.raises(gj.PlanError):
        gj.meminfo_kb(MEMINFO, "SwapTotal")
    with pytest.raises(gj.PlanError):
        gj.meminfo_kb("MemTotal: lots kB\n", "MemTotal")
    with pytest.raises(gj.PlanError):
        gj.meminfo_kb("MemTotal: 100 MB\n", "MemTotal")


def test_plan_this_kind_of_machine_and_a_small_one():
    # 8 cores, 23.39 GB: (23.39 - 3) / 3.1 = 6.58 -> 6 whole-converter processes
    p = gj.plan(8, 24523908 / 1048576)
    assert p == {"procs": 6, "signoff_jobs": 7, "burst_jobs": 3, "guetra_jobs": 3, "block_jobs": 3}
    # 2 cores, 8 GB: one process fits; signoff one job, the burst and the code benches one process, the
    # block-level configurations one bench at a time
    assert gj.plan(2, 8.0) == {"procs": 1, "signoff_jobs": 1, "burst_jobs": 1, "guetra_jobs": 1,
                               "block_jobs": 1}
    # 3 cores: the block-level configurations two benches at a time, whatever the memory
    assert gj.plan(3, 16.0)["block_jobs"] == 2 and gj.plan(3, 6.5)["block_jobs"] == 2
    # 4 cores, 16 GB: (16 - 3) / 3.1 = 4 processes; the code benches as the burst, cores - 1
    assert gj.plan(4, 16.0)["guetra_jobs"] == 3 and gj.plan(3, 16.0)["guetra_jobs"] == 2
    # 2 cores and plenty of memory: both cores to signoff, the burst one process
    assert gj.plan(2, 64.0)["signoff_jobs"] == 2 and gj.plan(2, 64.0)["burst_jobs"] == 1
    # 32 cores, 23.4 GB: the memory limits, not the cores (six slots and one job for a block deck)
    assert gj.plan(32, 24523908 / 1048576)["signoff_jobs"] == 7
    # 4 cores, 16 GB: four slots, but three jobs (cores - 1)
    assert gj.plan(4, 16.0)["signoff_jobs"] == 3
    # 3 + 2 x 21.7 GB holds twice the processes (a factor of 2 is caught)
    assert gj.plan(64, 3 + 2 * 21.7)["procs"] == 14


def test_plan_refuses_a_machine_too_small_or_garbled():
    for cores, mem in ((8, 4.0), (0, 23.0), (8, float("nan")), (8, -1.0)):
        with pytest.raises(gj.PlanError):
            gj.plan(cores, mem)


def test_may_start_extra_needs_both_memory_and_a_core():
    assert gj.may_start_extra(6.2, 3, 8)
    assert not gj.may_start_extra(6.1, 3, 8)       # under two whole-converter processes of memory
    assert gj.may_start_extra(20.0, 8, 8)          # as many as the cores: the new one makes one beyond
    assert not gj.may_start_extra(20.0, 9, 8)      # already one beyond the cores
    assert not gj.may_start_extra(20.0, 16, 8)     # twice the cores
    assert gj.may_start_extra(20.0, 7, 8)


def test_stat_nice_known_answers_and_garbled_lines():
    line = "4242 (ngspice) R 1 4242 4242 0 -1 4194304 10 0 0 0 5 1 0 0 {prio} {nice} 1 0 99 12345 678"
    assert gj.stat_nice(line.format(prio=20, nice=0)) == 0
    assert gj.stat_nice(line.format(prio=30, nice=10)) == 10
    assert gj.stat_nice(line.format(prio=15, nice=-5)) == -5
    # a command name with spaces and brackets: the fields are counted from the last ")"
    assert gj.stat_nice("7 (a) b (c)) S 1 7 7 0 -1 0 0 0 0 0 0 0 0 0 25 5 1 0") == 5
    for bad in ("", "4242 (ngspice) R 1 2", "no brackets at all", "1 (x) S 1 1 1 0 -1 0 0 0 0 0 0 0 0 0 20 nine"):
        with pytest.raises(gj.PlanError):
            gj.stat_nice(bad)


def test_count_running_takes_ngspice_at_the_priority_or_above():
    procs = [("ngspice", 0), ("ngspice", 10), ("ngspice", 0), ("python3", 0), ("ngspice", -2), ("vvp", 10)]
    assert gj.count_running(procs, 0) == 3          # the two at 0 and the one at -2, not the niced deck
    assert gj.count_running(procs, 10) == 4         # at nice 10 every ngspice counts
    assert gj.count_running(procs[::-1], 0) == 3    # order does not matter
    assert gj.count_running([], 0) == 0


class FakeStart:
    """Room comes at once for every further worker; counts the starts."""
    starts = 0
    lock = threading.Lock()

    def __init__(self, stop):
        self.stop = stop

    def wait(self):
        return not self.stop()

    def started(self):
        with FakeStart.lock:
            FakeStart.starts += 1

    def release(self):
        pass


def _items(log, cost):
    def job(name):
        def run(on_start):
            if on_start:
                on_start()
            log.append(("start", name, time.monotonic()))
            time.sleep(cost[name])
            log.append(("end", name, time.monotonic()))
            return name.upper()
        return run
    return [
        {"name": "cal_fine", "needs": [], "rank": (0, 0), "run": job("cal_fine")},
        {"name": "cal_coarse", "needs": [], "rank": (0, 1), "run": job("cal_coarse")},
        {"name": "zero", "needs": ["cal_fine"], "rank": (1, -5.3), "run": job("zero")},
        {"name": "toggle", "needs": ["cal_fine", "cal_coarse"], "rank": (1, -7.6), "run": job("toggle")},
        {"name": "coarse", "needs": ["cal_coarse"], "rank": (1, -5.9), "run": job("coarse")},
    ]


def test_run_items_respects_needs_and_runs_each_once():
    log = []
    cost = {"cal_fine": 0.05, "cal_coarse": 0.15, "zero": 0.05, "toggle": 0.05, "coarse": 0.05}
    res = gj.run_items(_items(log, cost), 3, FakeStart)
    assert res == {n: n.upper() for n in cost}
    starts = {n: t for k, n, t in log if k == "start"}
    ends = {n: t for k, n, t in log if k == "end"}
    assert sorted(starts) == sorted(cost)
    assert starts["zero"] >= ends["cal_fine"]
    assert starts["toggle"] >= ends["cal_coarse"] and starts["coarse"] >= ends["cal_coarse"]
    # zero needs only the fine calibration: it starts before the coarse one ends
    assert starts["zero"] < ends["cal_coarse"]


def test_run_items_one_worker_takes_the_longest_ready_first():
    log = []
    cost = {n: 0.0 for n in ("cal_fine", "cal_coarse", "zero", "toggle", "coarse")}
    gj.run_items(_items(log, cost), 1, FakeStart)
    order = [n for k, n, _ in log if k == "start"]
    assert order == ["cal_fine", "cal_coarse", "toggle", "coarse", "zero"]


def test_run_items_never_gates_the_first_worker():
    class NoRoom(FakeStart):
        def wait(self):
            return False
    log = []
    cost = {n: 0.0 for n in ("cal_fine", "cal_coarse", "zero", "toggle", "coarse")}
    gj.run_items(_items(log, cost), 3, NoRoom)
    assert len([1 for k, _, _ in log if k == "end"]) == 5


def test_run_items_raises_the_first_error_and_starts_nothing_after_it():
    log = []
    items = _items(log, {n: 0.0 for n in ("cal_fine", "cal_coarse", "zero", "toggle", "coarse")})

    def boom(on_start):
        raise RuntimeError("calibration failed")
    items[0]["run"] = boom
    with pytest.raises(RuntimeError):
        gj.run_items(items, 1, FakeStart)
    assert not any(n in ("zero", "toggle") for _, n, _ in log)


def test_run_items_refuses_unknown_needs_and_twice_named():
    items = _items([], {n: 0.0 for n in ("cal_fine", "cal_coarse", "zero", "toggle", "coarse")})
    items[2]["needs"] = ["cal_medium"]
    with pytest.raises(gj.PlanError):
        gj.run_items(items, 2, FakeStart)
    items = _items([], {n: 0.0 for n in ("cal_fine", "cal_coarse", "zero", "toggle", "coarse")})
    items[3]["name"] = "zero"
    with pytest.raises(gj.PlanError):
        gj.run_items(items, 2, FakeStart)


def test_code_groups_share_widths_round_the_list():
    import importlib.util
    spec = importlib.util.spec_from_file_location("guetra_code_bench", os.path.join(
        os.path.dirname(__file__), "..", "benches", "code.py"))
    code = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(code)
    idx = list(enumerate([2.37, 17.61, 33.29, 47.83, 64.0, 79.47, 100.0, 118.71]))
    g = code.groups_of(idx, 3)
    assert [[k for k, _ in x] for x in g] == [[0, 3, 6], [1, 4, 7], [2, 5]]
    assert code.groups_of(idx[:2], 3) == [[idx[0]], [idx[1]]]      # no empty group
    # one worker: at most four widths a process, so two groups of four
    assert [[k for k, _ in x] for x in code.groups_of(idx, 1)] == [[0, 2, 4, 6], [1, 3, 5, 7]]
    assert [len(x) for x in code.groups_of(list(enumerate(range(11))), 3)] == [4, 4, 3]
    assert code.groups_of(idx, 1, most=8) == [idx]
    with pytest.raises(Exception):
        code.groups_of(idx, 0)


def test_jobs_from_env_reads_the_variable_or_the_plan(monkeypatch):
    monkeypatch.setenv("GUETRA_TEST_JOBS", "2")
    assert gj.jobs_from_env("GUETRA_TEST_JOBS", "burst_jobs") == 2
    monkeypatch.delenv("GUETRA_TEST_JOBS")
    assert gj.jobs_from_env("GUETRA_TEST_JOBS", "burst_jobs") == gj.machine_plan()["burst_jobs"]
    for bad in ("0", "-1", "two", "1.5", ""):
        monkeypatch.setenv("GUETRA_TEST_JOBS", bad)
        with pytest.raises(gj.PlanError):
            gj.jobs_from_env("GUETRA_TEST_JOBS", "burst_jobs")


def test_may_start_extra_needs_a_free_slot():
    assert gj.may_start_extra(20.0, 3, 8, free_slots=1)
    assert not gj.may_start_extra(20.0, 3, 8, free_slots=0)


def test_whole_slots_hold_at_most_n_processes_and_come_back(tmp_path):
    d = str(tmp_path)
    a, b, c = (gj.WholeSlot(n=2, slot_dir=d) for _ in range(3))
    assert gj.free_slots(2, d) == 2
    assert a.take(wait=False) and b.take(wait=False)
    assert {a.index, b.index} == {0, 1}
    assert gj.free_slots(2, d) == 0
    assert not c.take(wait=False)             # a third process waits: two slots, not four
    b.give()
    assert gj.free_slots(2, d) == 1
    assert c.take(wait=False) and c.index == 1
    with pytest.raises(gj.PlanError):
        c.take(wait=False)                    # one holder, one slot
    a.give(), c.give()
    assert gj.free_slots(2, d) == 2


def test_whole_slot_waits_until_one_is_given_back(tmp_path, monkeypatch):
    monkeypatch.setattr(gj, "SLOT_POLL_S", 0.05)
    d = str(tmp_path)
    first = gj.WholeSlot(n=1, slot_dir=d)
    first.take()
    got = []

    def second():
        with gj.WholeSlot(n=1, slot_dir=d) as s:
            got.append(s.index)

    t = threading.Thread(target=second)
    t.start()
    time.sleep(0.3)
    assert got == []                          # still waiting while the slot is held
    first.give()
    t.join(timeout=5)
    assert got == [0]


def test_whole_slot_count_from_env_and_bad_counts(monkeypatch, tmp_path):
    monkeypatch.setenv("GUETRA_WHOLE_SLOTS", "4")
    assert gj.slot_count() == 4 and gj.WholeSlot(slot_dir=str(tmp_path)).n == 4
    monkeypatch.delenv("GUETRA_WHOLE_SLOTS")
    assert gj.slot_count() == gj.machine_plan()["procs"]
    for bad in ("0", "x", ""):
        monkeypatch.setenv("GUETRA_WHOLE_SLOTS", bad)
        with pytest.raises(gj.PlanError):
            gj.slot_count()
    with pytest.raises(gj.PlanError):
        gj.WholeSlot(n=0, slot_dir=str(tmp_path))


def test_whole_slot_in_a_folder_that_cannot_hold_it_fails(tmp_path):
    missing = str(tmp_path / "no-such-folder")
    with pytest.raises(gj.PlanError):
        gj.WholeSlot(n=1, slot_dir=missing).take(wait=False)
    with pytest.raises(gj.PlanError):
        gj.free_slots(1, missing)


class BrokenStart(FakeStart):
    """A room check that can't run (an unreadable /proc file)."""

    def wait(self):
        raise gj.PlanError("unreadable /proc stat line")


def test_run_items_fails_when_the_room_check_cannot_run():
    log = []
    cost = {n: 0.01 for n in ("cal_fine", "cal_coarse", "zero", "toggle", "coarse")}
    with pytest.raises(gj.PlanError):
        gj.run_items(_items(log, cost), 3, BrokenStart)
