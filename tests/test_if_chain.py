"""studies/if_chain: the pole and loss measures on RC decks run by ngspice, the move flag, the
netlist checks, and the study on mixer_top with schematics given in place of extractions."""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "if_chain")
sys.path.insert(0, os.path.join(ROOT, "studies", "if_chain"))

import if_chain  # noqa: E402
from tafgrid import measure  # noqa: E402


def run_case(folder, deck, data, names):
    """Runs a case deck with plain `ngspice -b` in folder; its AC data as read_ac gives it."""
    folder.mkdir()
    shutil.copy(os.path.join(CASES, deck), folder / deck)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, (run.stdout + run.stderr)[-2000:]
    return measure.read_ac(str(folder / data), names)


# hand checks

def test_one_pole_at_one_over_2_pi_r_c(tmp_path):
    ac = run_case(tmp_path / "rc", "rc_one_pole.sp", "rc.txt", ["h"])
    fp = 1 / (2 * math.pi * 100 * 1e-12)
    assert if_chain.pole_hz(ac["freq"], ac["h"]) == pytest.approx(fp, rel=0.01)
    assert if_chain.loss_db(ac["freq"], ac["h"], fp) == pytest.approx(3.01, abs=0.005)


def test_two_unequal_poles_in_both_orders(tmp_path):
    ac = run_case(tmp_path / "two", "rc_two_poles.sp", "two.txt", ["h_ab", "h_ba"])
    fa, fb = 1 / (2 * math.pi * 1e3 * 0.5e-12), 1 / (2 * math.pi * 1e3 * 0.2e-12)

    def power(f):
        return (1 + (f / fa) ** 2) * (1 + (f / fb) ** 2)

    exact = brentq(lambda f: power(f) - 2 * power(if_chain.F_REF), 1e8, 1e9)
    for name in ("h_ab", "h_ba"):
        assert if_chain.pole_hz(ac["freq"], ac[name]) == pytest.approx(exact, rel=0.01)
        want = 10 * math.log10(power(2.3e9) / power(if_chain.F_REF))
        assert if_chain.loss_db(ac["freq"], ac[name], 2.3e9) == pytest.approx(want, abs=0.02)


def test_plan_figures_of_one_pole_at_250_mhz():
    plan = if_chain.plan_figures(250.0)
    assert plan["pole1_mhz"] == pytest.approx(250.0 * math.sqrt(1 + 2 * 0.04 ** 2), rel=1e-3)
    assert plan["loss1_100mhz_db"] == pytest.approx(
        10 * math.log10((1 + 0.4 ** 2) / (1 + 0.04 ** 2)), abs=1e-3)
    assert plan["loss_chain_2300mhz_db"] == pytest.approx(2 * plan["loss2_2300mhz_db"], abs=1e-6)


# measures on bad input

def sweep(points=100):
    return np.geomspace(if_chain.F_REF, if_chain.F_STOP, points)


def test_a_sweep_that_never_falls_3_db_fails():
    f = sweep()
    with pytest.raises(measure.MeasureError, match="stays within 3 dB"):
        if_chain.pole_hz(f, 1 / (1 + 1j * f / 1e10))


def test_a_sweep_not_starting_at_10_mhz_fails():
    f = sweep() * 1.01
    with pytest.raises(measure.MeasureError, match="not 1e\\+07 Hz"):
        if_chain.pole_hz(f, np.ones(len(f)))


def test_a_zero_or_nan_point_fails():
    f = sweep()
    for bad in (0.0, float("nan")):
        h = np.ones(len(f), dtype=complex)
        h[7] = bad
        with pytest.raises(measure.MeasureError, match="not finite and non-zero"):
            if_chain.pole_hz(f, h)


def test_a_loss_outside_the_sweep_fails():
    f = sweep()
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        if_chain.loss_db(f, np.ones(len(f)), 6e9)


def test_a_garbled_or_short_data_file_fails():
    with pytest.raises(measure.MeasureError, match="does not parse"):
        if_chain.figures(os.path.join(CASES, "garbled.txt"))
    with pytest.raises(measure.MeasureError, match="6 columns, expected 9"):
        if_chain.figures(os.path.join(CASES, "two_vectors.txt"))
    with pytest.raises(measure.MeasureError, match="file missing"):
        if_chain.figures(os.path.join(CASES, "none.txt"))


# move flag

def test_moves_just_past_10_pct_are_flagged_in_either_sense():
    assert if_chain.moved_too_far(if_chain.move_pct(110.01, 100.0))
    assert if_chain.moved_too_far(if_chain.move_pct(89.99, 100.0))
    assert not if_chain.moved_too_far(if_chain.move_pct(109.99, 100.0))
    assert not if_chain.moved_too_far(if_chain.move_pct(90.01, 100.0))


def test_largest_move_in_both_orders():
    assert if_chain.largest_move({"a": 5.0, "b": -12.0}) == ("b", -12.0)
    assert if_chain.largest_move({"b": -12.0, "a": 5.0}) == ("b", -12.0)
    assert if_chain.largest_move({"a": 3.0, "b": 2.0}) == ("a", 3.0)
    assert if_chain.largest_move({"b": 2.0, "a": 3.0}) == ("a", 3.0)
    with pytest.raises(measure.MeasureError):
        if_chain.largest_move({})


# netlists

def test_netlist_checks(tmp_path):
    schematic = os.path.join(ROOT, "schematics", "load_filter.spice")
    assert if_chain.netlist_for("load_filter", schematic)[1]
    shutil.copy(schematic, tmp_path / "copy.spice")
    assert if_chain.netlist_for("load_filter", str(tmp_path / "copy.spice"))[1]
    path, stand_in = if_chain.netlist_for("load_filter", os.path.join(CASES, "load_filter_cf_30pct.spice"))
    assert not stand_in
    with pytest.raises(FileNotFoundError, match="no netlist"):
        if_chain.netlist_for("load_filter", os.path.join(CASES, "none.spice"))
    with pytest.raises(ValueError, match="ports outn outp vcc vss"):
        if_chain.netlist_for("load_filter", os.path.join(CASES, "load_filter_swapped_ports.spice"))
    with pytest.raises(ValueError, match="no .subckt load_filter"):
        if_chain.netlist_for("load_filter", os.path.join(CASES, "load_filter_renamed.spice"))


def test_a_missing_extraction_fails_the_study(tmp_path):
    with pytest.raises(FileNotFoundError):
        if_chain.main(["if_chain.py", "--load-filter", str(tmp_path / "none.spice"),
                       "--views", "load_filter", "--corners", "typ", "--work", str(tmp_path)])


# the study on mixer_top

def test_stand_in_moves_nothing_and_says_so(tmp_path, capsys):
    status = if_chain.main(["if_chain.py", "--load-filter", os.path.join(ROOT, "schematics", "load_filter.spice"),
                            "--views", "load_filter", "--corners", "typ", "--work", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == 0
    assert "typ load_filter[stand-in]: pole1_mhz" in out
    assert re.search(r"pole1_move_pct = 0$", out, re.M) and re.search(r"pole2_move_pct = 0$", out, re.M)


def test_thirty_pct_more_filter_cap_is_flagged(tmp_path, capsys):
    """CF1 and CF2 30 % larger must lower the first pole by more than 10 %."""
    status = if_chain.main(["if_chain.py", "--load-filter", os.path.join(CASES, "load_filter_cf_30pct.spice"),
                            "--views", "load_filter", "--corners", "typ", "--work", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == 1
    assert "moved past 10 %: pole1 typ load_filter -" in out
    assert "pole2 typ" not in out.split("moved past 10 %:", 1)[1]
