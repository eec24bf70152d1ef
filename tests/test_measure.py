"""tafgrid.measure: tone amplitude and phase, window limits, wrdata reading, printed figures.

Data are made with numpy; one test runs ngspice on an ideal RC low-pass (no kit models).
"""
import cmath
import math
import subprocess

import numpy as np
import pytest

from tafgrid.measure import (MeasureError, db20, gain_db, loft_db, parse_printed, printed,
                             read_wrdata, tone, vce_peak)

DT = 5e-12
T = np.arange(2001) * DT          # 0 .. 10 ns, 5 ps step
F_LO = 2.4e9                      # 24 periods in 10 ns


def _cos(a, f, phase_deg=0.0):
    return a * np.cos(2 * np.pi * f * T + math.radians(phase_deg))


# ---- tone

def test_tone_amplitude_of_a_pure_sine():
    amp = tone(T, 0.0123 * np.sin(2 * np.pi * F_LO * T), F_LO, 0.0, 10e-9)
    assert abs(db20(abs(amp) / 0.0123)) < 0.01


def test_tone_phase():
    amp = tone(T, _cos(0.0123, F_LO, 37.0), F_LO, 0.0, 10e-9)
    assert abs(db20(abs(amp) / 0.0123)) < 0.01
    assert abs(math.degrees(cmath.phase(amp)) - 37.0) < 0.1


def test_tone_separates_two_tones():
    v = _cos(0.5, 100e6) + _cos(0.002, 2.3e9, -60.0)
    lo = tone(T, v, 100e6, 0.0, 10e-9)
    hi = tone(T, v, 2.3e9, 0.0, 10e-9)
    assert abs(db20(abs(lo) / 0.5)) < 0.01
    assert abs(db20(abs(hi) / 0.002)) < 0.01
    assert abs(math.degrees(cmath.phase(hi)) + 60.0) < 0.1


def test_tone_dc_is_the_mean():
    assert tone(T, 0.3 + _cos(0.1, F_LO), 0.0, 0.0, 10e-9) == pytest.approx(0.3, abs=1e-12)


def test_window_whole_periods_limit():
    ok = (24 + 5e-7) / F_LO
    past = (24 + 2e-6) / F_LO
    tone(T, _cos(0.01, F_LO), F_LO, 0.0, ok)
    with pytest.raises(MeasureError, match="periods"):
        tone(T, _cos(0.01, F_LO), F_LO, 0.0, past)


def test_window_of_no_whole_period_fails():
    with pytest.raises(MeasureError, match="periods"):
        tone(T, _cos(0.01, 100e6), 100e6, 0.0, 5e-9)


def test_uniform_step_limit():
    within = T.copy()
    within[1000] += 0.5e-6 * DT
    tone(within, _cos(0.01, F_LO), F_LO, 0.0, 10e-9)
    past = T.copy()
    past[1000] += 1.5e-6 * DT
    with pytest.raises(MeasureError, match="uniform"):
        tone(past, _cos(0.01, F_LO), F_LO, 0.0, 10e-9)


def test_samples_per_period_limit():
    f_ok = 499 / 10e-9             # 4.008 samples a period
    f_past = 500 / 10e-9           # 4 samples a period: not below a quarter of the sample rate
    tone(T, _cos(0.01, f_ok), f_ok, 0.0, 10e-9)
    with pytest.raises(MeasureError, match="samples a period"):
        tone(T, _cos(0.01, f_past), f_past, 0.0, 10e-9)


def test_snap_limit():
    v = 0.3 + 0 * T
    assert tone(T, v, 0.0, 0.9e-3 * DT, 10e-9) == pytest.approx(0.3)
    with pytest.raises(MeasureError, match="t0"):
        tone(T, v, 0.0, 1.1e-3 * DT, 10e-9)
    with pytest.raises(MeasureError, match="t1"):
        tone(T, v, 0.0, 0.0, 10e-9 + DT)


def test_empty_window_fails():
    with pytest.raises(MeasureError, match="no sample"):
        tone(T, 0 * T, 0.0, 5e-9, 5e-9)


def test_garbled_wave_fails():
    v = _cos(0.01, F_LO)
    v[7] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        tone(T, v, F_LO, 0.0, 10e-9)
    with pytest.raises(MeasureError, match="equal length"):
        tone(T, v[:-1], F_LO, 0.0, 10e-9)


# ---- dB figures

def test_loft_db_sense():
    def record(lo_amp):
        v = _cos(0.01, 100e6) + _cos(lo_amp, F_LO)
        return loft_db(tone(T, v, 100e6, 0.0, 10e-9), tone(T, v, F_LO, 0.0, 10e-9))
    small_lo, large_lo = record(1e-3), record(2e-3)
    assert large_lo < small_lo
    assert small_lo == pytest.approx(20.0, abs=0.01)
    assert large_lo == pytest.approx(20.0 - db20(2.0), abs=0.01)


def test_gain_db():
    assert gain_db(0.5j, -0.05) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        gain_db(0.5, 0.0)


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan"), float("inf"), "x"])
def test_db20_fails(ratio):
    with pytest.raises(MeasureError):
        db20(ratio)


# ---- vce_peak

WAVES = {"c1": np.array([1.0, 2.5, 1.0]), "e1": np.array([0.0, 1.0, 0.0]),     # peak 1.5 V
         "c2": np.array([2.0, 1.0, 3.0]), "e2": np.array([0.5, 0.0, 1.0])}     # peak 2.0 V


@pytest.mark.parametrize("pairs", [[("qa", "c1", "e1"), ("qb", "c2", "e2")],
                                   [("qb", "c2", "e2"), ("qa", "c1", "e1")]])
def test_vce_peak_picks_greater_in_both_orders(pairs):
    assert vce_peak(WAVES, pairs) == (pytest.approx(2.0), "qb")


def test_vce_peak_tie_goes_to_first():
    assert vce_peak(WAVES, [("qx", "c1", "e1"), ("qy", "c1", "e1")])[1] == "qx"


def test_vce_peak_fails():
    with pytest.raises(MeasureError, match="no pair"):
        vce_peak(WAVES, [])
    with pytest.raises(MeasureError, match="c9"):
        vce_peak(WAVES, [("qa", "c1", "e1"), ("qz", "c9", "e1")])


# ---- read_wrdata

GOOD = (" time            v(a)            time            v(b)\n"
        " 0.00000000e+00  1.00000000e+00  0.00000000e+00 -2.00000000e+00\n"
        " 5.00000000e-12  1.50000000e+00  5.00000000e-12 -2.50000000e+00\n"
        " 1.00000000e-11  2.00000000e+00  1.00000000e-11 -3.00000000e+00\n")


def _file(tmp_path, text):
    p = tmp_path / "w.dat"
    p.write_text(text)
    return str(p)


def test_read_wrdata_good(tmp_path):
    for text in (GOOD, GOOD.split("\n", 1)[1]):     # with and without the name line
        w = read_wrdata(_file(tmp_path, text), ["v(a)", "v(b)"])
        assert list(w["time"]) == [0.0, 5e-12, 1e-11]
        assert list(w["v(a)"]) == [1.0, 1.5, 2.0]
        assert list(w["v(b)"]) == [-2.0, -2.5, -3.0]


def test_read_wrdata_missing_and_empty(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(str(tmp_path / "none.dat"), ["v(a)", "v(b)"])
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(_file(tmp_path, ""), ["v(a)", "v(b)"])


@pytest.mark.parametrize("text, names, match", [
    (GOOD.replace("1.50000000e+00", "1.5x0000e+00"), ["v(a)", "v(b)"], "parse"),
    (GOOD, ["v(a)"], "columns"),
    (GOOD, ["v(a)", "v(b)", "v(c)"], "columns"),
    (GOOD.replace(" 5.00000000e-12 -2.5", " 5.00000001e-12 -2.5"), ["v(a)", "v(b)"], "x column"),
    (GOOD, ["v(a)", "v(c)"], "v\\(c\\)"),
    (GOOD.replace("1.00000000e-11", "5.00000000e-12"), ["v(a)", "v(b)"], "increasing"),
    ("\n".join(GOOD.splitlines()[:2]), ["v(a)", "v(b)"], "rows"),
])
def test_read_wrdata_fails(tmp_path, text, names, match):
    with pytest.raises(MeasureError, match=match):
        read_wrdata(_file(tmp_path, text), names)


# ---- printed figures

def test_parse_printed_good():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "No. of Data Rows : 4008\n"
            "gain_db = 1.234560e-03\n"
            "  nf_db = -5\n"
            "loft_db=12.5\n")
    assert parse_printed(text) == {"gain_db": 1.23456e-3, "nf_db": -5.0, "loft_db": 12.5}


@pytest.mark.parametrize("text, match", [
    ("gain_db = 1.2.3\n", "not a number"),
    ("gain_db = nan\n", "not a number"),
    ("gain_db = 1.0\nnf_db = 3\ngain_db = 1.0\n", "twice"),
])
def test_parse_printed_fails(text, match):
    with pytest.raises(MeasureError, match=match):
        parse_printed(text)


def test_printed_round_trip():
    line = printed("vce_peak_v", 1.23456789)
    assert line == "vce_peak_v = 1.23457"
    assert parse_printed(line) == {"vce_peak_v": 1.23457}
    for bad in (float("nan"), float("inf")):
        with pytest.raises(MeasureError):
            printed("vce_peak_v", bad)


# ---- second simulation: ngspice on an ideal RC low-pass

R_OHM = 1e3
FP = 200e6
F_IN = 100e6
DECK = f"""rc low-pass, pole {FP:g} Hz, 1 V {F_IN:g} Hz in
V1 in 0 SIN(0 1 {F_IN:g})
R1 in out {R_OHM:g}
C1 out 0 {1 / (2 * math.pi * R_OHM * FP):.9e}
.control
set num_threads=1
tran 5p 20n
linearize v(in) v(out)
wrdata rc.dat v(in) v(out)
.endc
.end
"""


def test_ngspice_rc_lowpass(tmp_path):
    (tmp_path / "rc.cir").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "rc.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    w = read_wrdata(str(tmp_path / "rc.dat"), ["v(in)", "v(out)"])
    v_in = tone(w["time"], w["v(in)"], F_IN, 10e-9, 20e-9)
    v_out = tone(w["time"], w["v(out)"], F_IN, 10e-9, 20e-9)
    h_db = db20(1 / math.sqrt(1 + (F_IN / FP) ** 2))
    h_deg = -math.degrees(math.atan(F_IN / FP))
    assert abs(db20(abs(v_in)) - 0.0) < 0.02
    assert abs(db20(abs(v_out)) - h_db) < 0.02
    assert abs(gain_db(v_out, v_in) - h_db) < 0.02
    assert abs(math.degrees(cmath.phase(v_out / v_in)) - h_deg) < 1.0


# ---- noise figure, probe loss, compression, one-point rows (measure.py: nf_db to spice_number)

from tafgrid.measure import (K_BOLTZMANN, nf_db, p1db_dbm, plateaus, probe_loss,  # noqa: E402
                             read_ac, read_noise, read_rows, spice_number)

K4_T0_R = 4 * K_BOLTZMANN * 290.0 * 50.0        # 4kT0R, 50 ohm, V^2/Hz
K4_T27_R = 4 * K_BOLTZMANN * 300.15 * 50.0      # 4kTR at 27 C


def test_nf_db_negative_noise_limit():
    assert nf_db(math.sqrt(K4_T0_R), 50.0, 16.85) == pytest.approx(0.0, abs=1e-9)
    assert nf_db(math.sqrt(K4_T0_R * (1 - 0.5e-9)), 50.0, 16.85) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError, match="below"):
        nf_db(math.sqrt(K4_T0_R * (1 - 2e-9)), 50.0, 16.85)


@pytest.mark.parametrize("inoise, rs_ohm, temp_c", [
    (float("nan"), 50.0, 27.0), (float("inf"), 50.0, 27.0), (0.0, 50.0, 27.0), (-1e-9, 50.0, 27.0),
    (1e-9, float("nan"), 27.0), (1e-9, 0.0, 27.0), (1e-9, -50.0, 27.0),
    (1e-9, 50.0, float("inf")), (1e-9, 50.0, -273.15), (1e-9, 50.0, -300.0), (1e-9, 50.0, "27"),
])
def test_nf_db_fails(inoise, rs_ohm, temp_c):
    with pytest.raises(MeasureError):
        nf_db(inoise, rs_ohm, temp_c)


def test_nf_db_hand_values():
    """F = 4 at 290 K: 6.0206 dB. At 27 C the same added 3 x 4kTR: F = 1 + 3 x 300.15/290 = 4.105,
    6.133 dB; T and T0 swapped would give 1 + 4 - 290/300.15 = 4.034, 6.057 dB."""
    assert nf_db(math.sqrt(4 * K4_T0_R), 50.0, 16.85) == pytest.approx(6.0206, abs=1e-4)
    assert nf_db(math.sqrt(4 * K4_T27_R), 50.0, 27.0) == pytest.approx(
        10 * math.log10(1 + 3 * 300.15 / 290), abs=1e-6)


def test_probe_loss_phase_limit():
    h = 0.9 * cmath.exp(1j * math.radians(29.9))
    loss, phase = probe_loss(h)
    assert loss == pytest.approx(-db20(0.9)) and phase == pytest.approx(29.9)
    loss, phase = probe_loss(0.9 * cmath.exp(1j * math.radians(-30.1)))
    assert loss == 99.0 and phase == pytest.approx(-30.1)


def test_probe_loss_hand_values():
    assert probe_loss(1.0) == (0.0, 0.0)
    assert probe_loss(-1.0)[0] == 99.0
    loss, phase = probe_loss(1 / (1 + 0.268j))          # |h|: 0.301 dB; in-phase part: 0.602 dB
    assert loss == pytest.approx(10 * math.log10(1 + 0.268 ** 2), abs=1e-9)
    assert abs(loss - 0.30) < 0.005 and phase == pytest.approx(-math.degrees(math.atan(0.268)))


@pytest.mark.parametrize("h", [0, 0j, float("nan"), complex(1, float("nan")), "x", None])
def test_probe_loss_fails(h):
    with pytest.raises(MeasureError):
        probe_loss(h)


def test_plateaus_merge_and_ramps():
    pts = [(0, -40), (5e-9, -40), (10e-9, -40), (10.001e-9, -30), (20e-9, -30), (21e-9, -25),
           (22e-9, -20), (30e-9, -20)]
    assert plateaus(pts) == [(-40.0, 0.0, 10e-9), (-30.0, 10.001e-9, 20e-9), (-20.0, 22e-9, 30e-9)]


@pytest.mark.parametrize("pts, match", [
    ([(0, 1), (0, 1)], "increase"), ([(0, 1), (2, 1), (1, 1)], "increase"),
    ([(0, 1)], "at least 2"), ([], "at least 2"),
    ([(0, 1), (1, 2), (2, 3)], "no level"), ([(0, 1), (1, float("nan"))], "finite"),
])
def test_plateaus_fails(pts, match):
    with pytest.raises(MeasureError, match=match):
        plateaus(pts)


@pytest.mark.parametrize("pts", [[(0, "x"), (1, "x")], [(0, 1, 2), (1, 1, 2)], [(0, None), (1, None)]])
def test_plateaus_fails_on_garbled_points(pts):
    with pytest.raises(MeasureError):
        plateaus(pts)


def test_p1db_just_past_the_drop():
    with pytest.raises(MeasureError, match="stays within"):
        p1db_dbm([(-40, 10.0), (-20, 10.0 - 0.999)])
    assert p1db_dbm([(-40, 10.0), (-20, 10.0 - 1.001)]) == pytest.approx(-40 + 20 / 1.001)
    assert p1db_dbm([(-40, 0.0), (-20, -1.0)]) == -20.0        # the last point at the drop: that point


def test_p1db_hand_interpolation_and_order():
    """Gain -0.8 dB at -13 dBm, -1.3 dB at -12 dBm: 1 dB at -13 + 0.2/0.5 = -12.6 dBm."""
    pts = [(-50, 5.0), (-40, 0.0), (-20, -0.1), (-14, -0.4), (-13, -0.8), (-12, -1.3), (-11, -2.0)]
    assert p1db_dbm(pts) == pytest.approx(-12.6)
    assert p1db_dbm(pts[::-1]) == pytest.approx(-12.6)
    assert p1db_dbm(pts[3:] + pts[:3]) == pytest.approx(-12.6)


def test_p1db_first_crossing():
    """Crosses between -13 and -12 dBm, recovers at -11, crosses again at -10."""
    pts = [(-40, 0.0), (-13, -0.5), (-12, -1.5), (-11, -0.5), (-10, -2.0)]
    assert p1db_dbm(pts) == pytest.approx(-12.5)


@pytest.mark.parametrize("pts, match", [
    ([(-40, 0.0), (-12, -2.0), (-12, -1.0)], "repeat"),
    ([(-41, 0.0), (-12, -2.0)], "reference"),
    ([(-40, 0.0), (-12, -0.5)], "stays within 1.0 dB of 0 dB up to -12"),
    ([(-40, 0.0), "xy"], "not \\(power, gain\\)"),
    ([(-40, 0.0), (-12, float("nan"))], "finite"),
    ([(-40, 0.0), (-12,)], "not \\(power, gain\\)"),
])
def test_p1db_fails(pts, match):
    with pytest.raises(MeasureError, match=match):
        p1db_dbm(pts)


NOISE_ROW = "2.4e9 1.79e-09 2.4e9 4.47e-10\n"
AC_ROW = "1e8 1 0 1e8 1 0 1e8 -1 0\n"


def test_read_noise_and_ac_good(tmp_path):
    assert read_noise(_file(tmp_path, NOISE_ROW)) == (2.4e9, 1.79e-9, 4.47e-10)
    ac = read_ac(_file(tmp_path, AC_ROW), ["h_sel", "h_ifp", "h_ifn"])
    assert list(ac["freq"]) == [1e8] and ac["h_ifn"][0] == -1 + 0j


@pytest.mark.parametrize("read, text, match", [
    (lambda p: read_rows(p + ".none", 4), NOISE_ROW, "missing"),
    (lambda p: read_rows(p, 4), NOISE_ROW.replace("1.79e-09", "1.79x-09"), "parse"),
    (lambda p: read_rows(p, 4), "2.4e9 nan 2.4e9 1e-9\n", "finite"),
    (lambda p: read_rows(p, 4), "", "0 data rows"),
    (read_noise, "2.4e9 1.79e-09 2.4e9\n", "columns"),
    (read_noise, NOISE_ROW * 2, "2 rows"),
    (read_noise, "2.4e9 1.79e-09 2.5e9 4.47e-10\n", "differ"),
    (read_noise, "2.4e9 0 2.4e9 4.47e-10\n", "must be > 0"),
    (lambda p: read_ac(p, ["h_sel", "h_ifp", "h_ifn"]), "1e8 1 0 1e8 1 0\n", "columns"),
    (lambda p: read_ac(p, ["h_sel", "h_ifp", "h_ifn"]), AC_ROW.replace("1e8 -1", "2e8 -1"), "differs"),
])
def test_one_point_rows_fail(tmp_path, read, text, match):
    with pytest.raises(MeasureError, match=match):
        read(_file(tmp_path, text))


@pytest.mark.parametrize("text, value", [("12.5n", 12.5e-9), ("12.5ns", 12.5e-9), ("1meg", 1e6),
                                         ("1M", 1e-3), ("50", 50.0), ("-40", -40.0),
                                         ("2.4e9", 2.4e9), ("0.6126p", 0.6126e-12)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "1..2", "e9"])
def test_spice_number_fails(text):
    with pytest.raises(MeasureError):
        spice_number(text)


def test_spice_number_mil():
    assert spice_number("1mil") == pytest.approx(25.4e-6)


# ---- run_post

def test_run_post_prints_figures_then_notes(capsys):
    from tafgrid.measure import run_post
    assert run_post("x_post", lambda: ({"a_db": 1.5, "b": 2}, ["note"])) == 0
    assert capsys.readouterr().out == "a_db = 1.5\nb = 2\nnote\n"


@pytest.mark.parametrize("figs", [{"a": float("nan")}, {"a b": 1.0}, {"a": "x"}])
def test_run_post_fails_whole_on_a_bad_figure(capsys, figs):
    from tafgrid.measure import run_post
    assert run_post("x_post", lambda: ({"ok": 1.0, **figs}, [])) == 1
    out = capsys.readouterr()
    assert out.out == "" and out.err.startswith("x_post: ")


def test_run_post_fails_on_a_measure_error(capsys):
    from tafgrid.measure import run_post

    def compute():
        raise MeasureError("file missing")
    assert run_post("x_post", compute) == 1
    assert capsys.readouterr().out == ""


# ---- deck_card

def test_deck_card_joins_continuations_and_fails_on_missing(tmp_path):
    from tafgrid.measure import deck_card
    deck = tmp_path / "d.sp"
    deck.write_text("* title\nR1 a b 50\nVP p 0 pwl(0 1\n+ 2 3)\n* VQ q 0 1\n")
    assert deck_card(str(deck), "vp") == ["VP", "p", "0", "pwl(0", "1", "2", "3)"]
    assert deck_card(str(deck), "r1") == ["R1", "a", "b", "50"]
    with pytest.raises(MeasureError, match="no element vq"):
        deck_card(str(deck), "vq")
    with pytest.raises(MeasureError, match="file missing"):
        deck_card(str(tmp_path / "none.sp"), "r1")
