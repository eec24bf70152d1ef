"""nf_pad_rise against the shunt that rf_pad puts on the RF input, and a noise model that follows it.

    .venv/bin/python studies/pad_budget/pad_shunt.py WORKDIR LABEL=NETLIST [LABEL=NETLIST ...]

Each NETLIST (a path, or a cell name for its reference schematic) holds an rf_pad subcircuit.
For each, and for ideal shunts of known R and C, at the five corners: the pad's admittance at
2.4 GHz (an .ac run of the netlist alone, PAD at 0 V DC as in the bench, VCC at vdd) and
nf_pad_rise_db from benches/noise.sp. Writes WORKDIR/runs.csv, prints both fits (see fit_simple
and fit_two_port) and the shunts at which the fitted rise reaches the row's 0.5 dB.
"""
import csv
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# pad_noise puts src, tests and benches on the path
from pad_noise import CORNERS, DECK, ROOT, ROW_MAX_DB, TEMP_C, rise  # noqa: E402
from benchrun import cells_with, netlist_path, run_deck  # noqa: E402
import noise_post  # noqa: E402,F401  (crossings takes it from here)
from tafgrid import measure  # noqa: E402

F_RF = 2.4e9
F_LOW = 1e6
OMEGA = 2 * math.pi * F_RF
R_SOURCE = 50.0
VDD = 3.3

# ideal shunts from PAD to VSS that pin the model's terms apart: (label, ohm or None, fF or None)
IDEAL = [("open", None, None)] + \
        [(f"c{c}", None, c) for c in (50, 100, 200, 400, 600, 800)] + \
        [(f"r{r}", r, None) for r in (20000, 5000, 2000, 1000)] + \
        [("r1000c125", 1000, 125), ("r3300c125", 3300, 125), ("r30c400", 30, 400)]


class ShuntError(RuntimeError):
    pass


def ideal_pad(workdir, label, ohm, ff):
    """An rf_pad netlist of one shunt from PAD to VSS: R, C, R in series with C, or nothing."""
    if ohm is not None and not ohm > 0 or ff is not None and not ff > 0:
        raise ShuntError(f"{label}: R = {ohm} ohm, C = {ff} fF: each must be > 0 where given")
    cards = []
    if ohm is not None and ff is not None:
        cards = [f"rs PAD mid {ohm}", f"cj mid VSS {ff}f"]
    elif ohm is not None:
        cards = [f"rs PAD VSS {ohm}"]
    elif ff is not None:
        cards = [f"cj PAD VSS {ff}f"]
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, f"rf_pad_{label}.spice")
    with open(path, "w") as f:
        f.write("\n".join([f"* rf_pad as an ideal shunt: {label}", ".subckt rf_pad PAD VCC VSS"]
                          + cards + [".ends rf_pad", ""]))
    return path


def shunt_deck(workdir, temp_c=TEMP_C):
    lines = ["* rf_pad's admittance at PAD",
             f".temp {temp_c}",
             "vcc vcc 0 {vdd}",
             "vpad pad 0 dc 0 ac 1",
             "xpad pad vcc 0 rf_pad",
             ".control",
             "set num_threads=1",
             "set numdgt=15",
             f"ac lin 1 {F_RF} {F_RF}",
             "wrdata shunt_rf.txt i(vpad)",
             f"ac lin 1 {F_LOW} {F_LOW}",
             "wrdata shunt_low.txt i(vpad)",
             ".endc",
             ".end"]
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, "shunt.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def admittance(path, freq):
    """The pad's admittance, S, from `wrdata FILE i(vpad)` of a one-point .ac at freq: the source
    drives PAD with 1 V, so the admittance is minus its branch current."""
    data = measure.read_ac(path, ["i"])
    if len(data["freq"]) != 1 or abs(data["freq"][0] - freq) > 1e-6 * freq:
        raise ShuntError(f"{path}: expected one point at {freq:.6g} Hz, got {list(data['freq'])}")
    return -complex(data["i"][0])


def shunt_figures(y_rf, y_low):
    """g, b (S at 2.4 GHz), c_ff (the pad's capacitance at F_LOW, fF) and rs_ohm, the series
    resistance of the one R-C branch that has the pad's admittance at 2.4 GHz. An inductive or
    negative part fails."""
    for name, y in (("y_rf", y_rf), ("y_low", y_low)):
        if not isinstance(y, complex) or not (math.isfinite(y.real) and math.isfinite(y.imag)):
            raise ShuntError(f"{name} = {y!r} is not a finite complex admittance")
    if y_rf.imag < 0 or y_low.imag < 0 or y_rf.real < 0 or y_low.real < 0:
        raise ShuntError(f"admittance {y_rf} S at 2.4 GHz, {y_low} S at {F_LOW:g} Hz: not a passive "
                         f"capacitive shunt")
    # an open pad has no branch, and is given Rs = 0
    return {"g": y_rf.real, "b": y_rf.imag, "c_ff": y_low.imag / (2 * math.pi * F_LOW) * 1e15,
            "rs_ohm": (1 / y_rf).real if y_rf != 0 else 0.0}


def measure_shunt(netlist, workdir, corner="typ", temp_c=TEMP_C, vdd=VDD):
    deck = shunt_deck(workdir, temp_c)
    run_deck(deck, workdir, corner, [netlist], {"vdd": vdd})
    return shunt_figures(admittance(os.path.join(workdir, "shunt_rf.txt"), F_RF),
                         admittance(os.path.join(workdir, "shunt_low.txt"), F_LOW))


def noise_run(netlist, workdir, corner):
    """benches/noise.sp's figures with netlist as rf_pad."""
    return rise(DECK, workdir, corner, cells_with({"rf_pad": netlist_path(netlist)}))


def branch(rs_ohm, c_ff):
    """(g, b) of C in series with Rs at 2.4 GHz."""
    y = 1 / (rs_ohm + 1 / (1j * OMEGA * c_ff * 1e-15))
    return y.real, y.imag


# fits

def _rows_ok(rows, keys, least):
    if len(rows) < least:
        raise ShuntError(f"{len(rows)} runs; the fit takes at least {least}")
    for r in rows:
        for k in keys:
            v = r.get(k)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ShuntError(f"run {r.get('label', '?')}: {k} = {v!r} is not a finite number")


def fit_simple(rows):
    """rise_db = a * C + b * (omega C)^2 Rs by least squares over rows of c_ff, rs_ohm,
    rise_db; returns (a per fF, b per S)."""
    _rows_ok(rows, ("c_ff", "rs_ohm", "rise_db"), 2)
    x = np.array([[r["c_ff"], (OMEGA * r["c_ff"] * 1e-15) ** 2 * r["rs_ohm"]] for r in rows])
    y = np.array([r["rise_db"] for r in rows])
    if np.linalg.matrix_rank(x) < 2:
        raise ShuntError("fit_simple: the runs don't part C from (omega C)^2 Rs")
    (a, b), *_ = np.linalg.lstsq(x, y, rcond=None)
    return float(a), float(b)


def simple_rise(coef, c_ff, rs_ohm):
    a, b = coef
    return a * c_ff + b * (OMEGA * c_ff * 1e-15) ** 2 * rs_ohm


def fit_two_port(rows):
    """The mixer as a noisy two-port fed from 50 ohm with the shunt g + jb across its input:
    F = F0 + (Fmin G + Rn (2 (Gs - Gopt) G + G^2 + B^2 - 2 Bopt B)) / Gs, so with
    x = 10^(rise/10) - 1, x = x0 + p G + q B + s (G^2 + B^2), linear in (x0, p, q, s).
    x0 stands for what else mixer_top adds (an open pad gives a small rise). Returns the four."""
    _rows_ok(rows, ("g", "b", "rise_db"), 4)
    x = np.array([[1.0, r["g"], r["b"], r["g"] ** 2 + r["b"] ** 2] for r in rows])
    y = np.array([10 ** (r["rise_db"] / 10) - 1 for r in rows])
    if np.linalg.matrix_rank(x) < 4:
        raise ShuntError("fit_two_port: the runs don't part G, B and G^2 + B^2")
    coef, *_ = np.linalg.lstsq(x, y, rcond=None)
    return tuple(float(c) for c in coef)


def two_port_rise(coef, g, b):
    x0, p, q, s = coef
    x = x0 + p * g + q * b + s * (g * g + b * b)
    if x <= -1:
        raise ShuntError(f"two_port_rise: {x} gives no noise figure")
    return 10 * math.log10(1 + x)


def noise_parameters(coef, nf_core_db, temp_c=TEMP_C, gs=1 / R_SOURCE):
    """Fmin (dB), Rn (ohm), Gopt and Bopt (S) of the mixer at the pad's node from the two-port
    fit and its noise figure from 50 ohm (nf_core_db). The shunt is at temp_c, F at T0 = 290 K.
    Fails where no Gopt > 0 with Fmin >= 1 fits, or where two do."""
    _x0, p, q, s = coef
    f0 = 10 ** (nf_core_db / 10)
    if not s > 0:
        raise ShuntError(f"noise_parameters: s = {s}, the G^2 + B^2 term must be > 0")
    rn = s * gs * f0
    bopt = -q / (2 * s)
    t = (temp_c + measure.KELVIN) / measure.T0_K
    # with u = Gs - Gopt: Fmin = p Gs F0 - T/T0 + 1 - 2 Rn u, and F0 = Fmin + Rn (u^2 + Bopt^2) / Gs
    a, b, c = rn / gs, -2 * rn, p * gs * f0 - t + 1 - f0 + rn * bopt ** 2 / gs
    disc = b * b - 4 * a * c
    if disc < 0:
        raise ShuntError(f"noise_parameters: no real Gopt (discriminant {disc:.4g})")
    found = []
    for u in ((-b - math.sqrt(disc)) / (2 * a), (-b + math.sqrt(disc)) / (2 * a)):
        fmin = p * gs * f0 - t + 1 - 2 * rn * u
        if gs - u > 0 and fmin >= 1:
            found.append((10 * math.log10(fmin), rn, gs - u, bopt))
    if len(found) != 1:
        raise ShuntError(f"noise_parameters: {len(found)} sets of noise parameters fit, expected one")
    return found[0]


def axis_at_limit(coef, axis, limit=ROW_MAX_DB):
    """The pure conductance (axis "g") or pure susceptance (axis "b"), S, at which the two-port
    fit reaches limit; None if it never does."""
    x0, p, q, s = coef
    if axis not in ("g", "b"):
        raise ShuntError(f"axis {axis!r}: must be g or b")
    lin = p if axis == "g" else q
    c = x0 - (10 ** (limit / 10) - 1)
    disc = lin * lin - 4 * s * c
    if s <= 0 or disc < 0:
        return None
    root = (-lin + math.sqrt(disc)) / (2 * s)
    return root if root >= 0 else None


def c_at_limit(coef, rs_ohm, limit=ROW_MAX_DB, c_max_ff=5000.0):
    """Smallest C (fF) in series with rs_ohm at which the two-port fit reaches limit; None if no
    C up to c_max_ff does. Scans in 1 fF steps, then halves the step that crosses."""
    if not rs_ohm >= 0 or not c_max_ff > 0:
        raise ShuntError(f"rs_ohm = {rs_ohm}, c_max_ff = {c_max_ff}: Rs must be >= 0, C > 0")

    def over(c):
        return two_port_rise(coef, *branch(rs_ohm, c)) >= limit

    if over(1e-6):
        return 0.0
    lo = 1e-6
    for step in range(1, int(c_max_ff) + 1):
        if over(float(step)):
            hi = float(step)
            for _ in range(40):
                mid = (lo + hi) / 2
                lo, hi = (lo, mid) if over(mid) else (mid, hi)
            return hi
        lo = float(step)
    return None


def worst(rows, key="rise_db"):
    """The row with the largest key; the first of equals."""
    if not rows:
        raise ShuntError("worst: no runs")
    _rows_ok(rows, (key,), 1)
    best = rows[0]
    for r in rows[1:]:
        if r[key] > best[key]:
            best = r
    return best


# runs

def parse_netlists(args):
    out = []
    for a in args:
        label, sep, path = a.partition("=")
        if not sep or not label or not path:
            raise ShuntError(f"'{a}': expected LABEL=NETLIST")
        if not os.path.isfile(netlist_path(path)):
            raise ShuntError(f"{label}: no netlist {netlist_path(path)}")
        out.append((label, path))
    if len({label for label, _ in out}) != len(out):
        raise ShuntError("a label is given twice")
    return out


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    work = os.path.abspath(argv[1])
    try:
        netlists = parse_netlists(argv[2:])
    except ShuntError as exc:
        print(f"pad_shunt: {exc}", file=sys.stderr)
        return 1
    ideal = [(label, ideal_pad(os.path.join(work, "ideal"), label, ohm, ff)) for label, ohm, ff in IDEAL]
    runs = []
    for corner in CORNERS:
        for kind, group in (("ideal", ideal), ("netlist", netlists)):
            for label, path in group:
                wd = os.path.join(work, corner, label)
                s = measure_shunt(path, os.path.join(wd, "shunt"), corner)
                fig = noise_run(path, os.path.join(wd, "noise"), corner)
                r = dict(kind=kind, label=label, corner=corner, rise_db=fig["nf_pad_rise_db"],
                         nf_core_db=fig["nf_core_db"], **s)
                runs.append(r)
                print(f"{corner} {kind} {label}: c_ff = {r['c_ff']:.2f} rs_ohm = {r['rs_ohm']:.4g} "
                      f"g = {r['g']:.4e} b = {r['b']:.4e} nf_pad_rise_db = {r['rise_db']:.4f}")
    keys = ["kind", "label", "corner", "c_ff", "rs_ohm", "g", "b", "rise_db", "nf_core_db"]
    with open(os.path.join(work, "runs.csv"), "w", newline="") as f:
        w = csv.DictWriter(f, keys)
        w.writeheader()
        for r in runs:
            w.writerow({k: r[k] for k in keys})

    gs = 1 / noise_post.source_ohms(DECK, "rrft")
    for corner in CORNERS:
        here = [r for r in runs if r["corner"] == corner]
        cal = [r for r in here if r["kind"] == "ideal"]
        net = [r for r in here if r["kind"] == "netlist"]
        two = fit_two_port(cal)
        print(f"{corner} two-port fit on the ideal shunts: x0 = {two[0]:.4e} p = {two[1]:.4e}/S "
              f"q = {two[2]:.4e}/S s = {two[3]:.4e}/S^2")
        fmin, rn, gopt, bopt = noise_parameters(two, cal[0]["nf_core_db"], TEMP_C, gs)
        print(f"{corner} noise parameters at the pad: NF {cal[0]['nf_core_db']:.4f} dB from 50 ohm, "
              f"Fmin {fmin:.3f} dB, Rn {rn:.2f} ohm, Gopt {gopt:.4e} S, Bopt {bopt:.4e} S")
        for r in here:
            print(f"{corner} {r['label']}: run {r['rise_db']:.5f} two-port {two_port_rise(two, r['g'], r['b']):.5f} dB")
        if len(net) >= 2:
            simple = fit_simple(net)
            print(f"{corner} simple fit on the netlists: a = {simple[0]:.4e} dB/fF b = {simple[1]:.4e} dB/S")
            for r in net:
                print(f"{corner} {r['label']}: run {r['rise_db']:.5f} simple {simple_rise(simple, r['c_ff'], r['rs_ohm']):.5f} dB")
        g_lim, b_lim = axis_at_limit(two, "g"), axis_at_limit(two, "b")
        print(f"{corner} two-port: {ROW_MAX_DB} dB at G alone {g_lim:.4e} S ({1 / g_lim:.0f} ohm), "
              f"at B alone {b_lim:.4e} S ({b_lim / OMEGA * 1e15:.1f} fF)")
        for rs in (0.0, 3.4, 30.0, 100.0, 300.0, 500.0, 1000.0, 3300.0):
            c = c_at_limit(two, rs)
            print(f"{corner} two-port: C at {ROW_MAX_DB} dB with Rs {rs:g} ohm = "
                  + (f"{c:.1f} fF" if c is not None else "none up to 5000 fF"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
