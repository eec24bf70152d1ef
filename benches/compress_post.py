"""compress post script: p1db_dbm from the compress bench's compress.txt.

Reads $SIGNOFF_DIR/compress.txt (or the file given as the first argument) and the PWL of the
source vpow in benches/compress.sp, whose levels are the available RF powers in dBm. Each level
must hold for at least SEGMENT_MIN; its last IF period (10 ns: 24 RF and 23 LO periods) is kept.
  gain (a segment)  IF tone of V(ifp) - V(ifn) at 100 MHz over the RF tone of V(rf) at 2.4 GHz
  p1db_dbm          power at which the gain falls 1 dB below its value at -40 dBm
                    (tafgrid.measure.p1db_dbm)
  gain_ref_db       the gain at -40 dBm
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "src"))

from tafgrid import measure  # noqa: E402

DECK = os.path.join(HERE, "compress.sp")
F_RF, F_IF = 2.4e9, 0.1e9
WINDOW = 10e-9          # one IF period
SEGMENT_MIN = 12.4e-9   # the window and 2.4 ns of settling (the deck: 2.5 ns less its 1 ps step)
REF_DBM = -40.0
COLUMNS = ["rf", "ifp", "ifn", "pow"]


def deck_pwl(deck, source="vpow"):
    """(t, value) points of the PWL of `source` in the deck; '+' lines continue it."""
    text = " ".join(measure.deck_card(deck, source))
    m = re.search(r"pwl\s*\(([^()]*)\)", text, re.I)
    if not m:
        raise measure.MeasureError(f"{deck}: {source} has no pwl(...)")
    vals = [measure.spice_number(x) for x in m.group(1).split()]
    if len(vals) < 4 or len(vals) % 2:
        raise measure.MeasureError(f"{deck}: {source} pwl holds {len(vals)} numbers, not pairs")
    return list(zip(vals[0::2], vals[1::2]))


def segment_gains(path, deck=DECK):
    """[(power_dbm, gain_db)], one a plateau of vpow."""
    segs = measure.plateaus(deck_pwl(deck))
    for p, t0, t1 in segs:
        if t1 - t0 < SEGMENT_MIN * (1 - 1e-9):
            raise measure.MeasureError(f"{deck}: the {p} dBm level holds {t1 - t0:.4g} s, "
                                       f"less than {SEGMENT_MIN:.4g} s")
    w = measure.read_wrdata(path, COLUMNS)
    t = w["time"]
    out = []
    for p, t0, t1 in segs:
        rf = measure.tone(t, w["rf"], F_RF, t1 - WINDOW, t1)
        if_out = measure.tone(t, w["ifp"] - w["ifn"], F_IF, t1 - WINDOW, t1)
        out.append((p, measure.gain_db(if_out, rf)))
    return out


def figures(path, deck=DECK):
    gains = segment_gains(path, deck)
    ref = [g for p, g in gains if p == REF_DBM]
    figs = {"p1db_dbm": measure.p1db_dbm(gains, REF_DBM), "gain_ref_db": ref[0]}
    return figs, gains


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "compress.txt")

    def compute():
        figs, gains = figures(path)
        return figs, [f"segment {p:g} dBm: gain {g:.4f} dB" for p, g in gains]
    return measure.run_post("compress_post", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
