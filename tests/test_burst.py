"""Short tests of the burst bench's judgement (benches/burst.py) and the case readers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import burst  # noqa: E402
import converter  # noqa: E402

LSB = {"fine": 1.0, "coarse": 4.0}
CASES = [("fine", 5.3), ("fine", 63.75), ("fine", 200.0), ("coarse", 149.2)]


def run_judge(caps, timeouts=()):
    starts, _, _ = burst.schedule(CASES)
    return burst.judge(CASES, starts, caps, list(timeouts), LSB), starts


def good_caps(starts):
    return [(starts[0] + 80, 5, 0), (starts[1] + 140, 63, 0), (starts[2] + 150, 127, 1),
            (starts[3] + 600, 37, 0)]


def test_a_right_burst_has_no_failure():
    starts, _, _ = burst.schedule(CASES)
    (failures, worst, got, notes), _ = run_judge(good_caps(starts))
    assert failures == 0, notes
    assert got == [5, 63, 127, 37]
    assert worst == pytest.approx(0.0)


def test_code_error_is_read_at_the_nominal_lsb():
    starts, _, _ = burst.schedule(CASES)
    caps = good_caps(starts)
    caps[3] = (caps[3][0], 35, 0)  # 149.2 ns at 4 ns is 37: two codes off
    (failures, worst, _, _), _ = run_judge(caps)
    assert worst == pytest.approx(2.0)
    assert failures == 0


def test_missing_and_double_captures_fail():
    starts, _, _ = burst.schedule(CASES)
    caps = good_caps(starts)
    (f_missing, _, _, _), _ = run_judge(caps[1:])
    assert f_missing == 1
    (f_double, _, _, _), _ = run_judge(caps + [(starts[2] + 400, 127, 1)])
    assert f_double == 1


def test_over_range_without_ovr_and_a_false_ovr_both_fail():
    starts, _, _ = burst.schedule(CASES)
    caps = good_caps(starts)
    caps[2] = (caps[2][0], 127, 0)
    (f1, _, _, _), _ = run_judge(caps)
    assert f1 == 1
    caps = good_caps(starts)
    caps[0] = (caps[0][0], 5, 1)
    (f2, _, _, _), _ = run_judge(caps)
    assert f2 == 1


def test_monotonicity_is_judged_in_both_orders():
    cases = [("fine", 10.0), ("fine", 20.0)]
    starts, _, _ = burst.schedule(cases)
    f_up, _, _, _ = burst.judge(cases, starts, [(starts[0] + 70, 12, 0), (starts[1] + 70, 11, 0)], [], LSB)
    assert f_up == 1
    rev = [("fine", 20.0), ("fine", 10.0)]
    f_dn, _, _, _ = burst.judge(rev, starts, [(starts[0] + 70, 11, 0), (starts[1] + 70, 12, 0)], [], LSB)
    assert f_dn == 1


def test_timeouts_count_as_failures():
    starts, _, _ = burst.schedule(CASES)
    (failures, _, _, _), _ = run_judge(good_caps(starts), timeouts=[1e-6])
    assert failures == 1


def test_schedule_waits_for_the_bias_after_a_range_change():
    starts, range_pts, _ = burst.schedule(CASES)
    assert range_pts[0] == (0.0, False)
    change_t, level = range_pts[1]
    assert level is True
    assert starts[3] - change_t >= 1000.0
    assert change_t > starts[2] + 200.0


@pytest.mark.parametrize("reader,text", [
    (burst.read_burst_cases, "fine 5\nmedium 7\n"),
    (burst.read_burst_cases, "fine -1\n"),
    (burst.read_burst_cases, "# nothing\n"),
    (burst.read_burst_cases, "fine\n"),
    (converter.read_cases, "2.5\nabc\n"),
    (converter.read_cases, "\n# only a comment\n"),
])
def test_case_readers_refuse_garbled_files(tmp_path, reader, text):
    p = tmp_path / "c.txt"
    p.write_text(text)
    with pytest.raises(converter.BenchError):
        reader(str(p))


def test_case_readers_refuse_a_missing_file(tmp_path):
    for reader in (burst.read_burst_cases, converter.read_cases):
        with pytest.raises(converter.BenchError):
            reader(str(tmp_path / "absent.txt"))


def test_the_project_cases_read():
    root = os.path.join(os.path.dirname(__file__), "cases")
    fine = converter.read_cases(os.path.join(root, "code_fine.txt"))
    assert len(fine) == 8 and 64.0 in fine and 100.0 in fine
    assert len(converter.read_cases(os.path.join(root, "code_coarse.txt"))) == 4
    cases = burst.read_burst_cases(os.path.join(root, "burst.txt"))
    assert {r for r, _ in cases} == {"fine", "coarse"} and 64.0 in [w for _, w in cases]


def test_printed_finds_one_value_and_refuses_none_or_two():
    assert converter.printed("d64 = 6.4e-08\n", "d64") == pytest.approx(6.4e-8)
    with pytest.raises(converter.BenchError):
        converter.printed("nothing here\n", "d64")
    with pytest.raises(converter.BenchError):
        converter.printed("d64 = 1\nd64 = 2\n", "d64")
