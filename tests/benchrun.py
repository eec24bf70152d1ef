"""Runs a bench deck standalone, as signoff does: its own .lib and .include lines dropped, the
corner's model lines (tafgrid.sizing.spice.header), `.param` lines of the given parameters and
the reference schematics put in above it. Also a command: from the repository root,

    .venv/bin/python tests/benchrun.py DECK WORKDIR [CORNER] [NAME=VALUE ...]

writes WORKDIR/run.sp and WORKDIR/.spiceinit, runs ngspice there and prints its output.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "src"))

from tafgrid.sizing import spice  # noqa: E402

MIXER_CELLS = ["gm_stage", "quad_stage", "load_filter", "level_shifter", "bias_gen",
               "mixer_core", "rf_pad", "probe_mux", "mixer_top"]


def netlist_path(cell):
    """schematics/CELL.spice for a cell's name; a path ending in .spice stands as given."""
    if cell.endswith(".spice"):
        return os.path.abspath(cell)
    return os.path.join(ROOT, "schematics", cell + ".spice")


def cells_with(swap):
    """MIXER_CELLS with some cells' netlists ({cell: path}) in place of their schematics."""
    missing = set(swap) - set(MIXER_CELLS)
    if missing:
        raise ValueError(f"not mixer cells: {', '.join(sorted(missing))}")
    return [swap.get(c, c) for c in MIXER_CELLS]


def with_extraction(argv, cell, work_name):
    """For a study run as `SCRIPT [EXTRACTED] [WORKDIR]`: (MIXER_CELLS with CELL's extraction in
    place of its schematic, the work folder). EXTRACTED defaults to build/extracted/CELL.spice,
    as `signoff extract` writes it, WORKDIR to build/WORK_NAME. None, with a line on stderr,
    when the extraction is missing."""
    extracted = os.path.abspath(argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "extracted", f"{cell}.spice"))
    work = os.path.abspath(argv[2] if len(argv) > 2 else os.path.join(ROOT, "build", work_name))
    if not os.path.isfile(extracted):
        print(f"{os.path.basename(argv[0])}: no extracted netlist {extracted}", file=sys.stderr)
        return None
    return cells_with({cell: extracted}), work


def run_deck(deck, workdir, corner="typ", cells=MIXER_CELLS, params=None):
    """cells: names of reference schematics, or netlist paths (an extraction) in their place."""
    lines = open(deck).read().splitlines()
    body = [l for l in lines[1:] if not re.match(r"^\s*\.(lib|include)\b", l, re.I)]
    for c in cells:
        if not os.path.isfile(netlist_path(c)):
            raise FileNotFoundError(f"{deck}: no netlist {netlist_path(c)}")
    inc = [f".include {netlist_path(c)}" for c in cells]
    par = [f".param {k}={v}" for k, v in (params or {}).items()]
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, "run.sp"), "w") as f:
        f.write("\n".join([lines[0], spice.header(corner)] + par + inc + body) + "\n")
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(spice.spiceinit())
    res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True)
    log = res.stdout + res.stderr
    if res.returncode != 0 or re.search(r"^\s*error\b", log, re.I | re.M):
        raise RuntimeError(f"{deck} at {corner}: ngspice failed:\n{log[-2000:]}")
    return log


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    deck, workdir = argv[1], argv[2]
    rest = argv[3:]
    corner = rest.pop(0) if rest and "=" not in rest[0] else "typ"
    params = dict(a.split("=", 1) for a in rest)
    print(run_deck(deck, os.path.abspath(workdir), corner, params=params))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
