"""nf_pad_rise off the specification's 27 C and 3.3 V: temperatures and supplies crossed at the slow
and the fast corner, with one rf_pad netlist in place of the reference schematic.

    .venv/bin/python studies/pad_budget/crossings.py NETLIST [WORKDIR]

Each run is a copy of benches/noise.sp with `.temp` added and `.param vdd` changed (deck_at).
Prints one line a run with the pad's shunt at that temperature and supply, then the worst rise.
"""
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import pad_shunt  # noqa: E402
from pad_shunt import DECK, ROOT, ShuntError, cells_with, measure_shunt, netlist_path, noise_post, run_deck, worst  # noqa: E402

CORNERS = ("slow", "fast")
TEMPS_C = (-40.0, 27.0, 85.0, 125.0)
VDDS = (3.0, 3.3, 3.6)
# the kit's diode and HBT models are characterised from -40 to 125 C
TEMP_MIN_C, TEMP_MAX_C = -40.0, 125.0
VDD_LINE = re.compile(r"^\s*\.param\s+vdd\s*=", re.IGNORECASE)
TEMP_LINE = re.compile(r"^\s*\.(temp|options?\b.*\btemp\s*=)", re.IGNORECASE)


def deck_at(workdir, temp_c, vdd, deck=DECK):
    """A copy of deck at temp_c and vdd: its one `.param vdd=` line rewritten, `.temp` after it."""
    for name, x in (("temp_c", temp_c), ("vdd", vdd)):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ShuntError(f"{name} = {x!r} is not a finite number")
    if not TEMP_MIN_C <= temp_c <= TEMP_MAX_C:
        raise ShuntError(f"temp_c = {temp_c}: outside the models' {TEMP_MIN_C:g} to {TEMP_MAX_C:g} C")
    if not vdd > 0:
        raise ShuntError(f"vdd = {vdd}: must be > 0")
    lines = open(deck).read().splitlines()
    at = [i for i, l in enumerate(lines) if VDD_LINE.match(l)]
    if len(at) != 1:
        raise ShuntError(f"{deck}: {len(at)} '.param vdd=' lines, expected one")
    if any(TEMP_LINE.match(l) for l in lines):
        raise ShuntError(f"{deck}: sets its own temperature")
    lines[at[0]:at[0] + 1] = [f".param vdd={vdd:g}", f".temp {temp_c:g}"]
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, f"noise_t{temp_c:g}_v{vdd:g}.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def run(netlist, work):
    rows = []
    for corner in CORNERS:
        for temp_c in TEMPS_C:
            for vdd in VDDS:
                wd = os.path.join(work, corner, f"t{temp_c:g}_v{vdd:g}")
                deck = deck_at(wd, temp_c, vdd)
                run_deck(deck, os.path.join(wd, "noise"), corner, cells_with({"rf_pad": netlist_path(netlist)}))
                fig = noise_post.figures(os.path.join(wd, "noise"), temp_c, deck)
                s = measure_shunt(netlist, os.path.join(wd, "shunt"), corner, temp_c, vdd)
                r = dict(corner=corner, temp_c=temp_c, vdd=vdd, rise_db=fig["nf_pad_rise_db"],
                         nf_static_db=fig["nf_static_db"], **s)
                rows.append(r)
                print(f"{corner} {temp_c:g} C {vdd:g} V: c_ff = {s['c_ff']:.2f} rs_ohm = {s['rs_ohm']:.4g} "
                      f"nf_static_db = {r['nf_static_db']:.4f} nf_pad_rise_db = {r['rise_db']:.4f}")
    return rows


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    netlist = argv[1]
    if not os.path.isfile(netlist_path(netlist)):
        print(f"crossings: no netlist {netlist_path(netlist)}", file=sys.stderr)
        return 1
    work = os.path.abspath(argv[2] if len(argv) > 2 else os.path.join(ROOT, "build", "pad_crossings"))
    w = worst(run(netlist, work))
    print(f"worst: {w['corner']} {w['temp_c']:g} C {w['vdd']:g} V nf_pad_rise_db = {w['rise_db']:.4f} "
          f"(limit {pad_shunt.ROW_MAX_DB})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
