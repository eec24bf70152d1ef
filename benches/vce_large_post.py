"""vce_large post script: vce_peak_v from the vce_large bench's vce_large.txt.

Reads $SIGNOFF_DIR/vce_large.txt (or the file given as the first argument) and the `* vce` lines
and `wrdata` line of benches/vce_large.sp.
  vce_peak_v    largest V(c) - V(e) of every HBT pair named in the deck, at the operating point
                (t = 0) and over the kept period, 10 ns to 20 ns (one IF period after 10 ns settling)
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "src"))
sys.path.insert(0, HERE)

import conv_post  # noqa: E402
from tafgrid import measure  # noqa: E402

DECK = os.path.join(HERE, "vce_large.sp")
T0, T1 = 10e-9, 20e-9


def figures(path, deck=DECK):
    names, pairs = conv_post.deck_columns(deck)
    w = measure.read_wrdata(path, names)
    t = w["time"]
    if t[-1] < T1 - 1e-15:
        raise measure.MeasureError(f"{path}: the record ends at {t[-1] * 1e9:.3f} ns, before {T1 * 1e9:g} ns")
    keep = ((t >= T0 - 1e-15) & (t <= T1 + 1e-15)) | (t == t[0])
    kept = {k: v[keep] for k, v in w.items()}
    vce, which = measure.vce_peak(kept, pairs)
    return {"vce_peak_v": vce}, which


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "vce_large.txt")

    def compute():
        figs, which = figures(path)
        return figs, [f"vce_peak at {which}"]
    return measure.run_post("vce_large_post", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
