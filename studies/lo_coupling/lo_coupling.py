"""LO-to-output coupling of the quad stage's wiring, added to mixer_top's schematic at typ.

    .venv/bin/python studies/lo_coupling/lo_coupling.py [EXTRACTED] [WORKDIR]

EXTRACTED is quad_stage's netlist from `signoff extract` (default build/extracted/quad_stage.spice),
"c" or "rc": a node named NET__... counts as NET. The four wiring capacitances between LOP, LON and
OUTP, OUTN are added as capacitors inside a copy of schematics/quad_stage.spice; benches/conv.sp
runs at typ with and without them, and once with the whole extraction in place of the
reference (every coupling of the tile, LO to C1 and C2 too). A sweep of one extra capacitor from LOP, then from LON, to OUTP shows
how much imbalance moves loft_db by 3 dB, in either sense.
"""
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
for sub in ("src", "tests", "benches"):
    sys.path.insert(0, os.path.join(ROOT, sub))

from benchrun import MIXER_CELLS, run_deck  # noqa: E402
import conv_post  # noqa: E402

DECK = os.path.join(ROOT, "benches", "conv.sp")
REFERENCE = os.path.join(ROOT, "schematics", "quad_stage.spice")
LO, OUT = ("LOP", "LON"), ("OUTP", "OUTN")
SWEEP_FF = (1.0, 3.0, 10.0, 30.0, 100.0)
MOVE_MAX_DB = 3.0
_VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farad(text, where):
    m = _VALUE.match(text)
    unit = m.group(2).lower() if m else None
    if not m or unit not in _SCALE:
        raise ValueError(f"{where}: capacitance {text!r} not read")
    return float(m.group(1)) * _SCALE[unit]


def couplings(path):
    """{(lo, out): fF} summed over every capacitor between the two nets; every pair must appear."""
    found = {(lo, out): 0.0 for lo in LO for out in OUT}
    seen = set()
    for n, line in enumerate(open(path), 1):
        t = line.split()
        if not t or not t[0][0] in "Cc" or len(t) < 4:
            continue
        a, b = (x.split("__")[0] for x in t[1:3])
        for lo, out in found:
            if {a, b} == {lo, out}:
                found[(lo, out)] += farad(t[3], f"{path}:{n}") * 1e15
                seen.add((lo, out))
    missing = [f"{lo}-{out}" for lo, out in found if (lo, out) not in seen]
    if missing:
        raise ValueError(f"{path}: no capacitor between {', '.join(missing)}")
    return found


def quad_with(caps_ff, workdir):
    """A copy of the reference quad_stage with capacitors before its .ends line."""
    text = open(REFERENCE).read()
    cards = [f"Clo{k} {lo} {out} {ff:.6g}f" for k, ((lo, out), ff) in enumerate(sorted(caps_ff.items()))]
    end = ".ends quad_stage"
    if text.count(end) != 1:
        raise ValueError(f"{REFERENCE}: expected one '{end}' line")
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, "quad_stage.spice")
    with open(path, "w") as f:
        f.write(text.replace(end, "\n".join(cards + [end])))
    return path


def loft(workdir, quad):
    cells = [quad if c == "quad_stage" else c for c in MIXER_CELLS]
    run_deck(DECK, workdir, "typ", cells)
    return conv_post.figures(os.path.join(workdir, "conv.txt"))[0]["loft_db"]


def main(argv):
    extracted = os.path.abspath(argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "extracted", "quad_stage.spice"))
    work = os.path.abspath(argv[2] if len(argv) > 2 else os.path.join(ROOT, "build", "lo_coupling"))
    if not os.path.isfile(extracted):
        print(f"lo_coupling.py: no extracted netlist {extracted}", file=sys.stderr)
        return 1
    caps = couplings(extracted)
    for (lo, out), ff in sorted(caps.items()):
        print(f"c_{lo.lower()}_{out.lower()}_ff = {ff:.4f}")
    for out in OUT:
        print(f"imbalance_{out.lower()}_ff = {abs(caps[('LOP', out)] - caps[('LON', out)]):.4f}")

    base = loft(os.path.join(work, "schematic"), REFERENCE)
    drawn = loft(os.path.join(work, "drawn"), quad_with(caps, os.path.join(work, "drawn")))
    whole = loft(os.path.join(work, "extracted"), extracted)
    print(f"loft_schematic_db = {base:.3f}")
    print(f"loft_drawn_db = {drawn:.3f}")
    print(f"loft_move_db = {drawn - base:.3f}")
    print(f"loft_extracted_db = {whole:.3f}")
    for lo in LO:
        for extra in SWEEP_FF:
            more = dict(caps)
            more[(lo, "OUTP")] += extra
            wd = os.path.join(work, f"extra_{lo}_{extra:g}fF")
            print(f"loft_{lo.lower()}_outp_plus_{extra:g}ff_db = {loft(wd, quad_with(more, wd)):.3f}")
    moved = abs(drawn - base)
    print(f"row: loft move {moved:.3f} dB {'<' if moved < MOVE_MAX_DB else '>='} {MOVE_MAX_DB} dB")
    return 0 if moved < MOVE_MAX_DB else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
