"""noise post script: nf_static_db, nf_core_db, nf_pad_rise_db from the noise bench.

Reads noise_top.txt and noise_core.txt in $SIGNOFF_DIR (or the folder given as the first
argument), the source resistors rrft and rrfc of benches/noise.sp, and the temperature from
$SIGNOFF_TEMP (or the second argument, degrees C). No default stands in for a missing input.
  nf_static_db    IEEE noise figure of mixer_top from its RF pad (tafgrid.measure.nf_db)
  nf_core_db      the same of mixer_core from its RF input
  nf_pad_rise_db  nf_static_db - nf_core_db
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "src"))

from tafgrid import measure  # noqa: E402

DECK = os.path.join(HERE, "noise.sp")
F_RF = 2.4e9


def source_ohms(deck, name):
    """Value of the resistor `name` in the deck, ohm; it must be a plain number."""
    tok = measure.deck_card(deck, name)
    if len(tok) != 4:
        raise measure.MeasureError(f"{deck}: '{' '.join(tok)}' is not 'NAME N1 N2 VALUE'")
    return measure.spice_number(tok[3])


def figures(folder, temp_c, deck=DECK):
    rs_top = source_ohms(deck, "rrft")
    rs_core = source_ohms(deck, "rrfc")
    if rs_top != rs_core:
        raise measure.MeasureError(f"{deck}: sources differ, rrft {rs_top} ohm, rrfc {rs_core} ohm")
    nf = {}
    for key, name in (("nf_static_db", "noise_top.txt"), ("nf_core_db", "noise_core.txt")):
        f, inoise, _ = measure.read_noise(os.path.join(folder, name))
        if abs(f - F_RF) > 1e-6 * F_RF:
            raise measure.MeasureError(f"{name}: noise at {f:.9g} Hz, expected {F_RF:.9g} Hz")
        nf[key] = measure.nf_db(inoise, rs_top, temp_c)
    nf["nf_pad_rise_db"] = nf["nf_static_db"] - nf["nf_core_db"]
    return nf


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    temp = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_TEMP")

    def compute():
        if temp is None:
            raise measure.MeasureError("no temperature: set SIGNOFF_TEMP or give it as argument 2")
        return figures(folder, measure.spice_number(temp)), []
    return measure.run_post("noise_post", compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
