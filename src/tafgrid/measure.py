"""Waveform and spectrum measures for the bench post scripts.

Input: files written by ngspice `wrdata` after `linearize`. Output: `name = number` lines.
Every failure raises MeasureError; no measure returns a default value.
"""
import math
import os
import re
import sys

import numpy as np

STEP_TOL = 1e-6        # relative spread of time steps allowed in tone()
PERIOD_TOL = 1e-6      # periods by which a window may miss a whole number
SNAP_TOL = 1e-3        # steps by which t0, t1 may miss a sample
MIN_SAMPLES_PER_PERIOD = 4

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
FLOAT = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_ASSIGN = re.compile(rf"^\s*({NAME})\s*=\s*(.*?)\s*$")
_FLOAT = re.compile(rf"^{FLOAT}$")
_NAME = re.compile(rf"^{NAME}$")


class MeasureError(ValueError):
    pass


def _floats(tokens):
    """The tokens as floats, or None if any token is not a float."""
    try:
        return [float(t) for t in tokens]
    except ValueError:
        return None


def _row(path, n, tokens, ncol, what=""):
    """Line n's tokens as ncol finite floats."""
    row = _floats(tokens)
    if row is None:
        raise MeasureError(f"{path}:{n}: line does not parse as floats")
    if len(row) != ncol:
        raise MeasureError(f"{path}:{n}: {len(row)} columns, expected {ncol}{what}")
    if not all(math.isfinite(x) for x in row):
        raise MeasureError(f"{path}:{n}: value not finite")
    return row


def read_wrdata(path, names):
    """{"time": array, name: array} from a `wrdata FILE v1 v2 ...` file of len(names) vectors."""
    names = list(names)
    if not names:
        raise MeasureError(f"{path}: no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"{path}: names {names} repeat or use the key 'time'")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file missing")
    ncol = 2 * len(names)
    lines = [(i + 1, l.split()) for i, l in enumerate(open(path).read().splitlines())]
    lines = [(n, t) for n, t in lines if t]
    if not lines:
        raise MeasureError(f"{path}: file empty")
    first_no, first = lines[0]
    if all(_floats([t]) is None for t in first):
        if len(first) != ncol:
            raise MeasureError(f"{path}:{first_no}: header has {len(first)} columns, expected {ncol}")
        for j, name in enumerate(names):
            if first[2 * j + 1].lower() != name.lower():
                raise MeasureError(f"{path}:{first_no}: column {2 * j + 2} is '{first[2 * j + 1]}', "
                                   f"expected '{name}'")
        lines = lines[1:]
    rows = [_row(path, n, tokens, ncol, f" for {names}") for n, tokens in lines]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)
    time = data[:, 0]
    for j in range(1, len(names)):
        bad = np.nonzero(data[:, 2 * j] != time)[0]
        if bad.size:
            raise MeasureError(f"{path}: x column {2 * j + 1} ({names[j]}) differs from column 1 "
                               f"at data row {bad[0] + 1}")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise MeasureError(f"{path}: time not strictly increasing at data row "
                           f"{np.nonzero(steps <= 0)[0][0] + 2}")
    out = {"time": time}
    for j, name in enumerate(names):
        out[name] = data[:, 2 * j + 1]
    return out


def _snap(time, dt, t, label):
    i = int(round((t - time[0]) / dt))
    if not 0 <= i < len(time) or abs(time[i] - t) > SNAP_TOL * dt:
        raise MeasureError(f"{label} = {t:.9g} s is not within {SNAP_TOL} step of a sample "
                           f"of the record [{time[0]:.9g}, {time[-1]:.9g}] s")
    return i


def tone(time, v, f, t0, t1):
    """Complex peak amplitude of the component at f over [t0, t1), by rfft.

    The phase is that of a cosine whose time origin is the window's first sample.
    f = 0 gives the mean.
    """
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or v.shape != time.shape:
        raise MeasureError(f"tone: time {time.shape} and wave {v.shape} are not one axis of equal length")
    if len(time) < 2:
        raise MeasureError(f"tone: {len(time)} samples, at least 2 needed")
    if not (math.isfinite(f) and f >= 0):
        raise MeasureError(f"tone: f = {f} Hz is not a finite frequency >= 0")
    steps = np.diff(time)
    dt = steps[0]
    if not dt > 0:
        raise MeasureError(f"tone: first time step {dt} s is not positive")
    spread = np.abs(steps - dt) / dt
    if np.any(spread > STEP_TOL):
        j = int(np.argmax(spread > STEP_TOL))
        raise MeasureError(f"tone: step {j + 1} is {steps[j]:.9g} s, first step {dt:.9g} s: "
                           f"not uniform within {STEP_TOL} (linearize missing?)")
    i0 = _snap(time, dt, t0, "t0")
    i1 = _snap(time, dt, t1, "t1")
    n = i1 - i0
    if n <= 0:
        raise MeasureError(f"tone: window [{t0:.9g}, {t1:.9g}) s holds no sample")
    w = v[i0:i1]
    if not np.all(np.isfinite(w)):
        raise MeasureError(f"tone: wave not finite in window [{t0:.9g}, {t1:.9g}) s")
    if f == 0:
        return complex(np.mean(w))
    # 1e-9: f exactly at a quarter of the sample rate can round to just below it
    if f * dt * MIN_SAMPLES_PER_PERIOD >= 1.0 - 1e-9:
        raise MeasureError(f"tone: f = {f:.9g} Hz has {1 / (f * dt):.3g} samples a period, "
                           f"at least {MIN_SAMPLES_PER_PERIOD} needed")
    periods = (t1 - t0) * f
    k = int(round(periods))
    if k < 1 or abs(periods - k) > PERIOD_TOL:
        raise MeasureError(f"tone: window [{t0:.9g}, {t1:.9g}) s holds {periods:.9g} periods of "
                           f"{f:.9g} Hz, not a whole number >= 1 within {PERIOD_TOL}")
    held = n * dt * f
    if abs(held - k) > PERIOD_TOL:
        raise MeasureError(f"tone: the {n} samples of window [{t0:.9g}, {t1:.9g}) s hold {held:.9g} "
                           f"periods of {f:.9g} Hz, not {k} within {PERIOD_TOL}")
    return complex(np.fft.rfft(w)[k] * 2.0 / n)


def db20(ratio):
    try:
        r = float(ratio)
    except (TypeError, ValueError):
        raise MeasureError(f"db20: ratio {ratio!r} is not a real number") from None
    if not math.isfinite(r) or r <= 0:
        raise MeasureError(f"db20: ratio {ratio!r} is not finite and > 0")
    return 20.0 * math.log10(r)


def _ratio(num, den, label):
    a, b = abs(num), abs(den)
    if not (math.isfinite(a) and math.isfinite(b)) or b == 0:
        raise MeasureError(f"{label}: amplitudes {num!r} over {den!r} give no finite ratio")
    return db20(a / b)


def gain_db(out_amp, in_amp):
    return _ratio(out_amp, in_amp, "gain_db")


def loft_db(if_amp, lo_amp):
    """IF tone over LO line, dB: a larger LO line gives a smaller figure."""
    return _ratio(if_amp, lo_amp, "loft_db")


def vce_peak(waves, pairs):
    """(largest v(c) - v(e) over all samples of all pairs, name of that pair); ties go to the first."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("vce_peak: no pair given")
    best = None
    for name, c, e in pairs:
        for key in (c, e):
            if key not in waves:
                raise MeasureError(f"vce_peak: pair {name}: wave '{key}' missing")
        vc = np.asarray(waves[c], dtype=float)
        ve = np.asarray(waves[e], dtype=float)
        if vc.shape != ve.shape or vc.size == 0:
            raise MeasureError(f"vce_peak: pair {name}: '{c}' {vc.shape} and '{e}' {ve.shape} "
                               f"are not equal non-empty waves")
        vce = vc - ve
        if not np.all(np.isfinite(vce)):
            raise MeasureError(f"vce_peak: pair {name}: v({c}) - v({e}) not finite")
        peak = float(np.max(vce))
        if best is None or peak > best[0]:
            best = (peak, name)
    return best


def read_printed(path, names):
    """parse_printed of a file that must hold every one of names."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file missing")
    values = parse_printed(open(path).read())
    missing = [n for n in names if n not in values]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} not printed")
    return values


def parse_printed(text):
    """{name: value} from `name = number` lines; other lines ignored."""
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        m = _ASSIGN.match(line)
        if not m:
            continue
        name, value = m.groups()
        if not _FLOAT.match(value):
            raise MeasureError(f"line {n}: {name} = '{value}' is not a number")
        if name in out:
            raise MeasureError(f"line {n}: {name} given twice")
        out[name] = float(value)
    return out


def run_post(prog, compute):
    """A post script's main: prints `name = number` for each figure of compute(), then its notes.

    compute() returns (figures, notes). A MeasureError goes to stderr and gives exit status 1,
    with nothing on stdout.
    """
    try:
        figs, notes = compute()
        lines = [printed(k, v) for k, v in figs.items()]
    except MeasureError as exc:
        print(f"{prog}: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines + list(notes)))
    return 0


def printed(name, value):
    if not _NAME.match(str(name)):
        raise MeasureError(f"printed: '{name}' is not a figure name")
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"printed: {name} = {value!r} is not a real number") from None
    if not math.isfinite(x):
        raise MeasureError(f"printed: {name} = {value!r} is not finite")
    return f"{name} = {x:.6g}"


# ---- rows written by `wrdata` from one-point analyses (.noise, .ac)

def read_rows(path, ncol, min_rows=1):
    """Numeric rows of exactly ncol floats from a wrdata file with no header line."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file missing")
    rows = [_row(path, n, line.split(), ncol)
            for n, line in enumerate(open(path).read().splitlines(), 1) if line.split()]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    return np.array(rows)


def read_noise(path):
    """(f, inoise, onoise) from `wrdata FILE inoise_spectrum onoise_spectrum` after a one-point
    .noise: one row f, inoise (V/rtHz at the source), f, onoise (V/rtHz at the output)."""
    rows = read_rows(path, 4)
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} rows, a one-point .noise writes 1")
    f, inoise, f2, onoise = rows[0]
    if f != f2:
        raise MeasureError(f"{path}: frequency columns differ ({f} and {f2} Hz)")
    if not (f > 0 and inoise > 0 and onoise > 0):
        raise MeasureError(f"{path}: f = {f}, inoise = {inoise}, onoise = {onoise}: each must be > 0")
    return float(f), float(inoise), float(onoise)


def read_ac(path, names):
    """{"freq": array, name: complex array} from `wrdata FILE v1 v2 ...` of complex vectors
    (three columns a vector: f, real, imaginary)."""
    names = list(names)
    if not names or len(set(names)) != len(names) or "freq" in names:
        raise MeasureError(f"{path}: names {names} empty, repeated or using the key 'freq'")
    rows = read_rows(path, 3 * len(names))
    freq = rows[:, 0]
    for j in range(1, len(names)):
        if np.any(rows[:, 3 * j] != freq):
            raise MeasureError(f"{path}: frequency column of {names[j]} differs from the first")
    out = {"freq": freq}
    for j, name in enumerate(names):
        out[name] = rows[:, 3 * j + 1] + 1j * rows[:, 3 * j + 2]
    return out


# ---- noise figure

# ngspice's own constant (CODATA 2014), so that the source's 4kTR subtracts exactly what ngspice
# put in inoise; CODATA 2018's 1.380649e-23 leaves 3.5e-7 of it (tests/test_bench_posts.py)
K_BOLTZMANN = 1.38064852e-23   # J/K
T0_K = 290.0                   # IEEE reference temperature of the noise figure
KELVIN = 273.15


def nf_db(inoise, rs_ohm, temp_c):
    """IEEE noise figure, dB, of a stage fed from a source resistor rs_ohm at temp_c.

    inoise: total noise referred to the source EMF, V/rtHz (ngspice inoise_spectrum); it holds
    the source resistor's own 4kTR at the simulation's temperature. F = 1 + (inoise^2 - 4kTR) /
    (4kT0R), T0 = 290 K: the noise added by the stage over the source's noise at T0.
    """
    for label, x in (("inoise", inoise), ("rs_ohm", rs_ohm), ("temp_c", temp_c)):
        if not isinstance(x, (int, float)) or not math.isfinite(x):
            raise MeasureError(f"nf_db: {label} = {x!r} is not a finite number")
    if inoise <= 0 or rs_ohm <= 0 or temp_c + KELVIN <= 0:
        raise MeasureError(f"nf_db: inoise = {inoise}, rs_ohm = {rs_ohm}, temp_c = {temp_c}: "
                           f"inoise, rs_ohm and the absolute temperature must be > 0")
    source = 4 * K_BOLTZMANN * (temp_c + KELVIN) * rs_ohm
    added = inoise ** 2 - source
    # a stage never adds negative noise; a model with negative thermal noise gives this
    if added < -1e-9 * source:
        raise MeasureError(f"nf_db: inoise^2 = {inoise ** 2:.6g} V^2/Hz is below the source's "
                           f"4kTR = {source:.6g} V^2/Hz")
    return 10.0 * math.log10(1.0 + max(added, 0.0) / (4 * K_BOLTZMANN * T0_K * rs_ohm))


# ---- probe loss

PROBE_MAX_PHASE_DEG = 30.0     # design-review F5: a point whose ratio lies further from 0 fails
PHASE_FAIL_LOSS_DB = 99.0      # printed loss of such a point, past any loss limit


def probe_loss(h):
    """(loss_db, phase_deg) of the complex ratio h = V(PROBE)/V(selected output).

    loss_db = -20 log10 |h| (design-review F5, not the in-phase part). When |arg h| is more than
    PROBE_MAX_PHASE_DEG (an inverted or stuck select reads about 180 degrees), loss_db is
    PHASE_FAIL_LOSS_DB so that the point fails its limit.
    """
    if isinstance(h, (str, bytes)):
        raise MeasureError(f"probe_loss: ratio {h!r} is not a number")
    try:
        h = complex(h)
    except (TypeError, ValueError):
        raise MeasureError(f"probe_loss: ratio {h!r} is not a number") from None
    if not (math.isfinite(h.real) and math.isfinite(h.imag)) or h == 0:
        raise MeasureError(f"probe_loss: ratio {h!r} is not finite and non-zero")
    phase = math.degrees(math.atan2(h.imag, h.real))
    if abs(phase) > PROBE_MAX_PHASE_DEG:
        return PHASE_FAIL_LOSS_DB, phase
    return -db20(abs(h)), phase


# ---- compression

def plateaus(points):
    """[(value, t_start, t_end)] of a PWL source's (t, value) points: each span of positive
    length over which the value holds; ramps between them are left out."""
    try:
        pts = [(float(t), float(v)) for t, v in points]
    except (TypeError, ValueError):
        raise MeasureError(f"plateaus: points {points!r} are not (time, value) pairs") from None
    if len(pts) < 2:
        raise MeasureError(f"plateaus: {len(pts)} points, at least 2 needed")
    if not all(math.isfinite(t) and math.isfinite(v) for t, v in pts):
        raise MeasureError("plateaus: a point is not finite")
    if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise MeasureError("plateaus: times do not increase")
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if v0 == v1:
            if out and out[-1][0] == v0 and out[-1][2] == t0:
                out[-1] = (v0, out[-1][1], t1)
            else:
                out.append((v0, t0, t1))
    if not out:
        raise MeasureError("plateaus: the source holds no level")
    return out


def p1db_dbm(points, ref_dbm=-40.0, drop_db=1.0):
    """Input power, dBm, at which the gain has fallen drop_db below its value at ref_dbm.

    points: (power_dbm, gain_db) in any order, one a power. Taken in rising power from ref_dbm;
    the first point at or past the drop and the one below it are interpolated linearly in dB.
    """
    pts = []
    for p in points:
        try:
            pw, g = float(p[0]), float(p[1])
        except (TypeError, ValueError, IndexError):
            raise MeasureError(f"p1db: point {p!r} is not (power, gain)") from None
        if not (math.isfinite(pw) and math.isfinite(g)):
            raise MeasureError(f"p1db: point {p!r} is not finite")
        pts.append((pw, g))
    powers = [pw for pw, _ in pts]
    if len(set(powers)) != len(powers):
        raise MeasureError(f"p1db: powers {powers} repeat")
    pts.sort()
    ref = [g for pw, g in pts if pw == ref_dbm]
    if not ref:
        raise MeasureError(f"p1db: no point at the reference {ref_dbm} dBm")
    target = ref[0] - drop_db
    above = [(pw, g) for pw, g in pts if pw >= ref_dbm]
    for (p0, g0), (p1, g1) in zip(above, above[1:]):
        if g1 <= target:
            return p0 + (g0 - target) * (p1 - p0) / (g0 - g1)
    raise MeasureError(f"p1db: the gain stays within {drop_db} dB of {ref[0]:.4g} dB "
                       f"up to {above[-1][0]} dBm")


def deck_card(deck, name):
    """Tokens of the element `name` in a SPICE deck, its '+' continuation lines joined."""
    if not os.path.isfile(deck):
        raise MeasureError(f"{deck}: file missing")
    lines = open(deck).read().splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if tok and tok[0].lower() == name.lower():
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                tok += more[1:].split()
            return tok
    raise MeasureError(f"{deck}: no element {name}")


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}
_SPICE_NUMBER = re.compile(rf"^({FLOAT})(meg|mil|[tgkmunpf])?([a-z]*)$")


def spice_number(text):
    """A SPICE number: 12.5n, 50, 1meg, 1mil, 2.4e9, -40; letters after the scale (12.5ns) are a unit."""
    m = _SPICE_NUMBER.match(str(text).strip().lower())
    if not m:
        raise MeasureError(f"spice_number: '{text}' is not a SPICE number")
    value, scale, _unit = m.groups()
    return float(value) * _SUFFIX.get(scale, 1.0)
