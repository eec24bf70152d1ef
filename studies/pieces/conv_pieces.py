"""The conv bench with the laid-out pieces in place of their reference schematics.

    .venv/bin/python studies/pieces/conv_pieces.py [WORKDIR]

Views, each at the five corners: the schematic; gm_stage's "c" extraction with its drawn lead
resistances (studies/gm_leads/nf_leads.py puts them in); quad_stage's "c" extraction; both;
all five pieces ("five": load_filter, level_shifter and bias_gen's "c" extractions too).
The extractions are build/extracted/CELL.spice from `signoff extract signoff/mixer.toml
gm_stage quad_stage load_filter level_shifter bias_gen`; the leads are measured on
build/gds/gm_stage.gds. Prints gain_db, loft_db and vce_peak_v with the HBT that sets it, and
the tail sink QT's Vce at the operating point and its least over the record (design-review T3).
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
for sub in ("src", "tests", "benches", os.path.join("studies", "gm_leads")):
    sys.path.insert(0, os.path.join(ROOT, sub))

from benchrun import cells_with, run_deck  # noqa: E402
import conv_post  # noqa: E402
import nf_leads  # noqa: E402
from tafgrid import measure  # noqa: E402
from tafgrid.sizing.spice import CORNERS  # noqa: E402

DECK = os.path.join(ROOT, "benches", "conv.sp")
PIECES = ("gm_stage", "quad_stage", "load_filter", "level_shifter", "bias_gen")


def least_vce(path, name):
    """(operating point, least) v(c) - v(e) of the deck's vce pair `name` over the whole record."""
    names, pairs = conv_post.deck_columns(DECK)
    found = [p for p in pairs if p[0] == name]
    if len(found) != 1:
        raise measure.MeasureError(f"{DECK}: {len(found)} vce lines for {name}")
    _, c, e = found[0]
    w = measure.read_wrdata(path, names)
    vce = w[c] - w[e]
    return float(vce[0]), float(vce.min())


def main(argv):
    work = os.path.abspath(argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "conv_pieces"))
    extracted = {c: os.path.join(ROOT, "build", "extracted", f"{c}.spice") for c in PIECES}
    for path in extracted.values():
        if not os.path.isfile(path):
            print(f"conv_pieces.py: no extraction {path}", file=sys.stderr)
            return 1
    ohm = nf_leads.measured(os.path.join(ROOT, "build", "gds", "gm_stage.gds"))
    gm = nf_leads.gm_with(ohm, os.path.join(work, "gm_leads"), extracted["gm_stage"])
    views = {"schematic": {}, "gm_stage": {"gm_stage": gm}, "quad_stage": {"quad_stage": extracted["quad_stage"]},
             "both": {"gm_stage": gm, "quad_stage": extracted["quad_stage"]},
             "five": dict(extracted, gm_stage=gm)}
    for corner in CORNERS:
        for view, swap in views.items():
            cells = cells_with(swap)
            wd = os.path.join(work, corner, view)
            run_deck(DECK, wd, corner, cells)
            figs, which = conv_post.figures(os.path.join(wd, "conv.txt"))
            op, least = least_vce(os.path.join(wd, "conv.txt"), "QT")
            print(f"{corner} {view}: gain_db = {figs['gain_db']:.3f} loft_db = {figs['loft_db']:.3f} "
                  f"vce_peak_v = {figs['vce_peak_v']:.4f} ({which}) qt_vce_op_v = {op:.4f} qt_vce_least_v = {least:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
