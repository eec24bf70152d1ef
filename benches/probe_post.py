"""probe post script: loss_db and phase_deg of V(PROBE)/V(selected output) at 100 MHz.

Reads probe.txt in $SIGNOFF_DIR (or the file given as the first argument), written by
benches/probe.sp: h_sel, h_ifp, h_ifn, three columns each (f, real, imaginary), one row.
  loss_db    -20 log10 |h_sel|; 99 when h_sel's phase lies more than 30 degrees from 0, so an
             inverted or stuck select fails (tafgrid.measure.probe_loss, design-review F5)
  phase_deg  phase of h_sel
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "src"))

from tafgrid import measure  # noqa: E402

F_IF = 100e6


def figures(path):
    ac = measure.read_ac(path, ["h_sel", "h_ifp", "h_ifn"])
    if len(ac["freq"]) != 1 or abs(ac["freq"][0] - F_IF) > 1e-6 * F_IF:
        raise measure.MeasureError(f"{path}: frequencies {list(ac['freq'])} Hz, expected one at {F_IF:.9g}")
    loss, phase = measure.probe_loss(ac["h_sel"][0])
    return {"loss_db": loss, "phase_deg": phase}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "probe.txt")
    return measure.run_post("probe_post", lambda: (figures(path), []))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
