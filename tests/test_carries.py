"""Tests of the carry sweep's measures (benches/guetra_meas.py): the sweep's widths, each code's
width from the transitions found, the widest and narrowest code, and OVR's threshold."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import guetra_meas as gm  # noqa: E402


def test_sweep_widths_known_answers():
    assert gm.sweep_widths("63.0:65.0:0.2") == [63.0, 63.2, 63.4, 63.6, 63.8, 64.0, 64.2, 64.4, 64.6, 64.8, 65.0]
    assert len(gm.sweep_widths("62.0:66.0:0.2")) == 21
    assert gm.sweep_widths("127.5,128.5") == [127.5, 128.5]


def test_sweep_widths_refuses_garbled_sweeps():
    for bad in ("65:63:0.2", "63:65:0", "63:65:0.3", "63:65", "a,b", "64", "64,64", "-1,2", ""):
        with pytest.raises(gm.MeasureError):
            gm.sweep_widths(bad)


def test_code_widths_known_answer():
    # codes 62 up to 63.3, 63 up to 64.1, 64 up to 64.7, then 65: transitions midway between points
    widths = [63.0, 63.2, 63.4, 63.6, 63.8, 64.0, 64.2, 64.4, 64.6, 64.8, 65.0]
    codes = [62, 62, 63, 63, 63, 63, 64, 64, 64, 65, 65]
    cw, trans, notes = gm.code_widths(widths, codes)
    assert [(a, b) for a, b, _ in trans] == [(62, 63), (63, 64), (64, 65)]
    assert [round(t, 6) for _, _, t in trans] == [63.3, 64.1, 64.7]
    assert cw == pytest.approx({63: 0.8, 64: 0.6})
    assert notes == []
    # the same points in another order give the same answer
    assert gm.code_widths(widths[::-1], codes[::-1])[0] == pytest.approx(cw)


def test_code_widths_missing_code_and_a_code_going_down():
    widths = [63.0, 63.2, 63.4, 63.6, 63.8, 64.0, 64.2]
    codes = [62, 62, 62, 65, 65, 64, 64]
    cw, _, notes = gm.code_widths(widths, codes)
    assert cw[63] == 0.0 and cw[64] == 0.0
    assert sum("missing" in n for n in notes) == 2
    assert sum("reads 65 but" in n for n in notes) == 1


def test_code_widths_refuses_mismatched_input():
    with pytest.raises(gm.MeasureError):
        gm.code_widths([1.0, 2.0], [1])
    with pytest.raises(gm.MeasureError):
        gm.code_widths([1.0], [1])


def test_widest_narrowest_in_both_orders_and_empty():
    assert gm.widest_narrowest({63: 0.8, 64: 0.6}) == ((63, 0.8), (64, 0.6))
    assert gm.widest_narrowest({63: 0.6, 64: 0.8}) == ((64, 0.8), (63, 0.6))
    assert gm.widest_narrowest({63: 0.0, 64: 1.6, 65: 1.0}) == ((64, 1.6), (63, 0.0))
    assert gm.widest_narrowest({}) == (None, None)


def test_ovr_failures_each_side_of_the_threshold():
    ws = [126.5, 127.5, 127.9, 128.5, 129.0]
    assert gm.ovr_failures(ws, [126, 127, 127, 127, 127], [0, 0, 1, 1, 1]) == []
    notes = gm.ovr_failures(ws, [126, 127, 127, 127, 126], [0, 1, 0, 0, 1])
    assert len(notes) == 3
    assert any("127.500 LSB is in range" in n for n in notes)
    assert any("128.500 LSB is over range" in n for n in notes)
    assert any("129.000 LSB is over range, read 126" in n for n in notes)


def test_equal_code_widths_tie_to_the_lower_code():
    # 63.9 - 63.5 and 64.3 - 63.9 differ in the last float bits; both are 0.4 LSB
    cw, _, _ = gm.code_widths([63.4, 63.6, 63.8, 64.0, 64.2, 64.4], [62, 63, 63, 64, 64, 65])
    assert cw == {63: 0.4, 64: 0.4}
    assert gm.widest_narrowest(cw) == ((63, 0.4), (63, 0.4))
