"""The probe bench with probe_mux's extraction in place of its reference schematic.

    .venv/bin/python studies/probe_mux/probe_extracted.py [EXTRACTED] [WORKDIR]

EXTRACTED is probe_mux's netlist from `signoff extract signoff/mixer.toml probe_mux` (default
build/extracted/probe_mux.spice). benches/probe.sp runs at the five corners and at sel 0 and 1,
once with the schematic and once with the extraction; the rest of mixer_top stays schematic.
Prints one line a run, loss_db and phase_deg as benches/probe_post.py reads them.
"""
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
for sub in ("src", "tests", "benches"):
    sys.path.insert(0, os.path.join(ROOT, sub))

from benchrun import MIXER_CELLS, run_deck, with_extraction  # noqa: E402
import probe_post  # noqa: E402
from tafgrid.sizing.spice import CORNERS  # noqa: E402

DECK = os.path.join(ROOT, "benches", "probe.sp")


def main(argv):
    found = with_extraction(argv, "probe_mux", "probe_extracted")
    if found is None:
        return 1
    views = {"schematic": MIXER_CELLS, "extracted": found[0]}
    work = found[1]
    for corner in CORNERS:
        for view, cells in views.items():
            for sel in (0, 1):
                wd = os.path.join(work, corner, f"{view}_sel{sel}")
                run_deck(DECK, wd, corner, cells, {"sel": sel})
                fig = probe_post.figures(os.path.join(wd, "probe.txt"))
                print(f"{corner} {view} sel {sel}: loss_db = {fig['loss_db']:.4f} phase_deg = {fig['phase_deg']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
