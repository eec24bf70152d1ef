"""studies/pad_budget/pad_noise.py: the crossing it interpolates and the deck copy it writes."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "studies", "pad_budget"))

import pad_noise  # noqa: E402


def test_crossing_between_two_points():
    assert pad_noise.crossing([(0, 0.3), (100, 0.4), (200, 0.6)], 0.5) == pytest.approx(150.0)


def test_crossing_just_past_the_last_point_is_none():
    assert pad_noise.crossing([(0, 0.3), (100, 0.4999)], 0.5) is None
    assert pad_noise.crossing([(0, 0.3), (100, 0.5)], 0.5) == pytest.approx(100.0)


def test_crossing_on_a_falling_curve():
    assert pad_noise.crossing([(0, 0.7), (100, 0.5), (200, 0.3)], 0.6) == pytest.approx(50.0)


def test_crossing_at_the_first_point():
    assert pad_noise.crossing([(0, 0.5), (100, 0.7)], 0.5) == pytest.approx(0.0)


def test_deck_copy_adds_one_capacitor_on_the_pad(tmp_path):
    path = pad_noise.deck_with_cap(str(tmp_path), 50)
    added = [l for l in open(path).read().splitlines() if l.startswith("cpadx")]
    assert added == ["cpadx rft 0 50f"]
    base = open(pad_noise.DECK).read().splitlines()
    assert len(open(path).read().splitlines()) == len(base) + 1


def test_deck_without_the_mixer_card_stops(tmp_path, monkeypatch):
    deck = tmp_path / "bad.sp"
    deck.write_text("title\nxcore rfc lopc lonc ifpc ifnc vcc 0 mixer_core\n.end\n")
    monkeypatch.setattr(pad_noise, "DECK", str(deck))
    with pytest.raises(RuntimeError, match="xdut"):
        pad_noise.deck_with_cap(str(tmp_path), 50)


def test_missing_extraction_fails(tmp_path, capsys):
    assert pad_noise.main(["pad_noise.py", str(tmp_path / "absent.spice"), str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_probe_study_missing_extraction_fails(tmp_path, capsys):
    sys.path.insert(0, os.path.join(ROOT, "studies", "probe_mux"))
    import probe_extracted
    assert probe_extracted.main(["probe_extracted.py", str(tmp_path / "absent.spice"), str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_extraction_takes_the_cell_place(tmp_path):
    from benchrun import MIXER_CELLS, with_extraction
    path = tmp_path / "rf_pad.spice"
    path.write_text("* extracted\n")
    cells, work = with_extraction(["s.py", str(path), str(tmp_path / "w")], "rf_pad", "unused")
    assert cells == [str(path) if c == "rf_pad" else c for c in MIXER_CELLS]
    assert work == str(tmp_path / "w")


def test_a_swap_of_no_mixer_cell_stops():
    from benchrun import cells_with
    with pytest.raises(ValueError, match="not mixer cells: nocell"):
        cells_with({"nocell": "x.spice"})
