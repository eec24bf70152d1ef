"""Runs a bench deck standalone, as signoff does: its own .lib and .include lines dropped, the
corner's model lines (tafgrid.sizing.spice.header) and the reference schematics put in."""
import os
import re
import subprocess

from tafgrid.sizing import spice

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
MIXER_CELLS = ["gm_stage", "quad_stage", "load_filter", "level_shifter", "bias_gen",
               "mixer_core", "rf_pad", "probe_mux", "mixer_top"]


def run_deck(deck, workdir, corner="typ", cells=MIXER_CELLS):
    lines = open(deck).read().splitlines()
    body = [l for l in lines[1:] if not re.match(r"^\s*\.(lib|include)\b", l, re.I)]
    inc = [f".include {os.path.join(ROOT, 'schematics', c + '.spice')}" for c in cells]
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, "run.sp"), "w") as f:
        f.write("\n".join([lines[0], spice.header(corner)] + inc + body) + "\n")
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(spice.spiceinit())
    res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True)
    log = res.stdout + res.stderr
    if res.returncode != 0 or re.search(r"^\s*error\b", log, re.I | re.M):
        raise RuntimeError(f"{deck} at {corner}: ngspice failed:\n{log[-2000:]}")
    return log
