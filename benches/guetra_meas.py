"""Measurements on GUETRA's whole-converter runs.

Product code: it reads the waveforms that ngspice wrote (wrdata with one time column and vector
names), finds threshold crossings, decodes the codes that the capture logic presented at each VALID,
and fits the codes against the input widths with a best-fit gain and offset.  Pure Python, so a
bench needs nothing beyond the interpreter.  Every function raises MeasureError on input it cannot
read, rather than returning a zero or an empty answer.
"""

import math


class MeasureError(Exception):
    """A measurement that cannot be made: missing, garbled or inconsistent input."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name -> list of floats; the first column is the time.  A missing file,
    a missing header, a short or non-numeric row, or time going backwards is an error."""
    try:
        with open(path) as fh:
            lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    except OSError as exc:
        raise MeasureError(f"cannot read waveform file {path}: {exc}") from exc
    if len(lines) < 3:
        raise MeasureError(f"waveform file {path} has {len(lines)} lines, no data")
    names = lines[0].split()
    if not names or any(_is_number(n) for n in names):
        raise MeasureError(f"waveform file {path} has no header of vector names")
    cols = {n: [] for n in names}
    if len(cols) != len(names):
        raise MeasureError(f"waveform file {path} repeats a vector name")
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{k}: {len(parts)} fields where {len(names)} were expected")
        try:
            vals = [float(p) for p in parts]
        except ValueError as exc:
            raise MeasureError(f"{path}:{k}: not a number: {ln[:60]}") from exc
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise MeasureError(f"{path}:{k}: nan or inf in the data")
        for n, v in zip(names, vals):
            cols[n].append(v)
    t = cols[names[0]]
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError(f"waveform file {path}: time goes backwards")
    return cols


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upwards (rising=True) or downwards, linearly interpolated."""
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("crossings needs two equal series of at least two points")
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        hit = (a < level <= b) if rising else (a > level >= b)
        if hit:
            frac = (level - a) / (b - a)
            out.append(t[i - 1] + frac * (t[i] - t[i - 1]))
    return out


def value_at(t, v, when):
    """v at time when, linearly interpolated; outside the record is an error."""
    if not t or when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} is outside the record")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    frac = (when - t[lo]) / (t[hi] - t[lo])
    return v[lo] + frac * (v[hi] - v[lo])


def logic_level(volts, vdd, name="signal"):
    """0 or 1 for a settled logic voltage; a level between 20% and 80% of vdd is garbled."""
    if volts <= 0.2 * vdd:
        return 0
    if volts >= 0.8 * vdd:
        return 1
    raise MeasureError(f"{name} at {volts:.3f} V is neither 0 nor 1 (vdd {vdd} V)")


def decode_word(wave, names, when, vdd):
    """The unsigned integer that the named bit columns (MSB first) hold at time when."""
    code = 0
    for n in names:
        if n not in wave:
            raise MeasureError(f"no column {n} in the waveform")
        code = 2 * code + logic_level(value_at(wave[_time_name(wave)], wave[n], when), vdd, n)
    return code


def _time_name(wave):
    return next(iter(wave))


def captures(wave, vdd, valid="valid", bits=None, flag=None, settle=1e-9):
    """Every capture that VALID announces: a list of (time of VALID rising, code, flag).

    The code is read from the bit columns (MSB first) settle seconds after VALID rises, when the
    capture logic holds it stable.  flag, if named, is read at the same time (for OVR)."""
    bits = bits or [f"code{k}" for k in range(6, -1, -1)]
    if valid not in wave:
        raise MeasureError(f"no column {valid} in the waveform")
    t = wave[_time_name(wave)]
    out = []
    for tv in crossings(t, wave[valid], vdd / 2, rising=True):
        when = min(tv + settle, t[-1])
        code = decode_word(wave, bits, when, vdd)
        fl = decode_word(wave, [flag], when, vdd) if flag else None
        out.append((tv, code, fl))
    return out


def best_fit(widths, codes):
    """Least-squares line code = gain * width + offset; returns (gain, offset, worst |residual|).

    widths in LSB, codes as integers.  Needs at least three points with two distinct widths."""
    if len(widths) != len(codes):
        raise MeasureError(f"{len(widths)} widths against {len(codes)} codes")
    if len(widths) < 3:
        raise MeasureError("a best fit needs at least three points")
    n = len(widths)
    mx = sum(widths) / n
    my = sum(codes) / n
    sxx = sum((x - mx) ** 2 for x in widths)
    if sxx <= 0:
        raise MeasureError("a best fit needs two distinct widths")
    gain = sum((x - mx) * (y - my) for x, y in zip(widths, codes)) / sxx
    offset = my - gain * mx
    worst = max(abs(y - (gain * x + offset)) for x, y in zip(widths, codes))
    return gain, offset, worst


def ideal_code(width_lsb):
    """The code an ideal converter gives: floor of the width in LSB, 0 to 127."""
    if width_lsb < 0 or math.isnan(width_lsb):
        raise MeasureError(f"width {width_lsb} LSB is not a pulse width")
    return min(127, int(math.floor(width_lsb)))


def lsb_from_lines(delay_long, units_long, delay_short, units_short):
    """The unit delay from two lines sharing one bias: the slope, free of their fixed overhead."""
    if units_long <= units_short:
        raise MeasureError("the long line must have more units than the short one")
    if not (delay_long > delay_short > 0):
        raise MeasureError(f"line delays {delay_long:g} and {delay_short:g} are not ordered and positive")
    return (delay_long - delay_short) / (units_long - units_short)
