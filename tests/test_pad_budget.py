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


# pad_noise: junction from the sizes file, the limit line

def _sizes(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return str(path)


def test_junction_is_read_from_the_sizes_file(tmp_path):
    import tomllib
    with open(pad_noise.SIZES, "rb") as f:
        assert pad_noise.junction_ff() == tomllib.load(f)["rf_pad"]["junction_ff"]
    assert pad_noise.junction_ff(_sizes(tmp_path, "[rf_pad]\njunction_ff = 61.5\n")) == 61.5


@pytest.mark.parametrize("text", ["[rf_pad]\ndn_ff = 32.97\n", "[probe_mux]\njunction_ff = 1.0\n",
                                  "[rf_pad\njunction_ff = 49.89\n", "[rf_pad]\njunction_ff = \"49.89\"\n",
                                  "[rf_pad]\njunction_ff = true\n", "[rf_pad]\njunction_ff = 0.0\n",
                                  "[rf_pad]\njunction_ff = 10000.0\n", "[rf_pad]\njunction_ff = nan\n"])
def test_a_missing_or_garbled_junction_stops(tmp_path, text):
    with pytest.raises(RuntimeError, match="junction_ff"):
        pad_noise.junction_ff(_sizes(tmp_path, text))


def test_junction_just_inside_its_bounds(tmp_path):
    assert pad_noise.junction_ff(_sizes(tmp_path, "[rf_pad]\njunction_ff = 0.001\n")) == 0.001
    assert pad_noise.junction_ff(_sizes(tmp_path, "[rf_pad]\njunction_ff = 9999.9\n")) == 9999.9


def test_a_missing_sizes_file_stops(tmp_path):
    with pytest.raises(RuntimeError, match="junction_ff"):
        pad_noise.junction_ff(str(tmp_path / "absent.toml"))


def test_limit_line():
    assert pad_noise.limit_text([(0, 0.3), (100, 0.7)], 0.5) == "50.0"
    assert pad_noise.limit_text([(0, 0.5001), (100, 0.7)], 0.5) == "none, over 0.5 dB with nothing added"
    assert pad_noise.limit_text([(0, 0.3), (600, 0.4999)], 0.5) == "beyond 600 fF"


def test_default_extraction_is_the_one_with_wire_resistance(tmp_path, monkeypatch, capsys):
    assert pad_noise.EXTRACTED.endswith(os.path.join("build", "extracted_r", "typ", "rf_pad.spice"))
    monkeypatch.setattr(pad_noise, "EXTRACTED", str(tmp_path / "absent.spice"))
    assert pad_noise.main(["pad_noise.py"]) == 1
    assert "absent.spice" in capsys.readouterr().err


# pad_shunt: the pad's admittance, the fits, the limits

import math  # noqa: E402

import pad_shunt  # noqa: E402
from pad_shunt import ShuntError  # noqa: E402

COEF = (1e-6, 83.0, 2.5, 1640.0)     # the shape of the typical corner's fit


def _admittance_file(path, freqs, currents):
    path.write_text("".join(f"{f:.9e} {i.real:.12e} {i.imag:.12e}\n" for f, i in zip(freqs, currents)))
    return str(path)


def test_admittance_is_minus_the_source_current(tmp_path):
    path = _admittance_file(tmp_path / "y.txt", [2.4e9], [complex(-1e-6, -7.5e-4)])
    assert pad_shunt.admittance(path, 2.4e9) == pytest.approx(complex(1e-6, 7.5e-4))


def test_admittance_at_another_frequency_or_two_points_stops(tmp_path):
    with pytest.raises(ShuntError, match="one point"):
        pad_shunt.admittance(_admittance_file(tmp_path / "a.txt", [2.5e9], [1j]), 2.4e9)
    with pytest.raises(ShuntError, match="one point"):
        pad_shunt.admittance(_admittance_file(tmp_path / "b.txt", [2.4e9, 2.4e9], [1j, 1j]), 2.4e9)


def test_admittance_missing_or_garbled_stops(tmp_path):
    from tafgrid.measure import MeasureError
    with pytest.raises(MeasureError):
        pad_shunt.admittance(str(tmp_path / "absent.txt"), 2.4e9)
    bad = tmp_path / "bad.txt"
    bad.write_text("2.4e9 nope 1e-4\n")
    with pytest.raises(MeasureError):
        pad_shunt.admittance(str(bad), 2.4e9)


def test_series_branch_is_read_back():
    g, b = pad_shunt.branch(100.0, 200.0)
    y_low = 1 / (100.0 + 1 / (1j * 2 * math.pi * pad_shunt.F_LOW * 200e-15))
    s = pad_shunt.shunt_figures(complex(g, b), y_low)
    assert s["rs_ohm"] == pytest.approx(100.0)
    assert s["c_ff"] == pytest.approx(200.0, rel=1e-6)
    assert (s["g"], s["b"]) == (g, b)


def test_open_pad_has_no_branch():
    assert pad_shunt.shunt_figures(0j, 0j) == {"g": 0.0, "b": 0.0, "c_ff": 0.0, "rs_ohm": 0.0}


@pytest.mark.parametrize("y_rf, y_low", [(complex(1e-6, -1e-4), 1e-9j), (complex(-1e-6, 1e-4), 1e-9j),
                                         (complex(1e-6, 1e-4), -1e-9j), (complex(math.nan, 1e-4), 1e-9j),
                                         (1e-4, 1e-9j)])
def test_an_active_inductive_or_garbled_admittance_stops(y_rf, y_low):
    with pytest.raises(ShuntError):
        pad_shunt.shunt_figures(y_rf, y_low)


def test_ideal_pads(tmp_path):
    text = open(pad_shunt.ideal_pad(str(tmp_path), "rc", 1000, 125)).read().splitlines()
    assert text[1:] == [".subckt rf_pad PAD VCC VSS", "rs PAD mid 1000", "cj mid VSS 125f", ".ends rf_pad"]
    assert "rs PAD VSS 50" in open(pad_shunt.ideal_pad(str(tmp_path), "r", 50, None)).read()
    assert "cj PAD VSS 10f" in open(pad_shunt.ideal_pad(str(tmp_path), "c", None, 10)).read()
    with pytest.raises(ShuntError):
        pad_shunt.ideal_pad(str(tmp_path), "bad", 0, 10)


def test_measured_shunt_of_a_known_branch(tmp_path):
    path = pad_shunt.ideal_pad(str(tmp_path), "rc", 1000, 125)
    s = pad_shunt.measure_shunt(path, str(tmp_path / "run"))
    assert s["rs_ohm"] == pytest.approx(1000.0, rel=1e-6)
    assert s["c_ff"] == pytest.approx(125.0, rel=1e-4)


def _runs(coef, points):
    return [{"label": f"p{k}", "g": g, "b": b, "rise_db": pad_shunt.two_port_rise(coef, g, b)}
            for k, (g, b) in enumerate(points)]


POINTS = [(0, 0), (0, 3e-3), (0, 9e-3), (1e-3, 0), (2e-4, 0), (7.8e-4, 4.1e-4)]


def test_two_port_fit_returns_its_coefficients():
    assert pad_shunt.fit_two_port(_runs(COEF, POINTS)) == pytest.approx(COEF, rel=1e-6)


def test_two_port_fit_needs_four_parted_runs():
    with pytest.raises(ShuntError, match="at least 4"):
        pad_shunt.fit_two_port(_runs(COEF, POINTS[:3]))
    with pytest.raises(ShuntError, match="part"):
        pad_shunt.fit_two_port(_runs(COEF, [(0, 0), (0, 1e-3), (0, 2e-3), (0, 3e-3)]))
    bad = _runs(COEF, POINTS)
    bad[2]["rise_db"] = math.nan
    with pytest.raises(ShuntError, match="rise_db"):
        pad_shunt.fit_two_port(bad)
    del bad[2]["rise_db"]
    with pytest.raises(ShuntError, match="rise_db"):
        pad_shunt.fit_two_port(bad)


def test_two_port_rise_without_a_noise_figure_stops():
    with pytest.raises(ShuntError):
        pad_shunt.two_port_rise((-1.0, 0, 0, 1.0), 0, 0)


def test_simple_fit_returns_its_coefficients():
    rows = []
    for c, rs in ((50, 3.4), (200, 0.9), (400, 0.4), (125, 950)):
        rows.append({"c_ff": c, "rs_ohm": rs, "rise_db": pad_shunt.simple_rise((9e-4, 45.0), c, rs)})
    assert pad_shunt.fit_simple(rows) == pytest.approx((9e-4, 45.0))
    with pytest.raises(ShuntError, match="at least 2"):
        pad_shunt.fit_simple(rows[:1])
    with pytest.raises(ShuntError, match="part"):
        pad_shunt.fit_simple([{"c_ff": 100, "rs_ohm": 0, "rise_db": 0.1}, {"c_ff": 200, "rs_ohm": 0, "rise_db": 0.2}])


def test_noise_parameters_come_back():
    fmin, rn, gopt, bopt, gs, t = 1.4, 100.0, 1.8e-3, -7.8e-4, 0.02, (27 + 273.15) / 290
    f0 = fmin + rn * ((gs - gopt) ** 2 + bopt ** 2) / gs
    coef = (0.0, (t + fmin - 1 + 2 * rn * (gs - gopt)) / (gs * f0), -2 * rn * bopt / (gs * f0), rn / (gs * f0))
    got = pad_shunt.noise_parameters(coef, 10 * math.log10(f0), 27.0, gs)
    assert got == pytest.approx((10 * math.log10(fmin), rn, gopt, bopt), rel=1e-6)


def test_noise_parameters_that_no_two_port_has_stop():
    with pytest.raises(ShuntError, match="no real Gopt"):
        pad_shunt.noise_parameters((0.0, 500.0, 0.0, 1000.0), 5.0)
    with pytest.raises(ShuntError, match="must be > 0"):
        pad_shunt.noise_parameters((0.0, 83.0, 2.5, 0.0), 5.0)


def test_axis_limits_just_past():
    g = pad_shunt.axis_at_limit(COEF, "g")
    assert pad_shunt.two_port_rise(COEF, g * (1 - 1e-6), 0) < 0.5 < pad_shunt.two_port_rise(COEF, g * (1 + 1e-6), 0)
    b = pad_shunt.axis_at_limit(COEF, "b")
    assert pad_shunt.two_port_rise(COEF, 0, b * (1 - 1e-6)) < 0.5 < pad_shunt.two_port_rise(COEF, 0, b * (1 + 1e-6))
    assert pad_shunt.axis_at_limit((0.0, -1.0, -1.0, 0.0), "g") is None
    with pytest.raises(ShuntError):
        pad_shunt.axis_at_limit(COEF, "c")


def test_capacitance_at_the_limit_just_past():
    for rs in (0.0, 3.4, 300.0):
        c = pad_shunt.c_at_limit(COEF, rs)
        below = pad_shunt.two_port_rise(COEF, *pad_shunt.branch(rs, c - 1e-3))
        above = pad_shunt.two_port_rise(COEF, *pad_shunt.branch(rs, c + 1e-3))
        assert below < 0.5 < above
    # through more than 1 / G at the limit no capacitance gets there
    g = pad_shunt.axis_at_limit(COEF, "g")
    assert pad_shunt.c_at_limit(COEF, 1.05 / g) is None
    with pytest.raises(ShuntError):
        pad_shunt.c_at_limit(COEF, -1.0)


def test_worst_picks_the_larger_in_either_order():
    a, b = {"label": "a", "rise_db": 0.31}, {"label": "b", "rise_db": 0.42}
    assert pad_shunt.worst([a, b]) is b
    assert pad_shunt.worst([b, a]) is b
    c = {"label": "c", "rise_db": 0.42}
    assert pad_shunt.worst([b, c]) is b


def test_worst_of_nothing_or_garbled_stops():
    with pytest.raises(ShuntError):
        pad_shunt.worst([])
    with pytest.raises(ShuntError):
        pad_shunt.worst([{"rise_db": 0.1}, {"rise_db": math.nan}])
    with pytest.raises(ShuntError):
        pad_shunt.worst([{"rise_db": 0.1}, {"rise_db": "0.2"}])


def test_netlist_arguments(tmp_path):
    net = tmp_path / "pad.spice"
    net.write_text("* pad\n")
    assert pad_shunt.parse_netlists([f"x={net}", "design=rf_pad"]) == [("x", str(net)), ("design", "rf_pad")]
    for bad in ([str(net)], ["x="], [f"x={tmp_path / 'absent.spice'}"], [f"x={net}", f"x={net}"]):
        with pytest.raises(ShuntError):
            pad_shunt.parse_netlists(bad)
    assert pad_shunt.main(["pad_shunt.py", str(tmp_path), f"x={tmp_path / 'absent.spice'}"]) == 1


# crossings: the deck at a temperature and supply

import crossings  # noqa: E402


def test_deck_at_a_temperature_and_supply(tmp_path):
    path = crossings.deck_at(str(tmp_path), 125.0, 3.6)
    lines = open(path).read().splitlines()
    base = open(crossings.DECK).read().splitlines()
    assert [l for l in lines if l not in base] == [".param vdd=3.6", ".temp 125"]
    assert [l for l in base if l not in lines] == [".param vdd=3.3"]
    assert len(lines) == len(base) + 1


def test_deck_temperature_just_past_the_models_range(tmp_path):
    crossings.deck_at(str(tmp_path), -40.0, 3.0)
    crossings.deck_at(str(tmp_path), 125.0, 3.0)
    for t in (-40.1, 125.1):
        with pytest.raises(ShuntError, match="outside"):
            crossings.deck_at(str(tmp_path), t, 3.0)


def test_deck_supply_just_past_zero(tmp_path):
    crossings.deck_at(str(tmp_path), 27.0, 0.001)
    with pytest.raises(ShuntError, match="vdd"):
        crossings.deck_at(str(tmp_path), 27.0, 0.0)
    for bad in (math.nan, "3.3", True):
        with pytest.raises(ShuntError):
            crossings.deck_at(str(tmp_path), 27.0, bad)


@pytest.mark.parametrize("body", ["vcc vcc 0 3.3\n", ".param vdd=3.3\n.param vdd=3.0\n",
                                  ".param vdd=3.3\n.temp 85\n", ".param vdd=3.3\n.options temp=85\n"])
def test_deck_without_one_supply_line_or_with_its_own_temperature_stops(tmp_path, body):
    deck = tmp_path / "bad.sp"
    deck.write_text("title\n" + body + ".end\n")
    with pytest.raises(ShuntError):
        crossings.deck_at(str(tmp_path), 27.0, 3.3, str(deck))


def test_crossings_missing_netlist_fails(tmp_path, capsys):
    assert crossings.main(["crossings.py", str(tmp_path / "absent.spice"), str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


# esd_cells: Magic's capacitors on PAD

import esd_cells  # noqa: E402


def test_capacitors_on_pad(tmp_path):
    net = tmp_path / "cell.spice"
    net.write_text(".subckt x PAD VDD\nC0 PAD VDD 9.89927f\nC1 sub PAD 4.5152f\nC2 VDD sub 10.713f\n"
                   "C3 PAD VDD 0.1f\n.ends\n")
    caps = esd_cells.capacitors(str(net), "x")
    assert esd_cells.on_pad(caps) == pytest.approx({"VDD": 9.99927, "sub": 4.5152})


@pytest.mark.parametrize("text", [".subckt x PAD VDD\nC0 PAD VDD\n.ends\n",
                                  ".subckt x PAD VDD\nC0 PAD VDD lots\n.ends\n",
                                  ".subckt x PAD VDD\nC0 PAD VDD 1f\n"])
def test_capacitors_garbled_stop(tmp_path, text):
    bad = tmp_path / "bad.spice"
    bad.write_text(text)
    with pytest.raises(esd_cells.CellError):
        esd_cells.capacitors(str(bad), "x")


def test_capacitors_none_on_pad_or_missing_stop(tmp_path):
    with pytest.raises(esd_cells.CellError, match="no capacitor on PAD"):
        esd_cells.on_pad([("VDD", "sub", 10.0)])
    with pytest.raises(esd_cells.CellError, match="not readable"):
        esd_cells.capacitors(str(tmp_path / "absent.spice"), "x")


def test_a_failed_magic_run_stops(tmp_path, monkeypatch):
    import subprocess
    monkeypatch.setattr(esd_cells, "write_gds", lambda model, path: None)
    monkeypatch.setattr(subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 0, "", ""))
    with pytest.raises(esd_cells.CellError, match="magic failed"):
        esd_cells.magic_c("diodevdd_2kv", str(tmp_path))
