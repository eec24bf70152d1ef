"""nf_static with the gm pair's drawn lead resistances added to the reference schematic.

    .venv/bin/python studies/gm_leads/nf_leads.py [GDS] [WORKDIR] [EXTRACTED]

The leads come from gm_leads.py on the tile's GDS (default build/gds/gm_stage.gds). Each goes in
as a plain resistor between the net and the devices of its side, in a copy of
schematics/gm_stage.spice, and in a copy of the tile's "c" extraction (default
build/extracted/gm_stage.spice, from `signoff extract`), which has no wire resistance.
benches/noise.sp runs at the five corners (27 C) on the schematic, the schematic with the leads,
the extraction, and the extraction with the leads.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
for sub in ("src", "tests", "benches"):
    sys.path.insert(0, os.path.join(ROOT, sub))
sys.path.insert(0, HERE)

from benchrun import MIXER_CELLS, run_deck  # noqa: E402
import gm_leads  # noqa: E402
import noise_post  # noqa: E402
from tafgrid import leads  # noqa: E402
from tafgrid.sizing.spice import CORNERS  # noqa: E402

DECK = os.path.join(ROOT, "benches", "noise.sp")
REFERENCE = os.path.join(ROOT, "schematics", "gm_stage.spice")
TEMP_C = 27.0
# lead: (side, terminal index in the npn13G2 card, net); a side's devices are the npn13G2 cards
# whose base is on the side's base net
SIDES = {"q1": "b1", "q2": "b2"}
LEADS = {"q1_base": ("q1", 2, "b1"), "q1_emitter": ("q1", 3, "e1"), "q1_collector": ("q1", 1, "C1"),
         "q2_base": ("q2", 2, "b2"), "q2_emitter": ("q2", 3, "e2"), "q2_collector": ("q2", 1, "C2")}


def measured(gds):
    c = leads.Conductors(gds, "gm_stage")
    cases = gm_leads.find(c)
    ohm = {name: c.resistance(a, b).ohm for name, (a, b) in cases.items()}
    return {"q1_base": ohm["rfin_cc"] + ohm["b1"], "q2_base": ohm["b2"], "q1_emitter": ohm["e1"],
            "q2_emitter": ohm["e2"], "q1_collector": ohm["c1"], "q2_collector": ohm["c2"]}


def gm_with(ohm, workdir, source=REFERENCE):
    """A copy of gm_stage's netlist (the reference, or an extraction with the same net names)
    with one resistor a lead, each device of the side on its far end."""
    lines = open(source).read().splitlines()
    devices = {}
    for k, line in enumerate(lines):
        t = line.split()
        words = [w for w in t if "=" not in w]
        if t and t[0][0] in "Xx" and words[-1].lower() == "npn13g2" and len(words) == 6:
            for side, base in SIDES.items():
                if words[2] == base:
                    devices.setdefault(side, []).append(k)
    cards = []
    for name, (side, index, net) in LEADS.items():
        if not devices.get(side):
            raise ValueError(f"{source}: no npn13G2 with its base on {SIDES[side]}")
        inner = f"{net}_{name}"
        for k in devices[side]:
            t = lines[k].split()
            if t[index] != net:
                raise ValueError(f"{source}: {t[0]} node {index} is {t[index]}, not {net}")
            t[index] = inner
            lines[k] = " ".join(t)
        cards.append(f"Rlead_{name} {net} {inner} {ohm[name]:.6g}")
    end = [k for k, line in enumerate(lines) if re.match(r"^\.ends\b", line)]
    if len(end) != 1:
        raise ValueError(f"{source}: expected one .ends line")
    lines[end[0]:end[0]] = cards
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, "gm_stage.spice")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def nf(workdir, corner, gm):
    cells = [gm if c == "gm_stage" else c for c in MIXER_CELLS]
    run_deck(DECK, workdir, corner, cells)
    return noise_post.figures(workdir, TEMP_C)["nf_static_db"]


def main(argv):
    gds = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "gds", "gm_stage.gds")
    work = os.path.abspath(argv[2] if len(argv) > 2 else os.path.join(ROOT, "build", "nf_leads"))
    extracted = argv[3] if len(argv) > 3 else os.path.join(ROOT, "build", "extracted", "gm_stage.spice")
    ohm = measured(gds)
    for name, value in ohm.items():
        print(f"{name}_ohm = {value:.4f}")
    views = {"leads": gm_with(ohm, os.path.join(work, "leads"))}
    if os.path.isfile(extracted):
        views["extracted"] = os.path.abspath(extracted)
        views["extracted_leads"] = gm_with(ohm, os.path.join(work, "extracted_leads"), extracted)
    else:
        print(f"nf_leads.py: no extraction {extracted}: the schematic views only", file=sys.stderr)
    for corner in CORNERS:
        plain = nf(os.path.join(work, corner, "schematic"), corner, REFERENCE)
        print(f"{corner} schematic: nf_static_db = {plain:.4f}")
        for view, gm in views.items():
            value = nf(os.path.join(work, corner, view), corner, gm)
            print(f"{corner} {view}: nf_static_db = {value:.4f} rise {value - plain:.4f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
