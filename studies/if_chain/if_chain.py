"""The two IF poles of mixer_top with load_filter and level_shifter extracted.

    .venv/bin/python studies/if_chain/if_chain.py [--load-filter PATH] [--level-shifter PATH]
        [--views VIEW ...] [--corners CORNER ...] [--work DIR]

PATH defaults to build/extracted/CELL.spice, as `signoff extract signoff/magic_c.toml CELL`
writes it. Exits 1 when the wiring moves a pole by more than 10 % at some corner.
"""
import argparse
import math
import os
import sys
import tomllib

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
for sub in ("src", "tests"):
    sys.path.insert(0, os.path.join(ROOT, sub))

from benchrun import cells_with, run_deck  # noqa: E402
from tafgrid import measure  # noqa: E402
from tafgrid.sizing import core  # noqa: E402
from tafgrid.sizing.spice import CORNERS  # noqa: E402

DECK = os.path.join(HERE, "if_chain.sp")
SIZES = os.path.join(ROOT, "designs", "sizes.toml")
F_REF = 10e6
F_STOP = 5e9
F_LOSS = (100e6, 2.3e9)
HALF_POWER_DB = -10 * math.log10(2)
MOVE_MAX_PCT = 10.0
STAGES = {"h1": "1", "h2": "2", "chain": "_chain"}
VIEWS = {"schematic": (), "load_filter": ("load_filter",), "level_shifter": ("level_shifter",),
         "both": ("load_filter", "level_shifter")}


# netlists

def subckt_ports(path, cell):
    """Ports of `.subckt CELL` in a netlist, '+' lines joined."""
    lines = open(path).read().splitlines()
    for i, line in enumerate(lines):
        tokens = line.split()
        if tokens[:2] and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell:
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                tokens += more[1:].split()
            return [t.lower() for t in tokens[2:] if "=" not in t]
    raise ValueError(f"{path}: no .subckt {cell}")


def netlist_for(cell, path):
    """(absolute path, stand-in) of the netlist put in place of CELL's schematic. It must hold
    `.subckt CELL` with the schematic's ports in the same order. A stand-in is the schematic,
    or a copy of it, given as the extraction."""
    path = os.path.abspath(path)
    schematic = os.path.join(ROOT, "schematics", f"{cell}.spice")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{cell}: no netlist {path}")
    ports, wanted = subckt_ports(path, cell), subckt_ports(schematic, cell)
    if ports != wanted:
        raise ValueError(f"{path}: {cell} ports {' '.join(ports)}, the schematic's are {' '.join(wanted)}")
    return path, os.path.samefile(path, schematic) or open(path).read() == open(schematic).read()


# measures

def relative_db(freq, h):
    """|h| in dB over its value at the sweep's first point, which must be F_REF."""
    freq, h = np.asarray(freq, dtype=float), np.asarray(h, dtype=complex)
    if freq.ndim != 1 or h.shape != freq.shape or len(freq) < 2:
        raise measure.MeasureError(f"sweep of {freq.shape} points against {h.shape} values")
    if not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("frequencies do not rise")
    if abs(freq[0] - F_REF) > 1e-6 * F_REF:
        raise measure.MeasureError(f"sweep starts at {freq[0]:.6g} Hz, not {F_REF:.6g} Hz")
    mag = np.abs(h)
    if not np.all(np.isfinite(mag)) or np.any(mag == 0):
        raise measure.MeasureError("transfer not finite and non-zero at every point")
    return 20 * np.log10(mag / mag[0])


def pole_hz(freq, h):
    """First frequency at which |h| is 3 dB (half power) below its F_REF value, linear in log f."""
    rel = relative_db(freq, h)
    below = np.nonzero(rel <= HALF_POWER_DB)[0]
    if not below.size:
        raise measure.MeasureError(f"transfer stays within 3 dB of its {F_REF:.3g} Hz value "
                                   f"up to {freq[-1]:.6g} Hz")
    k = below[0]
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    return 10 ** (x0 + (HALF_POWER_DB - rel[k - 1]) * (x1 - x0) / (rel[k] - rel[k - 1]))


def loss_db(freq, h, f):
    """Loss at f relative to F_REF, dB, linear in log f between the sweep's points."""
    rel = relative_db(freq, h)
    if not freq[0] <= f <= freq[-1]:
        raise measure.MeasureError(f"{f:.6g} Hz lies outside the sweep")
    return -float(np.interp(math.log10(f), np.log10(freq), rel))


def stage_keys(tag):
    return [f"pole{tag}_mhz"] + [f"loss{tag}_{f / 1e6:g}mhz_db" for f in F_LOSS] + [f"rise{tag}_db"]


def stage_figures(freq, waves):
    """Per stage: the pole, the losses at F_LOSS and the largest rise above the F_REF value."""
    figs = {}
    for stage, tag in STAGES.items():
        h = waves[stage]
        pole, *losses, rise = stage_keys(tag)
        figs[pole] = pole_hz(freq, h) / 1e6
        for key, f in zip(losses, F_LOSS):
            figs[key] = loss_db(freq, h, f)
        figs[rise] = float(relative_db(freq, h).max())
    return figs


def figures(path):
    ac = measure.read_ac(path, list(STAGES))
    return stage_figures(ac["freq"], ac)


def plan_figures(pole_mhz, points=2000):
    """The sizing plan's curves (each stage one pole at pole_mhz), read by the same measures."""
    freq = np.geomspace(F_REF, F_STOP, points)
    one = np.array([core.pole(f, pole_mhz * 1e6) for f in freq], dtype=complex)
    return stage_figures(freq, {"h1": one, "h2": one, "chain": one * one})


def move_pct(pole, base):
    if not (math.isfinite(pole) and math.isfinite(base) and base > 0):
        raise measure.MeasureError(f"pole {pole!r} against {base!r} gives no move")
    return 100 * (pole / base - 1)


def moved_too_far(pct):
    return abs(pct) > MOVE_MAX_PCT


def largest_move(moves):
    """(key, pct) of the move furthest from zero; a tie goes to the first."""
    if not moves:
        raise measure.MeasureError("no move given")
    best = None
    for key, pct in moves.items():
        if best is None or abs(pct) > abs(best[1]):
            best = (key, pct)
    return best


# runs

def run_view(corner, view, cells, work):
    folder = os.path.join(work, corner, view)
    data = os.path.join(folder, "if_chain.txt")
    if os.path.exists(data):
        os.remove(data)
    run_deck(DECK, folder, corner, cells)
    return figures(data)


def line(corner, view, tag, figs, extra=()):
    return f"{corner} {view}: " + " ".join([f"{k} = {figs[k]:.4g}" for k in stage_keys(tag)] + list(extra))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for cell in ("load_filter", "level_shifter"):
        parser.add_argument(f"--{cell.replace('_', '-')}",
                            default=os.path.join(ROOT, "build", "extracted", f"{cell}.spice"))
    parser.add_argument("--views", nargs="+", choices=list(VIEWS), default=list(VIEWS))
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "if_chain"))
    args = parser.parse_args(argv[1:])
    views = ["schematic"] + [v for v in args.views if v != "schematic"]

    # netlists of the views
    given = {"load_filter": args.load_filter, "level_shifter": args.level_shifter}
    netlists, labels = {}, {v: v for v in views}
    for cell in sorted({c for v in views for c in VIEWS[v]}):
        netlists[cell], stand_in = netlist_for(cell, given[cell])
        print(f"{cell}: {netlists[cell]}" + (" (the schematic, a stand-in for the extraction)" if stand_in else ""))
        if stand_in:
            for v in views:
                if cell in VIEWS[v]:
                    labels[v] = f"{v}[stand-in]"

    # plan
    with open(SIZES, "rb") as f:
        pole_mhz = tomllib.load(f)["plan"]["pole_mhz"]
    plan = plan_figures(pole_mhz)
    for tag in STAGES.values():
        print(line("plan", "one pole each", tag, plan))

    # corners and views
    work = os.path.abspath(args.work)
    moves, flags = {}, []
    for corner in args.corners:
        base = None
        for view in views:
            figs = run_view(corner, view, cells_with({c: netlists[c] for c in VIEWS[view]}), work)
            if view == "schematic":
                base = figs
            for stage, tag in STAGES.items():
                pole = f"pole{tag}_mhz"
                if view == "schematic":
                    extra = [f"pole{tag}_vs_plan_pct = {move_pct(figs[pole], plan[pole]):.3g}"]
                else:
                    pct = move_pct(figs[pole], base[pole])
                    extra = [f"pole{tag}_move_pct = {pct:.3g}"]
                    if stage != "chain":
                        moves[(f"pole{tag}", corner, labels[view])] = pct
                        if moved_too_far(pct):
                            extra.append(f"(moved past {MOVE_MAX_PCT:g} %)")
                            flags.append(f"pole{tag} {corner} {labels[view]} {pct:+.2f} %")
                print(line(corner, labels[view], tag, figs, extra))

    # summary
    for tag in ("1", "2"):
        mine = {k: v for k, v in moves.items() if k[0] == f"pole{tag}"}
        if mine:
            (_, corner, view), pct = largest_move(mine)
            print(f"pole{tag} largest move: {pct:+.2f} % ({corner}, {view})")
    for flag in flags:
        print(f"moved past {MOVE_MAX_PCT:g} %: {flag}; resize its cap in the sizing script")
    return 1 if flags else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
