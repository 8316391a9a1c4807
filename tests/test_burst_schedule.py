"""Short tests of the burst's schedule (benches/burst.py): the after_ack pulse, the RANGE points and
the waits for the capture logic's settle hold."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import burst  # noqa: E402
import guetra_deck as gd  # noqa: E402
import guetra_meas as gm  # noqa: E402

LSB = {"fine": 1.0, "coarse": 4.0}


def case(rng, lsb, off=0.0, tag=""):
    return {"range": rng, "lsb": lsb, "offset_ns": off, "tag": tag}


def test_schedule_places_after_ack_20_ns_after_the_estimated_ack():
    cases = [case("fine", 64.0), case("coarse", 90.5, 0, "toggle"), case("fine", 40.5, 0, "after_ack"),
             case("fine", 100.0)]
    pulses, rpts, end = burst.schedule(cases, LSB, 3000.0, 3230.0)
    starts = [p["start_ns"] for p in pulses]
    assert starts == sorted(starts)
    assert pulses[2]["start_ns"] == pytest.approx(pulses[1]["ack_est"] + 20.0)
    # coarse asked after the first conversion, fine asked 20 ns into the toggled one
    assert [r[1] for r in rpts] == [False, True, False]
    assert rpts[2][0] == pytest.approx(pulses[1]["start_ns"] + 20.0)
    # the coarse pulse waits for the settle hold after RANGE moved; the last waits after the toggle's ACK
    assert pulses[1]["start_ns"] >= rpts[1][0] + 3000.0
    assert pulses[3]["start_ns"] >= pulses[1]["ack_est"] + 3000.0
    assert end > pulses[3]["end_est"]
    # widths in ns follow each range's LSB, plus the offset
    assert pulses[1]["width_ns"] == pytest.approx(362.0)


def test_schedule_refuses_after_ack_in_a_range_not_asked():
    with pytest.raises(gd.BenchError):
        burst.schedule([case("fine", 64.0), case("coarse", 40.5, 0, "after_ack")], LSB, 3000.0, 3230.0)


def test_rtl_settle_hold_from_localparams(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "benches" / "lib").mkdir(parents=True)
    (tmp_path / "rtl" / "guetra_capture.sv").write_text(
        "module guetra_capture #(parameter int CLK_PERIOD_NS = 10) ();\n"
        "localparam int BIAS_SETTLE_NS = 2000;\n"
        "localparam int SETTLE_HOLD_CYCLES = (3 * BIAS_SETTLE_NS + 2 * CLK_PERIOD_NS - 1) / (2 * CLK_PERIOD_NS);\n"
        "localparam int SW = $clog2(SETTLE_HOLD_CYCLES + 1);\n")
    top = tmp_path / "benches" / "lib" / "capture_cosim_top.sv"
    monkeypatch.setattr(gd, "ROOT", str(tmp_path))
    # the bench clock sets the cycle count; the hold in ns stays 1.5 x 2 us
    top.write_text("localparam int CLK_PERIOD_NS = 10;  // 100 MHz\n")
    params = burst.rtl_params()
    assert params["SETTLE_HOLD_CYCLES"] == 300
    assert "SW" not in params
    assert burst.hold_ns(params) == pytest.approx(3000.0)
    top.write_text("localparam int CLK_PERIOD_NS = 40;\n")
    params = burst.rtl_params()
    assert params["SETTLE_HOLD_CYCLES"] == 75
    assert burst.hold_ns(params) == pytest.approx(3000.0)
    with pytest.raises(gd.BenchError):
        burst.hold_ns({"CLK_PERIOD_NS": 10})
    # a wrapper that names no clock period, or no wrapper at all, must fail
    top.write_text("// no clock here\n")
    with pytest.raises(gd.BenchError):
        burst.rtl_params()
    top.unlink()
    with pytest.raises(gd.BenchError):
        burst.rtl_params()


def test_project_burst_cases_schedule():
    cases = gm.read_burst_cases(os.path.join(os.path.dirname(__file__), "cases", "burst.txt"))
    seqs = gm.burst_sequences(cases)
    assert len(seqs) >= 2
    pulses = []
    for _, sc in seqs:
        p, _, end = burst.schedule(sc, LSB, 3000.0, 3230.0)
        assert len(p) == len(sc)
        # each sequence, from its own reset, ends within 8 us: the burst's critical path in CI
        assert end < 8000.0
        pulses += p
    assert len(pulses) == len(cases)
    assert any(p["width_lsb"] > 128 for p in pulses)
    # every case kept: stage 1's zero and the sweep around it, over range, the toggle and after_ack,
    # a coarse conversion after the settle hold of the RANGE change
    assert {(c["range"], c["lsb"], c["offset_ns"], c["tag"]) for c in cases} >= {
        ("fine", 64.0, 0.0, ""), ("fine", 64.0, -0.3, ""), ("fine", 64.0, 0.3, ""), ("fine", 200.0, 0.0, ""),
        ("fine", 40.5, 0.0, "toggle"), ("coarse", 20.5, 0.0, "after_ack"), ("coarse", 37.3, 0.0, ""),
        ("coarse", 100.0, 0.0, "")}


def test_level_points_step_rather_than_ramp():
    # RANGE asked coarse at 3610 ns: low until then, high 0.1 ns later (no ramp from time 0)
    pts = gd.level_points([(0.0, False), (3610.0, True), (8000.0, False)])
    assert pts == [(0.0, False), (3610.0, False), (3610.1, True), (8000.0, True), (8000.1, False)]
    text = gd.pwl_values(pts, "1.8")
    assert text.startswith("0.0000n 0 3610.0000n 0 3610.1000n 1.8")
    # the level at 1805 ns (half way) is low: the old points made it a ramp that crossed VDD/2 there
    assert [hi for t, hi in pts if t <= 1805.0][-1] is False


def test_level_points_refuses_disorder_and_no_start():
    with pytest.raises(gd.BenchError):
        gd.level_points([(0.0, False), (500.0, True), (400.0, False)])
    with pytest.raises(gd.BenchError):
        gd.level_points([(100.0, True)])
    with pytest.raises(gd.BenchError):
        gd.level_points([])
