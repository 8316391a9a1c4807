"""Measurements on GUETRA's whole-converter runs.

Product code: it reads the waveforms that ngspice wrote (wrdata with one time column and vector
names), finds threshold crossings, decodes the codes that the capture logic presented at each VALID,
and fits the codes against the input widths with a best-fit gain and offset.  Pure Python, so a
bench needs nothing beyond the interpreter.  Every function raises MeasureError on input it cannot
read, rather than returning a zero or an empty answer.
"""

import math
import re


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


# ---------------------------------------------------------------- ngspice output

def printed_value(text, name):
    """The value printed once as `name = number`; missing, repeated or not a number is an error."""
    import re
    vals = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(vals) != 1:
        raise MeasureError(f"expected one printed {name}, found {len(vals)}")
    try:
        val = float(vals[0])
    except ValueError as exc:
        raise MeasureError(f"{name} = {vals[0]} is not a number") from exc
    if math.isnan(val) or math.isinf(val):
        raise MeasureError(f"{name} is {val}")
    return val


def ngspice_failed(text):
    """True when ngspice's output shows an error, a failed measure or an interrupted analysis."""
    import re
    return bool(re.search(r"simulation interrupted|^\s*error|fatal|failed!|timestep too small", text,
                          re.I | re.M))


def peak_rss_mb(text):
    """Peak resident memory in MB from /usr/bin/time -v's report; missing is an error."""
    import re
    m = re.findall(r"Maximum resident set size \(kbytes\):\s*(\d+)", text)
    if len(m) != 1:
        raise MeasureError(f"expected one peak memory line from /usr/bin/time -v, found {len(m)}")
    return int(m[0]) / 1024.0


# ---------------------------------------------------------------- the converter's own LSB

def lsb_from_stage_lines(s64, dd64, s1, dd1):
    """The LSB from stage 1's line (64 units) and stage 7's line (1 unit), each timed from s to dd in
    one conversion: (t64 - t1) / 63, free of the overhead the two lines share."""
    for name, a, b in (("stage 1", s64, dd64), ("stage 7", s1, dd1)):
        if not (b > a >= 0):
            raise MeasureError(f"{name}'s line: dd at {b:g} s does not follow s at {a:g} s")
    return lsb_from_lines(dd64 - s64, 64, dd1 - s1, 1)



def stage_weight(din_rise, din_fall, a_rise, b_rise):
    """A stage's weight as its residue generator takes it, from one conversion: the din width at
    which its a and b events would come together, W = (b - din rise) - (a - din fall): b is din's
    rise through the line (dd) and the b latch, a is din's fall through the a path's copy of the
    line's driver and load (as the dead_zone bench defines it on the weight-8 stage)."""
    if not (din_fall > din_rise >= 0):
        raise MeasureError(f"din falls at {din_fall:g} s, not after its rise at {din_rise:g} s")
    if not b_rise > din_rise:
        raise MeasureError(f"b at {b_rise:g} s does not follow din's rise at {din_rise:g} s")
    if not a_rise > din_fall:
        raise MeasureError(f"a at {a_rise:g} s does not follow din's fall at {din_fall:g} s")
    return (b_rise - din_rise) - (a_rise - din_fall)


def stage_weight_errors(edges, lsb, weights):
    """Each stage's weight error against its binary weight in the given LSB (seconds).

    edges: {stage: (din_rise, din_fall, a_rise, b_rise)}; weights: {stage: units}.  Returns a list of
    (stage, units, weight_s, err_s, err_lsb) in the order of weights, and the stage with the largest
    magnitude of err_lsb (the first of equal ones).  A stage without its four edges is an error."""
    if not lsb > 0:
        raise MeasureError(f"LSB {lsb!r} is not a positive time")
    if not weights:
        raise MeasureError("no stage to weigh")
    rows = []
    for stage, units in weights.items():
        if stage not in edges or len(edges[stage]) != 4:
            raise MeasureError(f"stage {stage}: its din rise and fall, a and b edges are not all there")
        w = stage_weight(*edges[stage])
        rows.append((stage, units, w, w - units * lsb, (w - units * lsb) / lsb))
    worst = max(rows, key=lambda r: abs(r[4]))
    return rows, worst[0]


# ---------------------------------------------------------------- codes at the core's pins

def codes_at_done(wave, vdd, bits=("B6", "B5", "B4", "B3", "B2", "B1", "B0"), flag="OVR",
                  done="DONE", clr="CLR", settle=0.3e-9):
    """Each conversion that DONE announces: a list of (time of DONE rising, code, OVR).

    The bits are read settle seconds after DONE rises and again just before CLR next rises (or at
    the record's end); they must agree, as DONE is bundled with them and they hold until clear."""
    t = wave[_time_name(wave)]
    for n in (done, clr):
        if n not in wave:
            raise MeasureError(f"no column {n} in the waveform")
    clr_rises = crossings(t, wave[clr], vdd / 2, rising=True)
    out = []
    for td in crossings(t, wave[done], vdd / 2, rising=True):
        later = [c for c in clr_rises if c > td]
        hold_end = (later[0] - 0.2e-9) if later else t[-1]
        first = min(td + settle, t[-1])
        if hold_end < first:
            raise MeasureError(f"CLR rose {hold_end - td:g} s after DONE, before the bits could be read")
        code = decode_word(wave, list(bits), first, vdd)
        ovr = decode_word(wave, [flag], first, vdd)
        if (code, ovr) != (decode_word(wave, list(bits), hold_end, vdd), decode_word(wave, [flag], hold_end, vdd)):
            raise MeasureError(f"the bits changed between DONE at {td:g} s and the clear")
        out.append((td, code, ovr))
    return out


def one_conversion(wave, vdd, tin="TIN"):
    """(code, ovr, t_done - t_tin_fall) of a record holding one TIN pulse and one DONE."""
    r = read_conversion(wave, vdd, tin)
    if r["late"]:
        raise MeasureError(f"the bits were not settled when DONE rose: {r['late']}")
    return r["code"], r["ovr"], r["t_done"]


def read_conversion(wave, vdd, tin="TIN", settle=0.3e-9):
    """A record holding one TIN pulse and one DONE, read leniently: a dict with t_done (DONE rising
    minus TIN falling), code and ovr as held just before the record ends or CLR rises again, and late:
    why the bits were not what they settle to settle seconds after DONE rose (empty when they were).
    No TIN fall, no DONE or more than one of either, or bits garbled where they settle, is an error."""
    t = wave[_time_name(wave)]
    for n in (tin, "DONE", "CLR"):
        if n not in wave:
            raise MeasureError(f"no column {n} in the waveform")
    falls = crossings(t, wave[tin], vdd / 2, rising=False)
    dones = crossings(t, wave["DONE"], vdd / 2, rising=True)
    if len(falls) != 1 or len(dones) != 1:
        raise MeasureError(f"{len(falls)} TIN falls and {len(dones)} DONE rises, one each expected")
    td = dones[0]
    later = [c for c in crossings(t, wave["CLR"], vdd / 2, rising=True) if c > td]
    hold_end = (later[0] - 0.2e-9) if later else t[-1]
    if hold_end < td + settle:
        raise MeasureError("CLR rose before the bits could be read")
    bits = ["B6", "B5", "B4", "B3", "B2", "B1", "B0"]
    code = decode_word(wave, bits, hold_end, vdd)
    ovr = decode_word(wave, ["OVR"], hold_end, vdd)
    try:
        early = (decode_word(wave, bits, td + settle, vdd), decode_word(wave, ["OVR"], td + settle, vdd))
        late = "" if early == (code, ovr) else f"read {early[0]} ovr {early[1]} at DONE, {code} ovr {ovr} later"
    except MeasureError as exc:
        late = f"at DONE: {exc}"
    return {"t_done": td - falls[0], "code": code, "ovr": ovr, "late": late}


def completion_failures(t_done_s, code, ovr, min_code=125):
    """Why a completion run fails, as a list of reasons (empty when it passes): DONE before TIN fell,
    OVR set, or a code under min_code."""
    out = []
    if t_done_s <= 0:
        out.append(f"DONE came {-t_done_s * 1e9:.3f} ns before TIN fell")
    if ovr:
        out.append("OVR is set")
    if code < min_code:
        out.append(f"code {code} is under {min_code}")
    return out


def fit_gain_failure(gain, tolerance=0.02):
    """Why a best-fit gain fails (a string), or None within tolerance of 1."""
    if math.isnan(gain) or abs(gain - 1.0) > tolerance:
        return f"fit gain {gain:.4f} is not within {tolerance:.0%} of 1: the widths were not in the converter's LSB"
    return None


def power_split(total_uw, parts_uw, tolerance=0.02):
    """The parts' sum and whether it meets the total within tolerance; a missing or negative part or
    a total that is not positive is an error."""
    if not parts_uw:
        raise MeasureError("no parts in the power split")
    if not total_uw > 0:
        raise MeasureError(f"total power {total_uw} uW is not positive")
    for k, v in parts_uw.items():
        if v is None or math.isnan(v) or v < 0:
            raise MeasureError(f"part {k} reads {v} uW")
    s = sum(parts_uw.values())
    return s, abs(s - total_uw) <= tolerance * total_uw


def stages_run_failures(wave, vdd, starts_s, period_s, stages):
    """Why a run did not start every stage and grant it an event in every conversion: one string a
    miss.  stages: (label, s node, e node, z node) for each stage; each conversion is the window from
    its start to the start plus period_s.  A stage passes a conversion when its s and its e each rise
    once inside the window and its z does not rise.  A node missing from the wave, no conversion, or
    a window that leaves the record is an error."""
    if not starts_s or not stages or not period_s > 0:
        raise MeasureError("stages_run_failures needs conversions, stages and a positive period")
    t = wave.get("time")
    if not t:
        raise MeasureError("the wave has no time")
    out = []
    for label, *nodes in stages:
        rises = []
        for node in nodes:
            if node not in wave:
                raise MeasureError(f"{node} is not in the wave")
            rises.append(crossings(t, wave[node], vdd / 2))
        s_r, e_r, z_r = rises
        for j, t0 in enumerate(starts_s):
            t1 = t0 + period_s
            if t0 < t[0] or t1 > t[-1]:
                raise MeasureError(f"conversion {j} ({t0:g} to {t1:g} s) is outside the record")
            n_s, n_e, n_z = (sum(t0 <= x < t1 for x in r) for r in (s_r, e_r, z_r))
            if n_z:
                out.append(f"conversion {j}: stage {label} granted a zero")
            if n_s != 1:
                out.append(f"conversion {j}: stage {label} started {n_s} times")
            if n_e != 1:
                out.append(f"conversion {j}: stage {label} granted {n_e} events")
    return out


# ---------------------------------------------------------------- the conversion's timing (ideal)

def conversion_end_lsb(width_lsb, weights=(64, 32, 16, 8, 4, 2, 1)):
    """When an ideal converter ends, in LSB after TIN rises: each stage starts at the first of its
    input's end and its line's end, and the last started stage ends at the second.  A bench uses it
    to place an edge just after a conversion; it leaves out the stages' own delays."""
    if width_lsb < 0 or math.isnan(width_lsb):
        raise MeasureError(f"width {width_lsb} LSB is not a pulse width")
    start, resid = 0.0, width_lsb
    for w in weights:
        a, b = start + resid, start + w
        if resid == w or w == weights[-1]:
            return max(a, b)
        start, resid = min(a, b), abs(resid - w)
    return start


# ---------------------------------------------------------------- cases files

def case_lines(path):
    """(line number, fields) of each line of a cases file that is not blank or a comment."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise MeasureError(f"cannot read cases file {path}: {exc}") from exc
    for k, ln in enumerate(text.splitlines(), 1):
        fields = ln.split("#", 1)[0].split()
        if fields:
            yield k, fields


def read_widths(path, lo=0.0, hi=130.0):
    """Widths in LSB, one a line; each must lie in (lo, hi]; none at all is an error."""
    vals = []
    for k, fields in case_lines(path):
        try:
            w = float(fields[0])
        except ValueError as exc:
            raise MeasureError(f"{path}:{k}: not a width: {fields[0]}") from exc
        if len(fields) != 1 or not (lo < w <= hi):
            raise MeasureError(f"{path}:{k}: expected one width in ({lo}, {hi}] LSB")
        vals.append(w)
    if not vals:
        raise MeasureError(f"{path} holds no widths")
    return vals


BURST_TAGS = ("", "toggle", "after_ack")


def read_burst_cases(path):
    """Burst pulses, one a line: `RANGE WIDTH_LSB [OFFSET_NS [TAG]]`: RANGE fine or coarse, the width in
    LSB of that range at the corner plus OFFSET_NS; TAG `toggle` (RANGE is asked to change inside this
    conversion) or `after_ack` (this pulse comes 20 ns after the previous one's ACK).  A line
    `sequence NAME` starts an independent sequence (its own reset, its own ngspice process); the
    pulses before any such line form the sequence `main`.  `sequence NAME after PREV` says that NAME
    needs no reset of its own: it may follow PREV's last pulse in PREV's record (burst_sequences).
    Each case carries its sequence's name (seq) and that PREV (after, or "")."""
    cases, seq, names, after = [], "main", [], ""
    for k, f in case_lines(path):
        if f[0] == "sequence":
            ok = len(f) == 2 or (len(f) == 4 and f[2] == "after" and f[3] in names)
            if not ok or not re.fullmatch(r"[a-z0-9_]+", f[1]) or f[1] in names:
                raise MeasureError(f"{path}:{k}: expected `sequence NAME [after PREV]` (a new lower-case "
                                   "name, PREV a sequence before it)")
            seq = f[1]
            after = f[3] if len(f) == 4 else ""
            names.append(seq)
            continue
        if f[0] not in ("fine", "coarse") or not 2 <= len(f) <= 4:
            raise MeasureError(f"{path}:{k}: expected `fine|coarse WIDTH_LSB [OFFSET_NS [TAG]]`")
        try:
            width, offset = float(f[1]), float(f[2]) if len(f) > 2 else 0.0
        except ValueError as exc:
            raise MeasureError(f"{path}:{k}: not a number in {' '.join(f)}") from exc
        tag = f[3] if len(f) > 3 else ""
        if tag not in BURST_TAGS or width <= 0:
            raise MeasureError(f"{path}:{k}: a positive width and a tag among {BURST_TAGS[1:]} expected")
        if tag == "after_ack" and (not cases or cases[-1]["seq"] != seq):
            raise MeasureError(f"{path}:{k}: the first pulse of a sequence can't follow an ACK")
        cases.append({"range": f[0], "lsb": width, "offset_ns": offset, "tag": tag, "seq": seq,
                      "after": after})
    if not cases:
        raise MeasureError(f"{path} holds no pulses")
    for name in names:
        if not any(c["seq"] == name for c in cases):
            raise MeasureError(f"{path}: sequence {name} holds no pulses")
    return cases


def burst_sequences(cases, processes=None):
    """[(name, cases)] in the order the sequences first appear.  With fewer processes than sequences,
    a sequence marked `after PREV` is merged behind PREV (one reset serves both, and one process
    setup and one reset hold are saved; the merged record runs one after the other anyway); the
    merged sequence is named PREV+NAME.  With enough processes each keeps its own record, so that
    the longest record, not their sum, sets the wall time."""
    out, after = {}, {}
    for c in cases:
        out.setdefault(c["seq"], []).append(c)
        after[c["seq"]] = c.get("after", "")
    if processes is None or processes >= len(out):
        return list(out.items())
    merged = {}
    into = {}
    for name, seq in out.items():
        host = into.get(after[name]) if after[name] else None
        if host is None:
            merged[name] = list(seq)
            into[name] = name
        else:
            merged[host] += seq
            into[name] = host
    return [("+".join(n for n in out if into[n] == host), seq) for host, seq in merged.items()]


# ---------------------------------------------------------------- the burst's judgement

NOMINAL_LSB_NS = {"fine": 1.0, "coarse": 4.0}


def captures_at_done(caps, done_rises_ns, latency_ns):
    """Each capture (time of VALID rising, code, flag) moved to the time of the DONE rising edge that
    made it: the last DONE rise at or before VALID, which must lie within latency_ns of it (the
    synchroniser's clocks).  A VALID with no such DONE is a MeasureError.  With the bench clock slower
    than the product's, VALID can come after the next pulse has started (an after_ack pulse starts 20 ns
    after ACK), so a burst judges each capture by its DONE, not its VALID."""
    dones = sorted(done_rises_ns)
    out = []
    for t, code, flag in caps:
        before = [d for d in dones if d <= t]
        if not before or t - before[-1] > latency_ns:
            raise MeasureError(f"VALID at {t:.1f} ns has no DONE rising within {latency_ns:.0f} ns before it")
        out.append((before[-1], code, flag))
    return out


def judge_burst(pulses, caps, timeouts, lag_ns=50.0, monotonic=True):
    """Failures and the largest code error of a burst.

    pulses: dicts with range, start_ns, width_ns, width_lsb (in the corner's measured LSB), tag and,
    for the RANGE the conversion runs in, conv_range.  caps: (time_ns, code, ovr) of each VALID.
    A capture belongs to the last pulse that started lag_ns before it (VALID comes that long after
    DONE at most, and no conversion ends sooner).
    A pulse must give exactly one capture before the next pulse starts (an `after_ack` pulse may
    give none: the settle hold may ignore it); over range (above 128 LSB) it must read 127 with OVR,
    in range (under 126 LSB) without OVR.  An `after_ack` pulse that is captured must read within
    1 LSB of its ideal code at the measured LSB.  Codes of one range must not go down as widths go
    up (monotonic=False leaves that to the caller, who judges several sequences together).
    code_error is the largest distance from floor(width / nominal LSB), clipped to 127.
    Returns (failures, worst, codes, notes)."""
    failures, worst, got, notes = 0, 0.0, [], []
    for k, p in enumerate(pulses):
        end = pulses[k + 1]["start_ns"] + lag_ns if k + 1 < len(pulses) else float("inf")
        mine = [c for c in caps if p["start_ns"] + lag_ns < c[0] <= end]
        label = f"pulse {k} ({p['range']} {p['width_ns']:.3f} ns, {p['width_lsb']:.2f} LSB{' ' + p['tag'] if p['tag'] else ''})"
        if p["tag"] == "after_ack" and not mine:
            got.append(None)
            notes.append(f"{label}: ignored (allowed)")
            continue
        if len(mine) != 1:
            failures += 1
            notes.append(f"failure: {label}: {len(mine)} captures")
            got.append(None)
            continue
        _, code, ovr = mine[0]
        got.append(code)
        rng = p.get("conv_range", p["range"])
        ideal = ideal_code(p["width_ns"] / NOMINAL_LSB_NS[rng])
        worst = max(worst, abs(code - ideal))
        if p["width_lsb"] > 128.0 and (code != 127 or ovr != 1):
            failures += 1
            notes.append(f"failure: {label} is over range, read {code} ovr {ovr}")
        if p["width_lsb"] < 126.0 and ovr == 1:
            failures += 1
            notes.append(f"failure: {label} is in range, flagged OVR")
        if p["tag"] == "after_ack" and abs(code - ideal_code(p["width_lsb"])) > 1:
            failures += 1
            notes.append(f"failure: {label} read {code} with VALID, a wrong code")
    if timeouts:
        failures += len(timeouts)
        notes.append(f"failure: {len(timeouts)} watchdog time-outs")
    mono = monotonic_failures(pulses, got) if monotonic else []
    return failures + len(mono), worst, got, notes + mono


def monotonic_failures(pulses, got):
    """One note a pair of pulses of one range whose codes go down as the widths go up (codes None are
    left out); the burst's sequences are judged one by one, then all together with this."""
    notes = []
    for rng in NOMINAL_LSB_NS:
        pts = sorted((p["width_ns"], c) for p, c in zip(pulses, got)
                     if p.get("conv_range", p["range"]) == rng and c is not None)
        for (w1, c1), (w2, c2) in zip(pts, pts[1:]):
            if w2 > w1 and c2 < c1:
                notes.append(f"failure: {rng}: {w1:.3f} ns reads {c1} but {w2:.3f} ns reads {c2}")
    return notes


# ---------------------------------------------------------------- carry sweeps (make carries)

def sweep_widths(spec):
    """Widths in LSB from `FROM:TO:STEP` (both ends kept, rounded to 1e-6) or `W1,W2,...`; at least
    two widths, all positive, none twice."""
    try:
        if ":" in spec:
            lo, hi, step = (float(x) for x in spec.split(":"))
            if not (step > 0 and hi > lo):
                raise MeasureError(f"sweep {spec}: expected FROM < TO and STEP > 0")
            n = int(round((hi - lo) / step))
            if abs(lo + n * step - hi) > 1e-6 * max(1.0, abs(hi)):
                raise MeasureError(f"sweep {spec}: TO is not FROM plus a whole number of steps")
            vals = [round(lo + k * step, 6) for k in range(n + 1)]
        else:
            vals = [float(x) for x in spec.split(",")]
    except ValueError as exc:
        raise MeasureError(f"sweep {spec}: not numbers") from exc
    if len(vals) < 2 or any(v <= 0 for v in vals) or len(set(vals)) != len(vals):
        raise MeasureError(f"sweep {spec}: at least two distinct positive widths expected")
    return vals


def code_widths(widths, codes):
    """Code widths in LSB from a sweep: each transition between two neighbouring widths (sorted) whose
    codes differ is placed at their midpoint; a code whose lower and upper transitions both lie in the
    sweep gets their distance as its width, and a code skipped between two neighbours (a jump by more
    than 1) gets width 0.  Returns (widths {code: lsb}, transitions [(from, to, at_lsb)], notes), the
    notes naming each missing code and each place where the code goes down as the width goes up.
    The resolution is the sweep's step."""
    if len(widths) != len(codes) or len(widths) < 2:
        raise MeasureError(f"{len(widths)} widths against {len(codes)} codes; two or more of each expected")
    pts = sorted(zip(widths, codes))
    trans, notes, lower, out = [], [], {}, {}
    for (w1, c1), (w2, c2) in zip(pts, pts[1:]):
        if c1 == c2:
            continue
        at = (w1 + w2) / 2
        trans.append((c1, c2, at))
        if c2 < c1:
            notes.append(f"failure: {w1:.3f} LSB reads {c1} but {w2:.3f} LSB reads {c2}")
            continue
        if c1 in lower:
            out[c1] = round(at - lower[c1], 6)   # rounded: equal widths tie, whatever the float sums
        for missing in range(c1 + 1, c2):
            out[missing] = 0.0
            notes.append(f"failure: code {missing} is missing between {w1:.3f} and {w2:.3f} LSB")
        lower[c2] = at
    return out, trans, notes


def widest_narrowest(widths_by_code):
    """((code, lsb) of the widest, (code, lsb) of the narrowest) of the codes that have a width; the
    lower code on a tie.  None for both when no code lies wholly inside the sweep."""
    if not widths_by_code:
        return None, None
    items = sorted(widths_by_code.items())
    wide = max(items, key=lambda kv: (kv[1], -kv[0]))
    narrow = min(items, key=lambda kv: (kv[1], kv[0]))
    return wide, narrow


def ovr_failures(widths, codes, ovrs, low=127.5, high=128.5):
    """Notes for OVR set at `low` LSB or under, or missing (or with a code other than 127) from `high`
    LSB up; between the two the threshold's place is not judged (its dead zone and the weights' error)."""
    notes = []
    for w, c, o in sorted(zip(widths, codes, ovrs)):
        if w <= low and o:
            notes.append(f"failure: {w:.3f} LSB is in range, flagged OVR")
        if w >= high and (not o or c != 127):
            notes.append(f"failure: {w:.3f} LSB is over range, read {c} ovr {o}")
    return notes
