"""Waveform and spectrum measures for the bench post scripts.

Input: files written by ngspice `wrdata` after `linearize`. Output: `name = number` lines.
Every failure raises MeasureError; no measure returns a default value.
"""
import math
import os
import re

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
    rows = []
    for n, tokens in lines:
        row = _floats(tokens)
        if row is None:
            raise MeasureError(f"{path}:{n}: line does not parse as floats")
        if len(row) != ncol:
            raise MeasureError(f"{path}:{n}: {len(row)} columns, expected {ncol} for {names}")
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}:{n}: value not finite")
        rows.append(row)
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
