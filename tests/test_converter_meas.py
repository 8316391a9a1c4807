"""Short tests of the whole-converter measurements (benches/guetra_meas.py) and the deck module's
device count (benches/guetra_deck.py): known answers, both orders where a worst is picked, and
missing or garbled input that must fail."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import guetra_deck as gd  # noqa: E402
import guetra_meas as gm  # noqa: E402

VDD = 1.8
BITS = ["B6", "B5", "B4", "B3", "B2", "B1", "B0"]


# ---- ngspice output

def test_printed_value_once_and_only_once():
    assert gm.printed_value("x = 1\nlsb_fine_s = 1.02346E-09\n", "lsb_fine_s") == pytest.approx(1.02346e-9)
    with pytest.raises(gm.MeasureError):
        gm.printed_value("a = 1\na = 2\n", "a")
    with pytest.raises(gm.MeasureError):
        gm.printed_value("b = 1\n", "a")
    with pytest.raises(gm.MeasureError):
        gm.printed_value("a = failed\n", "a")


def test_ngspice_failed_sees_errors_and_failed_measures():
    assert not gm.ngspice_failed("No. of Data Rows : 12\nlsb = 1e-9\n")
    assert gm.ngspice_failed(" meas tran w1 trig v(a) val=0.9 rise=1 failed!\n")
    assert gm.ngspice_failed("Error: measure  w1  trig(TARG) : out of interval\n")
    assert gm.ngspice_failed("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_peak_rss_in_megabytes_and_missing_fails():
    assert gm.peak_rss_mb("\tMaximum resident set size (kbytes): 2621440\n") == pytest.approx(2560.0)
    with pytest.raises(gm.MeasureError):
        gm.peak_rss_mb("no report\n")


# ---- the converter's own LSB

def test_lsb_from_stage_lines_known_answer():
    # 64 units of 1.05 ns and 1 unit, each line with 0.4 ns of overhead, s set at different times
    s64, s1 = 30e-9, 160e-9
    lsb = gm.lsb_from_stage_lines(s64, s64 + 64 * 1.05e-9 + 0.4e-9, s1, s1 + 1.05e-9 + 0.4e-9)
    assert lsb == pytest.approx(1.05e-9)


def test_lsb_from_stage_lines_refuses_swapped_edges_and_lines():
    with pytest.raises(gm.MeasureError):   # dd before s
        gm.lsb_from_stage_lines(100e-9, 30e-9, 160e-9, 161.4e-9)
    with pytest.raises(gm.MeasureError):   # stage 7's line longer than stage 1's: lines swapped
        gm.lsb_from_stage_lines(160e-9, 161.4e-9, 30e-9, 97.6e-9)


# ---- codes at the core's pins

def _record(code, ovr=0, t_tin=(30e-9, 130e-9), t_done=140e-9, t_clr=None, change_at=None):
    """Rows of a record: TIN high between t_tin, DONE from t_done, bits hold code (MSB first) from
    just before DONE; CLR rises at t_clr; a bit flips at change_at if given."""
    times = sorted({0, 20e-9, t_tin[0], t_tin[0] + 0.1e-9, t_tin[1], t_tin[1] + 0.1e-9, t_done - 0.5e-9,
                    t_done, t_done + 0.1e-9, 300e-9} | ({t_clr, t_clr + 0.1e-9} if t_clr else set())
                   | ({change_at, change_at + 0.1e-9} if change_at else set()))
    rows = []
    for t in times:
        tin = VDD if t_tin[0] + 0.05e-9 < t <= t_tin[1] + 0.05e-9 else 0.0
        done = VDD if t > t_done else 0.0
        clr = VDD if (t_clr and t > t_clr) else 0.0
        c = code if t >= t_done - 0.5e-9 else 0
        if change_at and t > change_at:
            c ^= 1
        bits = [VDD * ((c >> k) & 1) for k in range(6, -1, -1)]
        rows.append([t, tin, done, clr, VDD * ovr if t >= t_done - 0.5e-9 else 0.0] + bits)
    return rows


def _wave(tmp_path, rows):
    p = tmp_path / "w.txt"
    p.write_text("time v(TIN) v(DONE) v(CLR) v(OVR) " + " ".join(f"v({b})" for b in BITS) + "\n"
                 + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows) + "\n")
    data = gm.read_wrdata(p)
    return {"time": data["time"], **{k[2:-1]: v for k, v in data.items() if k.startswith("v(")}}


def test_one_conversion_reads_code_msb_first_and_done_after_tin_fall(tmp_path):
    # 100 = 1100100 (LSB first it would read 19)
    code, ovr, t_done = gm.one_conversion(_wave(tmp_path, _record(100)), VDD)
    assert (code, ovr) == (100, 0)
    assert t_done == pytest.approx(140.05e-9 - 130.05e-9, abs=0.02e-9)


def test_one_conversion_done_before_tin_falls_is_negative(tmp_path):
    _, _, t_done = gm.one_conversion(_wave(tmp_path, _record(127, ovr=1, t_tin=(30e-9, 200e-9))), VDD)
    assert t_done < -50e-9


def test_codes_at_done_refuses_bits_that_move_before_the_clear(tmp_path):
    with pytest.raises(gm.MeasureError):
        gm.codes_at_done(_wave(tmp_path, _record(100, t_clr=250e-9, change_at=200e-9)), VDD)
    caps = gm.codes_at_done(_wave(tmp_path, _record(100, t_clr=250e-9)), VDD)
    assert [c[1] for c in caps] == [100]


def test_one_conversion_without_done_fails(tmp_path):
    rows = _record(100)
    for r in rows:
        r[2] = 0.0
    with pytest.raises(gm.MeasureError):
        gm.one_conversion(_wave(tmp_path, rows), VDD)


def test_completion_failures_each_reason():
    assert gm.completion_failures(20e-9, 126, 0) == []
    assert len(gm.completion_failures(-0.19e-9, 126, 0)) == 1
    assert len(gm.completion_failures(20e-9, 127, 1)) == 1
    assert len(gm.completion_failures(20e-9, 124, 0)) == 1
    assert len(gm.completion_failures(-3e-9, 127, 1)) == 2


def test_fit_gain_failure_both_sides():
    assert gm.fit_gain_failure(1.0) is None
    assert gm.fit_gain_failure(0.985) is None
    assert gm.fit_gain_failure(0.97) is not None
    assert gm.fit_gain_failure(1.03) is not None
    assert gm.fit_gain_failure(2.0) is not None


# ---- every stage started and granted an event (the power bench's input)

def _level(edges, t):
    """A logic level at time t: high for 30 ns from each rise in edges (0.1 ns edges)."""
    for r in edges:
        if r < t <= r + 30e-9:
            return VDD * min(1.0, (t - r) / 0.1e-9)
    return 0.0


def _stage_wave(s_edges, e_edges, z_edges, t_end=1000e-9):
    """s, e and z of one stage on one time axis: 1 ns samples plus each edge's ends."""
    edges = s_edges + e_edges + z_edges
    t = sorted({k * 1e-9 for k in range(int(t_end * 1e9) + 1)} | {r + d for r in edges for d in (0.0, 0.1e-9)})
    return {"time": t, **{n: [_level(ed, x) for x in t] for n, ed in (("s", s_edges), ("e", e_edges),
                                                                       ("z", z_edges))}}


STAGE = [("1", "s", "e", "z")]


def test_stages_run_every_conversion_passes():
    w = _stage_wave([10e-9, 510e-9], [40e-9, 560e-9], [])
    assert gm.stages_run_failures(w, VDD, [0.0, 500e-9], 500e-9, STAGE) == []


def test_stages_run_sees_a_zero_a_missing_event_and_a_missing_start():
    w = _stage_wave([10e-9, 510e-9], [40e-9], [560e-9])  # the second conversion granted a zero
    got = gm.stages_run_failures(w, VDD, [0.0, 500e-9], 500e-9, STAGE)
    assert got == ["conversion 1: stage 1 granted a zero", "conversion 1: stage 1 granted 0 events"]
    w = _stage_wave([510e-9], [40e-9, 560e-9], [])  # the first conversion's stage did not start
    assert gm.stages_run_failures(w, VDD, [0.0, 500e-9], 500e-9, STAGE) == ["conversion 0: stage 1 started 0 times"]
    # both orders: the miss in the first or the second window is told apart
    w = _stage_wave([10e-9, 510e-9], [560e-9], [])
    assert gm.stages_run_failures(w, VDD, [0.0, 500e-9], 500e-9, STAGE) == ["conversion 0: stage 1 granted 0 events"]


def test_stages_run_counts_by_window_not_in_total():
    # two events in the first window and none in the second: the total (2) is right, the windows not
    w = _stage_wave([10e-9, 510e-9], [40e-9, 80e-9], [])
    got = gm.stages_run_failures(w, VDD, [0.0, 500e-9], 500e-9, STAGE)
    assert got == ["conversion 0: stage 1 granted 2 events", "conversion 1: stage 1 granted 0 events"]


def test_stages_run_refuses_missing_nodes_windows_and_input():
    w = _stage_wave([10e-9], [40e-9], [])
    with pytest.raises(gm.MeasureError):
        gm.stages_run_failures({k: v for k, v in w.items() if k != "e"}, VDD, [0.0], 500e-9, STAGE)
    with pytest.raises(gm.MeasureError):  # the second window ends past the record (1 us)
        gm.stages_run_failures(w, VDD, [0.0, 600e-9], 500e-9, STAGE)
    with pytest.raises(gm.MeasureError):
        gm.stages_run_failures(w, VDD, [], 500e-9, STAGE)
    with pytest.raises(gm.MeasureError):
        gm.stages_run_failures(w, VDD, [0.0], 500e-9, [])


def test_power_split_sum_and_tolerance():
    s, ok = gm.power_split(40.0, {"bias": 7.0, "stages": 30.0, "iref": 1.8, "glue": 1.0})
    assert s == pytest.approx(39.8) and ok
    s, ok = gm.power_split(40.0, {"bias": 7.0, "stages": 30.0})
    assert not ok
    with pytest.raises(gm.MeasureError):
        gm.power_split(40.0, {})
    with pytest.raises(gm.MeasureError):
        gm.power_split(-40.0, {"bias": 7.0})
    with pytest.raises(gm.MeasureError):
        gm.power_split(40.0, {"bias": -7.0, "stages": 47.0})


def test_conversion_end_known_answers():
    assert gm.conversion_end_lsb(64.0) == pytest.approx(64.0)     # zero in stage 1
    assert gm.conversion_end_lsb(100.0) == pytest.approx(112.0)   # the architecture's example, zero in stage 5
    assert gm.conversion_end_lsb(100.5) == pytest.approx(114.0)
    assert gm.conversion_end_lsb(200.0) == pytest.approx(200.0)   # over range: when TIN falls
    with pytest.raises(gm.MeasureError):
        gm.conversion_end_lsb(-1)


# ---- cases files

def test_read_widths(tmp_path):
    p = tmp_path / "c.txt"
    p.write_text("# widths\n2.37\n64.0  # zero\n\n118.71\n")
    assert gm.read_widths(p) == [2.37, 64.0, 118.71]
    for bad in ("2.37 5\n", "x\n", "# none\n", "200\n"):
        p.write_text(bad)
        with pytest.raises(gm.MeasureError):
            gm.read_widths(p)
    with pytest.raises(gm.MeasureError):
        gm.read_widths(tmp_path / "absent.txt")


def test_project_cases_hold_the_integer_widths():
    root = os.path.join(os.path.dirname(__file__), "cases")
    fine = gm.read_widths(os.path.join(root, "code_fine.txt"))
    coarse = gm.read_widths(os.path.join(root, "code_coarse.txt"))
    assert len(fine) == 8 and len(coarse) == 4
    assert 64.0 in fine and 100.0 in fine
    assert all(2 <= w <= 120 for w in fine + coarse)
    burst = gm.read_burst_cases(os.path.join(root, "burst.txt"))
    assert {c["tag"] for c in burst} >= {"toggle", "after_ack"}


def test_read_burst_cases(tmp_path):
    p = tmp_path / "b.txt"
    p.write_text("fine 64.0\nfine 64.0 -0.3\ncoarse 90.5 0 toggle\nfine 40.5 0 after_ack # V5\n")
    cases = gm.read_burst_cases(p)
    assert [c["offset_ns"] for c in cases] == [0.0, -0.3, 0.0, 0.0]
    assert [c["tag"] for c in cases] == ["", "", "toggle", "after_ack"]
    for bad in ("medium 64\n", "fine x\n", "fine 64 0 sideways\n", "fine 40 0 after_ack\n", "fine -3\n", ""):
        p.write_text(bad)
        with pytest.raises(gm.MeasureError):
            gm.read_burst_cases(p)


def test_read_burst_cases_sequences(tmp_path):
    p = tmp_path / "b.txt"
    p.write_text("fine 64.0\nsequence two\ncoarse 90.5 0 toggle\nfine 40.5 0 after_ack\n"
                 "sequence three # from its own reset\ncoarse 100\n")
    cases = gm.read_burst_cases(p)
    assert [c["seq"] for c in cases] == ["main", "two", "two", "three"]
    seqs = gm.burst_sequences(cases)
    assert [(n, [c["lsb"] for c in cs]) for n, cs in seqs] == [("main", [64.0]), ("two", [90.5, 40.5]),
                                                               ("three", [100.0])]
    # an after_ack can't open a sequence; a name is given once, lower case, and holds pulses
    for bad in ("fine 64\nsequence b\nfine 40 0 after_ack\n", "sequence a\nfine 1\nsequence a\nfine 2\n",
                "sequence\nfine 1\n", "sequence A\nfine 1\n", "fine 1\nsequence empty\n"):
        p.write_text(bad)
        with pytest.raises(gm.MeasureError):
            gm.read_burst_cases(p)


# ---- the burst's judgement

def _pulse(rng, start, width_ns, lsb_ns, tag=""):
    return dict(range=rng, start_ns=start, width_ns=width_ns, width_lsb=width_ns / lsb_ns, tag=tag)


def test_judge_burst_clean_run():
    pulses = [_pulse("fine", 100, 64.0, 1.0), _pulse("fine", 600, 200.0, 1.0), _pulse("coarse", 2000, 149.2, 4.0)]
    caps = [(180, 64, 0), (820, 127, 1), (2200, 37, 0)]
    failures, worst, got, _ = gm.judge_burst(pulses, caps, [])
    assert (failures, got) == (0, [64, 127, 37])
    assert worst == pytest.approx(0.0)


def test_judge_burst_worst_code_error_in_both_orders():
    pulses = [_pulse("fine", 100, 64.0, 1.0), _pulse("fine", 600, 100.0, 1.0)]
    for caps in ([(180, 64, 0), (750, 97, 0)], [(180, 61, 0), (750, 100, 0)]):
        failures, worst, _, _ = gm.judge_burst(pulses, caps, [])
        assert worst == pytest.approx(3.0)
        assert failures == 0


def test_judge_burst_counts_missing_double_overrange_and_monotonicity():
    pulses = [_pulse("fine", 100, 64.0, 1.0), _pulse("fine", 600, 200.0, 1.0), _pulse("fine", 1100, 80.0, 1.0)]
    # pulse 0 captured twice, pulse 1 over range read without OVR
    caps = [(180, 64, 0), (190, 64, 0), (820, 127, 0), (1200, 80, 0)]
    failures, _, _, notes = gm.judge_burst(pulses, caps, [])
    assert failures == 2, notes
    # pulse 2 (80 ns) reads less than pulse 0 (64 ns)
    failures, _, _, notes = gm.judge_burst(pulses, [(180, 64, 0), (820, 127, 1), (1200, 50, 0)], [])
    assert failures == 1, notes
    failures, _, _, _ = gm.judge_burst(pulses, [(180, 64, 0), (820, 127, 1)], [5e-6])
    assert failures == 2   # pulse 2 not captured, one time-out


def test_judge_burst_after_ack_may_be_ignored_but_not_wrong():
    base = [_pulse("coarse", 100, 362.0, 4.0, "toggle")]
    ignored = base + [_pulse("fine", 500, 40.5, 1.0, "after_ack")]
    failures, _, got, _ = gm.judge_burst(ignored, [(490, 90, 0)], [])
    assert failures == 0 and got == [90, None]
    failures, _, _, _ = gm.judge_burst(ignored, [(490, 90, 0), (600, 40, 0)], [])
    assert failures == 0
    failures, _, _, _ = gm.judge_burst(ignored, [(490, 90, 0), (600, 10, 0)], [])
    assert failures == 1


# ---- the deck module's device count

def test_count_devices_expands_levels_and_continuations():
    text = """
.subckt unit a b
XM1 a b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15
XM2 a b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
.subckt pair a b
X1 a m unit
X2 m b unit
C1 a 0 1f
.ends
.subckt top a b
X1 a m pair
X2 m b pair
X3 a b unit
M9 a b 0 0 nmos
.ends
"""
    assert gd.count_devices(text, "top") == 2 * 2 * 2 + 2 + 1
    with pytest.raises(gd.BenchError):
        gd.count_devices(text + "\n.subckt bad a\nX1 a nowhere\n.ends\n", "bad")


def test_read_conversion_reports_a_late_bit_and_keeps_the_settled_code(tmp_path):
    r = gm.read_conversion(_wave(tmp_path, _record(100, change_at=145e-9)), VDD)
    assert r["code"] == 101 and r["ovr"] == 0      # 100 with its LSB flipped after DONE
    assert "100" in r["late"]
    r = gm.read_conversion(_wave(tmp_path, _record(100)), VDD)
    assert (r["code"], r["late"]) == (100, "")
    with pytest.raises(gm.MeasureError):
        gm.one_conversion(_wave(tmp_path, _record(100, change_at=145e-9)), VDD)


def test_count_devices_keeps_the_first_of_repeated_definitions():
    text = """
.subckt cell a
XM1 a a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt top a
X1 a cell
.ends
.subckt cell a
XM1 a a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
XM2 a a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""
    assert gd.count_devices(text, "top") == 1
    first_two = text.replace(".subckt cell a\nXM1", ".subckt cell a\nXM0 a a 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1\nXM1", 1)
    assert gd.count_devices(first_two, "top") == 2


def test_monotonic_failures_across_sequences():
    # each sequence alone is monotonic; together 80 ns reads less than 64 ns
    a = [_pulse("fine", 100, 64.0, 1.0)]
    b = [_pulse("fine", 100, 80.0, 1.0), _pulse("coarse", 600, 400.0, 4.0)]
    fa, _, ga, _ = gm.judge_burst(a, [(180, 64, 0)], [], monotonic=False)
    fb, _, gb, _ = gm.judge_burst(b, [(190, 50, 0), (900, 100, 0)], [], monotonic=False)
    assert (fa, fb) == (0, 0)
    assert len(gm.monotonic_failures(a + b, ga + gb)) == 1
    # in the other order of the sequences, and with the codes the right way round, as well
    assert len(gm.monotonic_failures(b + a, gb + ga)) == 1
    assert gm.monotonic_failures(a + b, [64, 81, 100]) == []
    # a code missing (None) is left out, not read as zero
    assert gm.monotonic_failures(a + b, [64, None, 100]) == []
    # judge_burst alone still counts a pair within its pulses
    f, _, _, notes = gm.judge_burst(a + [_pulse("fine", 300, 80.0, 1.0)], [(180, 64, 0), (400, 50, 0)], [])
    assert f == 1, notes


def test_captures_at_done_known_answer_and_the_after_ack_case():
    # a toggled fine pulse at 0 (DONE at 45 ns); its VALID comes at 150 ns, after the after_ack pulse
    # started at 70 ns and was ignored in the settle hold: the capture is the first pulse's
    caps = gm.captures_at_done([(150.0, 40, 0)], [45.0], latency_ns=140.0)
    assert caps == [(45.0, 40, 0)]
    pulses = [_pulse("fine", 0, 40.5, 1.0, "toggle"), _pulse("coarse", 70, 82.0, 4.0, "after_ack")]
    failures, _, got, notes = gm.judge_burst(pulses, caps, [], lag_ns=0.0)
    assert (failures, got) == (0, [40, None]), notes
    # judged by VALID time the same record misreads: 0 captures for pulse 0, code 40 for pulse 1
    failures, _, _, _ = gm.judge_burst(pulses, [(150.0, 40, 0)], [], lag_ns=0.0)
    assert failures == 2


def test_captures_at_done_takes_the_last_done_in_either_order():
    for dones in ([20.0, 100.0], [100.0, 20.0]):
        assert gm.captures_at_done([(180.0, 7, 1)], dones, latency_ns=140.0) == [(100.0, 7, 1)]


def test_captures_at_done_refuses_a_valid_without_its_done():
    with pytest.raises(gm.MeasureError):
        gm.captures_at_done([(150.0, 40, 0)], [], latency_ns=140.0)
    with pytest.raises(gm.MeasureError):
        gm.captures_at_done([(150.0, 40, 0)], [200.0], latency_ns=140.0)   # DONE after VALID
    with pytest.raises(gm.MeasureError):
        gm.captures_at_done([(400.0, 40, 0)], [45.0], latency_ns=140.0)    # too long before


def test_burst_sequences_merge_after_only_with_fewer_processes(tmp_path):
    p = tmp_path / "b.txt"
    p.write_text("sequence a\nfine 64\nfine 200\nsequence b after a\nfine 40.5 0 toggle\ncoarse 37.3\n"
                 "sequence c\ncoarse 100\n")
    cases = gm.read_burst_cases(p)
    assert [c["after"] for c in cases] == ["", "", "a", "a", ""]
    three = gm.burst_sequences(cases, 3)
    assert [n for n, _ in three] == ["a", "b", "c"]
    assert gm.burst_sequences(cases) == three
    for procs in (1, 2):
        two = gm.burst_sequences(cases, procs)
        assert [n for n, _ in two] == ["a+b", "c"]
        # b's pulses follow a's, in order, none lost
        assert [c["lsb"] for c in two[0][1]] == [64.0, 200.0, 40.5, 37.3]
    for bad in ("sequence a\nfine 1\nsequence b after z\nfine 2\n", "sequence a after\nfine 1\n",
                "sequence a\nfine 1\nsequence b before a\nfine 2\n"):
        p.write_text(bad)
        with pytest.raises(gm.MeasureError):
            gm.read_burst_cases(p)


# ---- each stage's weight from a calibration conversion

def test_stage_weight_known_answer():
    # din 180 ns wide from 30 ns; b 64 units of 1.0 ns + 1.5 ns after din's rise, a 1.5 ns after its
    # fall: the weight is 64 ns; a 0.2 ns later a path reads 0.2 ns short
    assert gm.stage_weight(30e-9, 210e-9, 211.5e-9, 95.5e-9) == pytest.approx(64e-9)
    assert gm.stage_weight(30e-9, 210e-9, 211.7e-9, 95.5e-9) == pytest.approx(63.8e-9)


def test_stage_weight_refuses_swapped_edges():
    with pytest.raises(gm.MeasureError):   # din's rise and fall swapped
        gm.stage_weight(210e-9, 30e-9, 211.5e-9, 95.5e-9)
    with pytest.raises(gm.MeasureError):   # a before din's fall (a and b swapped)
        gm.stage_weight(30e-9, 210e-9, 95.5e-9, 211.5e-9)
    with pytest.raises(gm.MeasureError):   # b before din's rise
        gm.stage_weight(30e-9, 210e-9, 211.5e-9, 20e-9)


def test_stage_weight_errors_known_answer_sign_and_worst_in_both_orders():
    lsb = 1.0e-9
    # stage p: 32 units, 31.98 ns (-0.02 LSB); stage q: 2 units, 2.05 ns (+0.05 LSB)
    edges = {"p": (0.0, 100e-9, 101e-9, 32.98e-9), "q": (0.0, 100e-9, 101e-9, 3.05e-9)}
    rows, worst = gm.stage_weight_errors(edges, lsb, {"p": 32, "q": 2})
    assert [r[0] for r in rows] == ["p", "q"]
    assert rows[0][3] == pytest.approx(-0.02e-9) and rows[0][4] == pytest.approx(-0.02)
    assert rows[1][3] == pytest.approx(0.05e-9) and rows[1][4] == pytest.approx(0.05)
    assert worst == "q"
    rows, worst = gm.stage_weight_errors(edges, lsb, {"q": 2, "p": 32})
    assert worst == "q" and [r[0] for r in rows] == ["q", "p"]
    # the larger magnitude wins whatever its sign: -0.08 against +0.05
    edges["p"] = (0.0, 100e-9, 101e-9, 32.92e-9)
    assert gm.stage_weight_errors(edges, lsb, {"q": 2, "p": 32})[1] == "p"
    # an LSB twice as long halves the error in LSB: a factor of 2 is caught
    rows, _ = gm.stage_weight_errors({"q": (0.0, 100e-9, 101e-9, 5.1e-9)}, 2e-9, {"q": 2})
    assert rows[0][4] == pytest.approx(0.05)


def test_stage_weight_errors_refuses_missing_or_garbled_input():
    with pytest.raises(gm.MeasureError):   # a stage with no edges
        gm.stage_weight_errors({"p": (0.0, 100e-9, 101e-9, 32.98e-9)}, 1e-9, {"p": 32, "q": 2})
    with pytest.raises(gm.MeasureError):   # three edges only
        gm.stage_weight_errors({"p": (0.0, 100e-9, 101e-9)}, 1e-9, {"p": 32})
    with pytest.raises(gm.MeasureError):   # no LSB
        gm.stage_weight_errors({"p": (0.0, 100e-9, 101e-9, 32.98e-9)}, 0.0, {"p": 32})
    with pytest.raises(gm.MeasureError):   # nothing to weigh
        gm.stage_weight_errors({}, 1e-9, {})


def test_weighed_stages_follow_the_core():
    # every stage of guetra_core, in order, fed by the net before it, with its binary weight
    assert [s[2] for s in gd.WEIGHED_STAGES] == [64, 32, 16, 8, 4, 2, 1, 1]
    assert [s[1] for s in gd.WEIGHED_STAGES] == [f"xs{k}" for k in range(1, 9)]
    assert [s[3] for s in gd.WEIGHED_STAGES] == [f"d{k}" for k in range(8)]
    core = open(os.path.join(os.path.dirname(__file__), "..", "spice", "guetra_core.spice")).read()
    for _, inst, units, din in gd.WEIGHED_STAGES:
        line = [ln for ln in core.splitlines() if ln.split()[:1] == [inst]]
        assert line and line[0].split()[1] == din and line[0].split()[-1] == f"guetra_stage{units}"


def test_given_lsb_control_and_its_check():
    lines = gd.given_lsb_control("fine", 1.00078e-9)
    assert 'set lsb_fine_v = "1.00078e-09"' in lines
    with pytest.raises(gd.BenchError):
        gd.given_lsb_control("fine", 0.0)
    run = gd.Run("r", "lsb_fine_s = 1.00078e-09\n", 1.0, 1.0)
    assert gd.given_lsb(run, "fine", 1.00078e-9) == pytest.approx(1.00078e-9)
    with pytest.raises(gd.BenchError):     # the deck used another LSB
        gd.given_lsb(run, "fine", 1.002e-9)
    with pytest.raises(gm.MeasureError):   # the deck printed none
        gd.given_lsb(gd.Run("r", "", 1.0, 1.0), "fine", 1.00078e-9)


def test_weighing_calibration_measures_every_edge_once():
    lines = gd.calibration_control("coarse", 0.25, weigh=True)
    meas = [ln for ln in lines if ln.startswith("meas tran wg_")]
    assert len(meas) == 4 * len(gd.WEIGHED_STAGES)
    assert len([ln for ln in lines if ln.startswith('echo "wspan_coarse_')]) == 3 * len(gd.WEIGHED_STAGES)
    assert "meas tran wg_coarse_s8_df when v(xcore.d3)=$vhalf fall=1" in lines
    assert "meas tran wg_coarse_s8_a when v(xcore.xs4.a)=$vhalf rise=1" in lines
    # the weighing run goes on past TIN's fall; the plain one does not
    tran = [ln for ln in lines if ln.startswith("tran ")][0]
    plain = [ln for ln in gd.calibration_control("coarse", 0.25) if ln.startswith("tran ")][0]
    assert float(tran.split()[2][:-1]) == pytest.approx(float(plain.split()[2][:-1]) + 80)


def test_stage_weights_from_printed_spans():
    # stage 32 of the fine calibration at tt (code_fine's run): b 33.6797 ns after din's rise, a
    # 1.5950 ns after its fall: 32.0847 ns; the others exact at 1.00078 ns
    lsb = 1.00078e-9
    text = []
    for name, _, units, _ in gd.WEIGHED_STAGES:
        sb = 33.6797e-9 if name == "s32" else units * lsb + 1.5950e-9
        text += [f"wedge_fine_{name}_dr = 3.02926E-08", f"wspan_fine_{name}_din = 1.79996E-07",
                 f"wspan_fine_{name}_a = 1.5950E-09", f"wspan_fine_{name}_b = {sb:.6E}"]
    rows, worst = gd.stage_weights(gd.Run("cal", "\n".join(text) + "\n", 1.0, 1.0), "fine", lsb)
    assert worst == "s32"
    s32 = [r for r in rows if r[0] == "s32"][0]
    assert s32[2] == pytest.approx(32.0847e-9, abs=1e-15)
    assert s32[4] == pytest.approx((32.0847 - 32 * 1.00078) / 1.00078, abs=1e-4)
    with pytest.raises(gm.MeasureError):   # a span missing
        gd.stage_weights(gd.Run("cal", "\n".join(text[:-1]) + "\n", 1.0, 1.0), "fine", lsb)
