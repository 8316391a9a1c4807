"""Short tests of the measurement code in benches/guetra_meas.py: known answers, both orders where a
worst is picked, and missing or garbled input that must fail."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import guetra_meas as gm  # noqa: E402

VDD = 1.8


def ramp_wave(tmp_path, rows, header="time valid"):
    p = tmp_path / "w.txt"
    p.write_text(header + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in r) for r in rows) + "\n")
    return p


def test_crossings_rising_and_falling_are_not_swapped():
    t = [0, 1, 2, 3, 4]
    v = [0, 1.8, 1.8, 0, 0]
    assert gm.crossings(t, v, 0.9, rising=True) == [pytest.approx(0.5)]
    assert gm.crossings(t, v, 0.9, rising=False) == [pytest.approx(2.5)]


def test_value_at_interpolates_and_refuses_outside():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 2.0, 4.0]
    assert gm.value_at(t, v, 1.5) == pytest.approx(3.0)
    with pytest.raises(gm.MeasureError):
        gm.value_at(t, v, 2.5)


def test_logic_level_refuses_a_mid_level():
    assert gm.logic_level(0.1, VDD) == 0
    assert gm.logic_level(1.7, VDD) == 1
    with pytest.raises(gm.MeasureError):
        gm.logic_level(0.9, VDD)


def _capture_rows(code, t_valid=10e-9):
    """A record in which VALID rises at t_valid and the bits hold code (MSB first) throughout."""
    bits = [(code >> k) & 1 for k in range(6, -1, -1)]
    rows = []
    for t in [0, t_valid - 0.1e-9, t_valid + 0.1e-9, 30e-9]:
        valid = VDD if t > t_valid else 0.0
        rows.append([t, valid] + [VDD * b for b in bits])
    return rows


def test_captures_reads_a_known_code_msb_first(tmp_path):
    header = "time valid " + " ".join(f"code{k}" for k in range(6, -1, -1))
    # 100 = 1100100; read LSB first it would be 19, so a swapped bit order fails here.
    wave = gm.read_wrdata(ramp_wave(tmp_path, _capture_rows(100), header))
    caps = gm.captures(wave, VDD)
    assert [c[1] for c in caps] == [100]
    assert caps[0][0] == pytest.approx(10e-9)


def test_captures_with_a_garbled_bit_fails(tmp_path):
    header = "time valid " + " ".join(f"code{k}" for k in range(6, -1, -1))
    rows = _capture_rows(100)
    for r in rows:
        r[3] = 0.9  # code5 stuck half way
    wave = gm.read_wrdata(ramp_wave(tmp_path, rows, header))
    with pytest.raises(gm.MeasureError):
        gm.captures(wave, VDD)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(gm.MeasureError):
        gm.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_garbled_rows_fail(tmp_path):
    p = tmp_path / "g.txt"
    p.write_text("time valid\n0 0\n1e-9 x\n2e-9 1.8\n")
    with pytest.raises(gm.MeasureError):
        gm.read_wrdata(p)
    p.write_text("time valid\n0 0\n1e-9\n2e-9 1.8\n")
    with pytest.raises(gm.MeasureError):
        gm.read_wrdata(p)
    p.write_text("0 0\n1e-9 0\n2e-9 1.8\n")
    with pytest.raises(gm.MeasureError):
        gm.read_wrdata(p)


def test_best_fit_known_line_and_worst_residual_in_both_orders():
    widths = [2.5, 20.5, 50.5, 100.5]
    codes = [2, 20, 50, 100]
    gain, offset, worst = gm.best_fit(widths, codes)
    assert gain == pytest.approx(1.0)
    assert offset == pytest.approx(-0.5)
    assert worst == pytest.approx(0.0, abs=1e-12)
    # One code off by 3: the worst residual sees it wherever it stands.
    bad = [2, 23, 50, 100]
    _, _, w1 = gm.best_fit(widths, bad)
    _, _, w2 = gm.best_fit(list(reversed(widths)), list(reversed(bad)))
    assert w1 == pytest.approx(w2)
    assert w1 > 1.5


def test_best_fit_removes_a_gain_of_two_but_not_a_bend():
    widths = [2.0, 10.0, 40.0, 90.0]
    _, _, worst = gm.best_fit(widths, [2 * w for w in widths])
    assert worst == pytest.approx(0.0, abs=1e-9)
    gain, _, _ = gm.best_fit(widths, [2 * w for w in widths])
    assert gain == pytest.approx(2.0)
    _, _, worst = gm.best_fit(widths, [w * w / 10 for w in widths])
    assert worst > 5


def test_best_fit_refuses_too_little():
    with pytest.raises(gm.MeasureError):
        gm.best_fit([1, 2], [1, 2])
    with pytest.raises(gm.MeasureError):
        gm.best_fit([3, 3, 3], [1, 2, 3])
    with pytest.raises(gm.MeasureError):
        gm.best_fit([1, 2, 3], [1, 2])


def test_ideal_code_floors_and_clips():
    assert gm.ideal_code(63.75) == 63
    assert gm.ideal_code(64.0) == 64
    assert gm.ideal_code(200) == 127
    with pytest.raises(gm.MeasureError):
        gm.ideal_code(-1)


def test_lsb_from_lines_is_the_slope():
    # 64 units of 1.0 ns and 1 unit, each with 0.3 ns of fixed overhead: the LSB is 1.0, not 64.3/64.
    assert gm.lsb_from_lines(64.3e-9, 64, 1.3e-9, 1) == pytest.approx(1.0e-9)
    with pytest.raises(gm.MeasureError):
        gm.lsb_from_lines(1.3e-9, 64, 64.3e-9, 1)
    with pytest.raises(gm.MeasureError):
        gm.lsb_from_lines(64.3e-9, 1, 1.3e-9, 64)
