"""conv post script: gain_db, gain_base_db, loft_db, vce_peak_v from the conv bench's conv.txt.

Reads $SIGNOFF_DIR/conv.txt (or the file given as the first argument) and the `* vce` lines and
`wrdata` line of benches/conv.sp. Window: 5 ns to 15 ns, one IF period (23 LO periods, 24 RF
periods); vce_peak_v also takes the operating point (t = 0).
  gain_db       IF tone of V(ifp) - V(ifn) at 100 MHz over the RF tone of V(rf) at 2.4 GHz
  gain_base_db  IF tone of V(outp) - V(outn) at the loads over the RF tone at Q1's base (b1)
  loft_db       IF tone over the 2.3 GHz line, both in V(ifp) - V(ifn)
  vce_peak_v    largest V(c) - V(e) of every HBT pair named in the deck
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "src"))

from tafgrid import measure  # noqa: E402

DECK = os.path.join(HERE, "conv.sp")
F_RF, F_LO, F_IF = 2.4e9, 2.3e9, 0.1e9
T0, T1 = 5e-9, 15e-9


def deck_columns(deck):
    """(wrdata vector names, vce pairs) from the deck's text."""
    text = open(deck).read()
    wr = [l for l in text.splitlines() if l.strip().startswith("wrdata ")]
    if len(wr) != 1:
        raise measure.MeasureError(f"{deck}: {len(wr)} wrdata lines, expected 1")
    vectors = wr[0].split()[2:]
    names = []
    for v in vectors:
        m = re.fullmatch(r"v\(([^()]+)\)", v)
        if not m:
            raise measure.MeasureError(f"{deck}: wrdata vector {v!r} is not v(node)")
        names.append(m.group(1).lower())
    pairs = []
    for l in text.splitlines():
        m = re.match(r"^\*\s*vce\s+(\S+)\s+(\S+)\s+(\S+)\s*$", l)
        if m:
            pairs.append((m.group(1), m.group(2).lower(), m.group(3).lower()))
    if not pairs:
        raise measure.MeasureError(f"{deck}: no '* vce' lines")
    for name, c, e in pairs:
        for node in (c, e):
            if node not in names:
                raise measure.MeasureError(f"{deck}: vce {name}: {node} is not written by wrdata")
    return names, pairs


def figures(path, deck=DECK):
    names, pairs = deck_columns(deck)
    w = measure.read_wrdata(path, names)
    t = w["time"]

    def tone(node_p, node_n, f):
        v = w[node_p] - (w[node_n] if node_n else 0)
        return measure.tone(t, v, f, T0, T1)

    rf = tone("rf", None, F_RF)
    b1 = tone("xdut.xcore.xgm.b1", None, F_RF)
    if_out = tone("ifp", "ifn", F_IF)
    lo_out = tone("ifp", "ifn", F_LO)
    if_load = tone("xdut.xcore.outp", "xdut.xcore.outn", F_IF)
    keep = (t >= T0 - 1e-15) | (t == t[0])
    kept = {k: v[keep] for k, v in w.items()}
    vce, which = measure.vce_peak(kept, pairs)
    return {
        "gain_db": measure.gain_db(if_out, rf),
        "gain_base_db": measure.gain_db(if_load, b1),
        "loft_db": measure.loft_db(if_out, lo_out),
        "vce_peak_v": vce,
    }, which


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "conv.txt")

    def compute():
        figs, which = figures(path)
        return figs, [f"vce_peak at {which}"]
    return measure.run_post("conv_post", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
