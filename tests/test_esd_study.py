"""studies/esd/esd_path.py: hand figures against ngspice, wire resistance, and bad input."""
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "studies", "esd"))

import esd_path  # noqa: E402
from tafgrid import measure  # noqa: E402

# an extraction's form, with wires chosen so that each path's resistance is known: PAD 1 ohm;
# VCC 0.5 ohm to diodevdd; VSS two 0.5 ohm routes in parallel to diodevss
EXTRACTED = """* rf_pad, extraction's form
.subckt rf_pad PAD VCC VSS
XESD1 VCC__1 PAD__1 VSS__1 diodevdd_2kv
XESD2 VCC__2 PAD__1 VSS__2 diodevss_2kv
Rw0 PAD PAD__1 1.0
Rw1 VCC VCC__1 0.5
Rw2 VCC__1 VCC__2 2.0
Rw3 VSS VSS__1 0.25
Rw4 VSS__1 VSS__2 0.25
Rw5 VSS VSS__2 0.5
.ends rf_pad
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("view, netlist", [("schematic", esd_path.SCHEMATIC), ("antenna", esd_path.ANTENNA)])
def test_hand_figures_meet_ngspice_in_the_forward_cases(tmp_path, view, netlist):
    sim = esd_path.run_view(netlist, str(tmp_path / view))
    hand = esd_path.hand_figures(esd_path.forward_paths(netlist))
    assert set(hand) == {"vcc_plus", "vss_minus"}
    for case, volts in hand.items():
        assert esd_path.within(volts, sim[case]), (view, case, volts, sim[case])
    assert hand["vcc_plus"] > 0 > hand["vss_minus"]


def test_hand_figures_add_the_extraction_wires(tmp_path):
    netlist = write(tmp_path, "rf_pad.spice", EXTRACTED)
    paths = esd_path.forward_paths(netlist)
    assert paths["vcc_plus"][1] == pytest.approx(1.5)
    assert paths["vss_minus"][1] == pytest.approx(1.25)
    sim = esd_path.run_view(netlist, str(tmp_path / "run"))
    hand = esd_path.hand_figures(paths)
    for case in hand:
        assert esd_path.within(hand[case], sim[case]), (case, hand[case], sim[case])


def test_hand_figure_without_the_knee_misses_the_esd_diodes():
    """Leaving ikf out moves diodevdd's figure by 3.8e-3 and diodevss's by 1.6e-2 of itself."""
    paths = esd_path.forward_paths(esd_path.SCHEMATIC)
    with_knee = esd_path.hand_figures(paths)
    for branches, _ in paths.values():
        for b in branches:
            b.knee = 0.0
    without = esd_path.hand_figures(paths)
    for case in with_knee:
        assert not esd_path.within(without[case], with_knee[case]), case


def test_antenna_hand_figure_is_the_review_figure():
    hand = esd_path.hand_figures(esd_path.forward_paths(esd_path.ANTENNA))
    assert hand["vss_minus"] == pytest.approx(-4045, abs=1)


def test_gap_just_inside_and_just_past_the_tolerance():
    tol = esd_path.HAND_TOL
    for sim in (12.0, -8.0):
        assert esd_path.within(sim * (1 + 0.99 * tol), sim)
        assert esd_path.within(sim * (1 - 0.99 * tol), sim)
        assert not esd_path.within(sim * (1 + 1.01 * tol), sim)
        assert not esd_path.within(sim * (1 - 1.01 * tol), sim)


def test_a_factor_of_two_or_a_swapped_sense_fails():
    for sim in (12.1, -8.76):
        assert not esd_path.within(2 * sim, sim)
        assert not esd_path.within(sim / 2, sim)
        assert not esd_path.within(-sim, sim)


def test_gap_of_a_zero_simulation_fails():
    with pytest.raises(measure.MeasureError, match="0 V"):
        esd_path.gap(1.0, 0.0)


def test_worst_gap_in_both_orders():
    assert esd_path.worst({"a": 1e-4, "b": 2e-4}) == ("b", 2e-4)
    assert esd_path.worst({"b": 2e-4, "a": 1e-4}) == ("b", 2e-4)
    assert esd_path.worst({"a": 1e-4, "b": 1e-4}) == ("a", 1e-4)
    with pytest.raises(measure.MeasureError, match="no gap"):
        esd_path.worst({})


def test_wire_resistance_of_a_network():
    wires = [("A", "B", 1.0), ("B", "C", 1.0), ("A", "C", 2.0), ("D", "E", 1.0)]
    assert esd_path.wire_ohms(wires, "A", "C") == pytest.approx(1.0)
    assert esd_path.wire_ohms(wires, "C", "A") == pytest.approx(1.0)
    assert esd_path.wire_ohms(wires, "A", "A") == 0.0
    with pytest.raises(ValueError, match="no wire from A to D"):
        esd_path.wire_ohms(wires, "A", "D")


def test_two_diodes_on_a_rail_or_none_fail(tmp_path):
    two = EXTRACTED.replace("XESD2 VCC__2 PAD__1 VSS__2 diodevss_2kv", "XESD2 VCC__2 PAD__1 VSS__2 diodevdd_2kv")
    with pytest.raises(ValueError, match="more than one diode on VCC"):
        esd_path.forward_paths(write(tmp_path, "two.spice", two))
    none = EXTRACTED.replace("XESD2 VCC__2 PAD__1 VSS__2 diodevss_2kv\n", "")
    with pytest.raises(ValueError, match="no diode on VSS"):
        esd_path.forward_paths(write(tmp_path, "none.spice", none))
    with pytest.raises(ValueError, match="no .subckt rf_pad"):
        esd_path.forward_paths(write(tmp_path, "other.spice", EXTRACTED.replace("rf_pad", "pad")))


def test_missing_extraction_fails(tmp_path, capsys):
    assert esd_path.main(["esd_path.py", str(tmp_path / "absent.spice"), str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_garbled_or_missing_output_lines_fail(tmp_path):
    good = "".join(f"pad_{c} = 1.0e+01\n" for c in esd_path.CASES)
    assert esd_path.read_printed(write(tmp_path, "good.txt", good))["pad_vss_minus"] == 10.0
    with pytest.raises(measure.MeasureError, match="is not a number"):
        esd_path.read_printed(write(tmp_path, "garbled.txt", good.replace("pad_vcc_plus = 1.0e+01", "pad_vcc_plus = 1.2o")))
    with pytest.raises(measure.MeasureError, match="pad_vss_minus not printed"):
        esd_path.read_printed(write(tmp_path, "short.txt", good.replace("pad_vss_minus = 1.0e+01\n", "")))
    with pytest.raises(measure.MeasureError, match="file missing"):
        esd_path.read_printed(str(tmp_path / "absent.txt"))


def test_a_run_with_a_line_missing_exits_1(tmp_path, monkeypatch, capsys):
    def short_run(deck, folder, corner, cells):
        with open(os.path.join(folder, "esd_path.txt"), "w") as f:
            f.write("pad_vcc_plus = 12.1\npad_vcc_minus = -16.8\npad_vss_plus = 16.4\n")
    monkeypatch.setattr(esd_path, "run_deck", short_run)
    netlist = write(tmp_path, "rf_pad.spice", EXTRACTED)
    assert esd_path.main(["esd_path.py", netlist, str(tmp_path / "work")]) == 1
    assert "pad_vss_minus not printed" in capsys.readouterr().err


def test_forced_current_is_read_from_the_deck(tmp_path):
    assert esd_path.deck_amps() == pytest.approx(1.33)
    with pytest.raises(ValueError, match="no .param i_hbm"):
        esd_path.deck_amps(write(tmp_path, "deck.sp", "* title\n.param i_other=1.33\n.end\n"))
