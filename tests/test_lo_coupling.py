"""studies/lo_coupling: the LO-to-output capacitances read from an extraction, and the deck."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "studies", "lo_coupling"))
CASES = os.path.join(os.path.dirname(__file__), "cases", "lo_coupling")

import lo_coupling  # noqa: E402


def test_couplings_sum_parallel_pieces_and_both_orders():
    c = lo_coupling.couplings(os.path.join(CASES, "four.spice"))
    assert c[("LOP", "OUTP")] == pytest.approx(0.25)
    assert c[("LON", "OUTP")] == pytest.approx(0.25)
    assert c[("LOP", "OUTN")] == pytest.approx(0.20)
    assert c[("LON", "OUTN")] == pytest.approx(0.30)


def test_a_missing_pair_fails():
    with pytest.raises(ValueError, match="no capacitor between LON-OUTN"):
        lo_coupling.couplings(os.path.join(CASES, "missing.spice"))


def test_a_garbled_value_fails():
    with pytest.raises(ValueError, match=r"garbled.spice:6: capacitance '2.0q' not read"):
        lo_coupling.couplings(os.path.join(CASES, "garbled.spice"))


def test_capacitors_go_inside_the_quad(tmp_path):
    path = lo_coupling.quad_with({("LOP", "OUTP"): 1.5, ("LON", "OUTP"): 2.0}, str(tmp_path))
    text = open(path).read()
    body = text[text.index(".subckt quad_stage"):text.index(".ends quad_stage")]
    assert "Clo0 LON OUTP 2f" in body and "Clo1 LOP OUTP 1.5f" in body


def test_an_imbalance_moves_loft_in_the_deck(tmp_path):
    """Sense check on the bench itself: 100 fF from LON to OUTP alone lowers loft_db by more than
    3 dB (a larger LO line, a smaller figure), so the capacitors reach the circuit."""
    base = lo_coupling.loft(str(tmp_path / "a"), lo_coupling.REFERENCE)
    more = lo_coupling.loft(str(tmp_path / "b"),
                            lo_coupling.quad_with({("LON", "OUTP"): 100.0}, str(tmp_path / "b")))
    assert base - more > 3.0
