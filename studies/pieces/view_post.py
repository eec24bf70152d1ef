"""Post script of a view's conv or compress deck (a copy of the bench's, made by views.py).

    view_post.py conv DECK [RECORD]        conv_post's figures, QT's Vce at the operating point and least
    view_post.py compress DECK [FOLDER]    compress_post's figures, QT's least Vce at the top level
    view_post.py vce_large DECK [RECORD]   vce_large_post's figure

Where QT's two devices sit on nodes of their own (five_r), each figure is the lesser of theirs.

RECORD and FOLDER default to $SIGNOFF_DIR.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
for sub in ("src", "benches"):
    sys.path.insert(0, os.path.join(ROOT, sub))

import compress_post  # noqa: E402
import conv_post  # noqa: E402
import vce_large_post  # noqa: E402
from tafgrid import measure  # noqa: E402

QT_RECORD = "compress_vce.txt"
TOP_DBM = -8.0


def least_vce(path, deck, name="QT"):
    """(operating point, least) v(c) - v(e) of the deck's vce pair `name` over the whole record;
    with pairs NAME.2, ... (its devices on nodes of their own), the least of them all."""
    names, pairs = conv_post.deck_columns(deck)
    found = [p for p in pairs if p[0] == name or p[0].startswith(name + ".")]
    if not found or [p[0] for p in found].count(name) != 1:
        raise measure.MeasureError(f"{deck}: {len(found)} vce lines for {name}")
    w = measure.read_wrdata(path, names)
    vces = [w[c] - w[e] for _, c, e in found]
    return float(min(v[0] for v in vces)), float(min(v.min() for v in vces))


def qt_columns(deck):
    """QT's collector and emitter in the deck's own record of them."""
    text = open(deck).read() if os.path.isfile(deck) else ""
    lines = [l.split() for l in text.splitlines() if l.strip().startswith(f"wrdata {QT_RECORD} ")]
    if len(lines) != 1 or len(lines[0]) < 4 or len(lines[0]) % 2:
        raise measure.MeasureError(f"{deck}: no 'wrdata {QT_RECORD} v(c) v(e) ...' line")
    names = []
    for v in lines[0][2:]:
        m = re.fullmatch(r"v\(([^()]+)\)", v)
        if not m:
            raise measure.MeasureError(f"{deck}: {QT_RECORD} vector {v!r} is not v(node)")
        names.append(m.group(1).lower())
    return names


def compress_qt(folder, deck, level=TOP_DBM):
    """QT's least Vce over the kept period (the last IF period) of the `level` dBm step."""
    found = [(t0, t1) for p, t0, t1 in measure.plateaus(compress_post.deck_pwl(deck)) if p == level]
    if len(found) != 1:
        raise measure.MeasureError(f"{deck}: {len(found)} steps at {level} dBm")
    t1 = found[0][1]
    names = qt_columns(deck)
    w = measure.read_wrdata(os.path.join(folder, QT_RECORD), names)
    keep = (w["time"] >= t1 - compress_post.WINDOW - 1e-15) & (w["time"] <= t1 + 1e-15)
    if keep.sum() < 2:
        raise measure.MeasureError(f"{folder}: no samples in the kept period of the {level} dBm step")
    return float(min((w[c] - w[e])[keep].min() for c, e in zip(names[0::2], names[1::2])))


def main(argv):
    if len(argv) < 3 or argv[1] not in ("conv", "compress", "vce_large"):
        print(__doc__, file=sys.stderr)
        return 2
    bench, deck = argv[1], argv[2]
    where = argv[3] if len(argv) > 3 else os.environ.get("SIGNOFF_DIR", ".")

    def conv():
        path = where if where.endswith(".txt") else os.path.join(where, "conv.txt")
        figs, which = conv_post.figures(path, deck)
        figs["qt_vce_op_v"], figs["qt_vce_least_v"] = least_vce(path, deck)
        return figs, [f"vce_peak at {which}"]

    def compress():
        figs, gains = compress_post.figures(os.path.join(where, "compress.txt"), deck)
        figs["qt_vce_top_v"] = compress_qt(where, deck)
        return figs, [f"segment {p:g} dBm: gain {g:.4f} dB" for p, g in gains]
    def vce_large():
        path = where if where.endswith(".txt") else os.path.join(where, "vce_large.txt")
        figs, which = vce_large_post.figures(path, deck)
        return figs, [f"vce_peak at {which}"]
    return measure.run_post(f"view_post {bench}", {"conv": conv, "compress": compress, "vce_large": vce_large}[bench])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
