"""Tests of benches/ci_cost.py: the ngspice time summed over a signoff run's folders."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ci_cost  # noqa: E402

TIME_REPORT = """ngspice output ...
\tCommand being timed: "ngspice -b /x/spec/code_fine/tt/code_fine_0.sp"
\tUser time (seconds): 590.12
\tElapsed (wall clock) time (h:mm:ss or m:ss): {elapsed}
\tMaximum resident set size (kbytes): 2988532
"""


def test_clock_known_answers_and_garbled():
    assert ci_cost.clock_s("5:59.30") == pytest.approx(359.3)
    assert ci_cost.clock_s("1:02:03") == pytest.approx(3723.0)
    for bad in ("12", "a:b", "1:2:3:4", "-1:00"):
        with pytest.raises(ci_cost.CostError):
            ci_cost.clock_s(bad)


def test_timed_ngspice_only_for_ngspice_reports():
    assert ci_cost.timed_ngspice_s(TIME_REPORT.format(elapsed="10:00.00")) == pytest.approx(600.0)
    assert ci_cost.timed_ngspice_s('\tCommand being timed: "iverilog -o x"\n\tElapsed (wall clock) time '
                                   '(h:mm:ss or m:ss): 0:01.00\n') is None
    assert ci_cost.timed_ngspice_s("no report here") is None
    with pytest.raises(ci_cost.CostError):
        ci_cost.timed_ngspice_s('\tCommand being timed: "ngspice -b a.sp"\n')


def _tree(tmp_path):
    root = tmp_path / "guetra"
    whole = root / "spec" / "code_fine" / "tt"
    whole.mkdir(parents=True)
    (whole / "command.log").write_text("sim_s = 900\n")
    (whole / "code_fine_0.log").write_text(TIME_REPORT.format(elapsed="10:00.00"))
    (whole / "code_fine_1.log").write_text(TIME_REPORT.format(elapsed="5:00.00"))
    (whole / "code_fine_0.sp").write_text("* deck\n")
    for k in range(2):
        deck = root / "spec" / "line_match" / "tt" / f"sample{k}"
        deck.mkdir(parents=True)
        (deck / "run.sp").write_text("* deck\n")
        (deck / "run.log").write_text("x = 1\n")
        os.utime(deck / "run.sp", (1000.0, 1000.0))
        os.utime(deck / "run.log", (1000.0 + 120.0 * (k + 1), 1000.0 + 120.0 * (k + 1)))
    icarus = root / "spec" / "logic_reset" / "tt"
    icarus.mkdir(parents=True)
    (icarus / "command.log").write_text("unknown_outputs = 0\n")
    return root


def test_summarise_known_answer(tmp_path):
    root = _tree(tmp_path)
    res = ci_cost.summarise([str(root)])
    # 600 + 300 s of ngspice processes, 120 + 240 s of decks; the Icarus run is not summed
    assert res["total_s"] == pytest.approx(1260.0)
    assert res["counts"] == {"whole": 1, "deck": 2, "other": 1}
    g = res["groups"][str(root)]
    assert g["code_fine/tt"][:3] == ["whole", pytest.approx(900.0), 2]
    assert g["line_match/tt"][:4] == ["deck", pytest.approx(360.0), 2, 2]


def test_summarise_fails_on_a_missing_or_empty_folder(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.summarise([str(tmp_path / "nothing")])
    (tmp_path / "empty").mkdir()
    with pytest.raises(ci_cost.CostError):
        ci_cost.summarise([str(tmp_path / "empty")])
    # a run.log with no deck beside it is listed as other, not summed
    root = _tree(tmp_path)
    os.remove(root / "spec" / "line_match" / "tt" / "sample0" / "run.sp")
    res = ci_cost.summarise([str(root)])
    assert res["counts"] == {"whole": 1, "deck": 1, "other": 2}
    assert res["total_s"] == pytest.approx(1140.0)


def test_main_prints_the_sum_in_core_minutes(tmp_path, capsys):
    root = _tree(tmp_path)
    ci_cost.main([str(root)])
    out = capsys.readouterr().out
    assert "ngspice_core_min = 21.0" in out
    with pytest.raises(ci_cost.CostError):
        ci_cost.main([])
