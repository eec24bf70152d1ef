"""nf_pad_rise with rf_pad's extraction, and the capacitance at the pad that the row allows.

    .venv/bin/python studies/pad_budget/pad_noise.py [EXTRACTED] [WORKDIR]

EXTRACTED is rf_pad's extraction with wire resistance from `make extract`, the one signoff
signs off (default build/extracted_r/typ/rf_pad.spice). benches/noise.sp runs at the five corners
three ways: the reference schematic of rf_pad, its extraction, and the extraction with an added
capacitor from the pad to ground (CX_FF). The last writes a copy of the deck with one line after the xdut card.
A fourth way puts a plain capacitor of the schematic's junction (designs/sizes.toml [rf_pad]
junction_ff) in place of the diodes, to part the diodes' capacitance from the rest of their effect.
Prints one line a run and the added capacitance at which nf_pad_rise_db reaches the row's
0.5 dB, interpolated at each corner.
"""
import os
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "src"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from benchrun import MIXER_CELLS, run_deck, with_extraction  # noqa: E402
import noise_post  # noqa: E402
from tafgrid.sizing.spice import CORNERS  # noqa: E402

DECK = os.path.join(ROOT, "benches", "noise.sp")
TEMP_C = 27.0
ROW_MAX_DB = 0.5
CX_FF = (0, 50, 100, 200, 300, 400, 500, 600)
SIZES = os.path.join(ROOT, "designs", "sizes.toml")
EXTRACTED = os.path.join(ROOT, "build", "extracted_r", "typ", "rf_pad.spice")


def junction_ff(path=SIZES):
    """[rf_pad] junction_ff of the sizes file, fF."""
    try:
        with open(path, "rb") as f:
            value = tomllib.load(f)["rf_pad"]["junction_ff"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as exc:
        raise RuntimeError(f"{path}: no [rf_pad] junction_ff ({exc})") from exc
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1e4:
        raise RuntimeError(f"{path}: [rf_pad] junction_ff = {value!r} is not a capacitance in fF")
    return float(value)


def deck_with_cap(workdir, cx_ff):
    """noise.sp with `cpadx rft 0 <cx>f` after the mixer_top card."""
    lines = open(DECK).read().splitlines()
    at = [i for i, l in enumerate(lines) if l.split()[:1] == ["xdut"]]
    if len(at) != 1 or "rft" not in lines[at[0]].split():
        raise RuntimeError(f"{DECK}: expected one xdut card on net rft")
    lines.insert(at[0] + 1, f"cpadx rft 0 {cx_ff}f")
    path = os.path.join(workdir, f"noise_cx{cx_ff}.sp")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def capacitor_pad(workdir, cj_ff):
    path = os.path.join(workdir, "rf_pad_capacitor.spice")
    with open(path, "w") as f:
        f.write(f"* rf_pad as its junction capacitance alone\n.subckt rf_pad PAD VCC VSS\n"
                f"cj PAD VSS {cj_ff}f\n.ends rf_pad\n")
    return path


def rise(deck, workdir, corner, cells):
    run_deck(deck, workdir, corner, cells)
    return noise_post.figures(workdir, TEMP_C)


def crossing(points, limit):
    """Added capacitance where the rise first meets limit, by straight lines between the points;
    None where no two neighbouring points straddle it."""
    for (c0, r0), (c1, r1) in zip(points, points[1:]):
        if min(r0, r1) <= limit <= max(r0, r1) and r0 != r1:
            return c0 + (limit - r0) * (c1 - c0) / (r1 - r0)
    return None


def limit_text(points, limit):
    """Where the rise meets limit, for the printed line."""
    cross = crossing(points, limit)
    if cross is not None:
        return f"{cross:.1f}"
    if points[0][1] > limit:
        return f"none, over {limit} dB with nothing added"
    return f"beyond {points[-1][0]} fF"


def main(argv):
    found = with_extraction(argv if len(argv) > 1 else [argv[0], EXTRACTED], "rf_pad", "pad_budget")
    if found is None:
        return 1
    cells_x, work = found
    cj_ff = junction_ff()
    for corner in CORNERS:
        wd = os.path.join(work, corner)
        os.makedirs(wd, exist_ok=True)
        sch = rise(DECK, os.path.join(wd, "schematic"), corner, MIXER_CELLS)
        print(f"{corner} schematic: nf_static_db = {sch['nf_static_db']:.4f} nf_pad_rise_db = {sch['nf_pad_rise_db']:.4f}")
        cap = rise(DECK, os.path.join(wd, "capacitor"), corner,
                   [capacitor_pad(wd, cj_ff) if c == "rf_pad" else c for c in MIXER_CELLS])
        print(f"{corner} capacitor {cj_ff} fF: nf_static_db = {cap['nf_static_db']:.4f} "
              f"nf_pad_rise_db = {cap['nf_pad_rise_db']:.4f}")
        points = []
        for cx in CX_FF:
            deck = DECK if cx == 0 else deck_with_cap(wd, cx)
            fig = rise(deck, os.path.join(wd, f"extracted_cx{cx}"), corner, cells_x)
            points.append((cx, fig["nf_pad_rise_db"]))
            print(f"{corner} extracted + {cx} fF: nf_static_db = {fig['nf_static_db']:.4f} "
                  f"nf_pad_rise_db = {fig['nf_pad_rise_db']:.4f}")
        print(f"{corner} added_ff_at_limit = {limit_text(points, ROW_MAX_DB)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
