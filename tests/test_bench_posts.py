"""Hand checks of benches/noise_post.py, compress_post.py, probe_post.py and vce_large_post.py on
test decks of ideal parts (tests/cases/benches: noise_attenuator.sp, compress_tanh.sp,
probe_ideal.sp, vce_window.sp). Each deck runs
with plain `ngspice -b` in tmp_path, no kit model; its figures are checked against closed forms.
The post scripts also run as commands on missing and garbled files."""
import math
import os
import re
import subprocess
import sys

import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from tafgrid import measure

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "benches")
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, BENCHES)
import compress_post  # noqa: E402
import noise_post  # noqa: E402
import probe_post  # noqa: E402
import vce_large_post  # noqa: E402

K_T0_R = 4 * measure.K_BOLTZMANN * 290.0 * 50.0     # 4kT0R of the 50 ohm source, V^2/Hz


def run_case(folder, deck, temp_c=None, **params):
    """Copies the deck into folder with `.param NAME=` lines (and `.temp`) set, runs ngspice -b
    there; the path of the copy."""
    text = open(os.path.join(CASES, deck)).read()
    for name, value in params.items():
        text, n = re.subn(rf"^\.param {name}=.*$", f".param {name}={value}", text, flags=re.M)
        assert n == 1, f"{deck}: no line .param {name}="
    if temp_c is not None:
        text, n = re.subn(r"^\.temp .*$", f".temp {temp_c}", text, flags=re.M)
        assert n == 1
    folder.mkdir()
    path = folder / deck
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"^\s*error\b", log, re.I | re.M), log[-2000:]
    return str(path)


# ---- noise_post: matched 6.02 dB attenuator (noise_attenuator.sp)

def nf_top(folder, temp_c):
    _, inoise, _ = measure.read_noise(str(folder / "noise_top.txt"))
    return measure.nf_db(inoise, 50.0, temp_c)


def test_noise_attenuator_top_at_290k(tmp_path):
    """Noiseless load: F = 4 (the attenuator's loss) at 290 K."""
    run_case(tmp_path / "a", "noise_attenuator.sp")
    assert abs(nf_top(tmp_path / "a", 16.85) - 10 * math.log10(4)) < 0.02       # 6.0206 dB


def test_noise_attenuator_top_temperature_used(tmp_path):
    """Circuit at 16.85 C read as 27 C: F = 1 + (4 x 290 - 300.15)/290 = 3.965, 5.983 dB, not 6.021.
    Circuit and reading at 27 C: F = 1 + 3 x 300.15/290 = 4.105, 6.133 dB."""
    run_case(tmp_path / "a", "noise_attenuator.sp")
    wrong = nf_top(tmp_path / "a", 27.0)
    assert abs(wrong - 10 * math.log10(1 + (4 * 290 - 300.15) / 290)) < 0.005
    assert abs(wrong - nf_top(tmp_path / "a", 16.85)) > 0.03
    run_case(tmp_path / "b", "noise_attenuator.sp", temp_c=27)
    assert abs(nf_top(tmp_path / "b", 27.0) - 10 * math.log10(1 + 3 * 300.15 / 290)) < 0.005


def test_noise_post_figures_noisy_loads(tmp_path):
    """Loads add 4kT/R: top F = 8 (9.03 dB), core F = 2 (3.01 dB), rise 6.02 dB at 290 K."""
    deck = run_case(tmp_path / "a", "noise_attenuator.sp", load_noisy=1)
    nf = noise_post.figures(str(tmp_path / "a"), 16.85, deck=deck)
    assert abs(nf["nf_static_db"] - 10 * math.log10(8)) < 0.02
    assert abs(nf["nf_core_db"] - 10 * math.log10(2)) < 0.02
    assert abs(nf["nf_pad_rise_db"] - 10 * math.log10(4)) < 0.02


def test_noise_post_figures_noiseless_loads(tmp_path):
    """Noiseless loads: top 6.02 dB, core 0 dB, rise 6.02 dB at 290 K."""
    deck = run_case(tmp_path / "a", "noise_attenuator.sp")
    nf = noise_post.figures(str(tmp_path / "a"), 16.85, deck=deck)
    assert abs(nf["nf_static_db"] - 6.0206) < 0.02
    assert abs(nf["nf_core_db"]) < 0.02
    assert abs(nf["nf_pad_rise_db"] - 6.0206) < 0.02


def test_bare_source_reads_4ktr_of_measure(tmp_path):
    """measure.K_BOLTZMANN is ngspice's: the bare source's inoise^2 is 4kT0R within 1e-9."""
    run_case(tmp_path / "a", "noise_attenuator.sp")
    _, inoise, _ = measure.read_noise(str(tmp_path / "a" / "noise_core.txt"))
    assert abs(inoise ** 2 / K_T0_R - 1.0) < 1e-9


# ---- compress_post: tanh stand-in (compress_tanh.sp)

def b1(a):
    """Fundamental of tanh(a sin th)."""
    return 2 / math.pi * quad(lambda th: math.tanh(a * math.sin(th)) * math.sin(th), 0, math.pi)[0]


def p1db_closed_form(v0):
    a_ref = math.sqrt(8 * 50 * 1e-7) / v0                         # -40 dBm
    target = b1(a_ref) / a_ref * 10 ** (-1 / 20)
    a1 = brentq(lambda a: b1(a) / a - target, a_ref, 5.0)
    return 10 * math.log10((a1 * v0) ** 2 / (8 * 50) / 1e-3)


def test_compress_tanh_p1db(tmp_path):
    """v0 0.22 V: P1dB -12.105 dBm closed form. v0 0.11 V: 6.02 dB lower closed form; the deck's
    levels step 4 dB from -20 to -16 dBm, and the interpolation there reads 0.36 dB lower still."""
    deck = run_case(tmp_path / "a", "compress_tanh.sp")
    figs, _ = compress_post.figures(str(tmp_path / "a" / "compress.txt"), deck=deck)
    assert abs(figs["p1db_dbm"] - p1db_closed_form(0.22)) < 0.2
    a_ref = math.sqrt(8 * 50 * 1e-7) / 0.22
    gain_ref_db = 20 * math.log10(1 / 2 * b1(a_ref) / (a_ref * 0.22))      # k_if 1 V: 7.129 dB
    assert abs(figs["gain_ref_db"] - gain_ref_db) < 0.02                   # reads +0.005 dB
    deck = run_case(tmp_path / "b", "compress_tanh.sp", v0=0.11)
    half, _ = compress_post.figures(str(tmp_path / "b" / "compress.txt"), deck=deck)
    assert abs(figs["p1db_dbm"] - half["p1db_dbm"] - 20 * math.log10(2)) < 0.5


# ---- probe_post: ideal outputs and probe path (probe_ideal.sp)

@pytest.mark.parametrize("sel, on_ifn, loss_db, phase_deg", [(0, 0, 0.0, 0.0), (1, 1, 0.0, 0.0),
                                                              (0, 1, 99.0, 180.0)])
def test_probe_ideal_select(tmp_path, sel, on_ifn, loss_db, phase_deg):
    """IFP or IFN on PROBE as selected: 0 dB, 0 deg; IFN on PROBE with IFP selected: 99 dB."""
    run_case(tmp_path / "a", "probe_ideal.sp", sel=sel, on_ifn=on_ifn)
    figs = probe_post.figures(str(tmp_path / "a" / "probe.txt"))
    assert abs(figs["loss_db"] - loss_db) < 0.01
    assert abs(abs(figs["phase_deg"]) - phase_deg) < 0.01


def test_probe_ideal_one_pole(tmp_path):
    """1 kOhm into 0.6126 pF: |h| -0.600 dB at 100 MHz, phase -21.05 deg; the in-phase part would
    read 1.200 dB."""
    run_case(tmp_path / "a", "probe_ideal.sp", rp="1k", cp="0.6126p")
    figs = probe_post.figures(str(tmp_path / "a" / "probe.txt"))
    x = 2 * math.pi * 100e6 * 1e3 * 0.6126e-12
    assert abs(figs["loss_db"] - 0.60) < 0.01
    assert abs(figs["phase_deg"] + math.degrees(math.atan(x))) < 0.01
    assert figs["loss_db"] < 1.0             # passes 1 dB; the in-phase part, 1.2 dB, would fail


# ---- vce_large_post: the largest Vce at the operating point and over the kept period (vce_window.sp)

def vce_window(folder, **params):
    deck = run_case(folder, "vce_window.sp", **params)
    return vce_large_post.figures(str(folder / "vce_large.txt"), deck)


@pytest.mark.parametrize("aa, ab, peak, which", [(0.02, 0.25, 1.25, "B"), (0.35, 0.25, 1.55, "A")])
def test_vce_large_takes_the_greater_pair_in_either_order(tmp_path, aa, ab, peak, which):
    """B's 2 V pulse lies in the settling time and C's 1.45 V only at t = 0, under both peaks."""
    figs, got = vce_window(tmp_path / "a", aa=aa, ab=ab, cop=1.0)
    assert abs(figs["vce_peak_v"] - peak) < 1e-3 and got == which


def test_vce_large_takes_the_operating_point(tmp_path):
    figs, got = vce_window(tmp_path / "a", cop=1.45)
    assert abs(figs["vce_peak_v"] - 1.45) < 1e-6 and got == "C"


def test_vce_large_fails_on_a_short_record(tmp_path):
    deck = run_case(tmp_path / "a", "vce_window.sp")
    text = (tmp_path / "a" / "vce_large.txt").read_text().splitlines()
    (tmp_path / "a" / "vce_large.txt").write_text("\n".join(text[: len(text) // 2]) + "\n")
    with pytest.raises(measure.MeasureError, match="before 20 ns"):
        vce_large_post.figures(str(tmp_path / "a" / "vce_large.txt"), deck)


# ---- the post scripts as commands

GARBLED = {"noise_post.py": ("noise_top.txt", "2.4e9 1.7x-9 2.4e9 4.4e-10\n"),
           "vce_large_post.py": ("vce_large.txt", "0 1 " * 22 + "\n" + "5e-12 x " + "5e-12 3 " * 21 + "\n"),
           "compress_post.py": ("compress.txt", "0 1 0 2 0 3 0 4\n5e-12 x 5e-12 2 5e-12 3 5e-12 4\n"),
           "probe_post.py": ("probe.txt", "1e8 1 0 1e8 1 0 1e8 -1 zero\n")}


def post(script, *args, env=None):
    return subprocess.run([sys.executable, os.path.join(BENCHES, script), *args],
                          capture_output=True, text=True, env=env)


def noise_files(folder):
    for name in ("noise_top.txt", "noise_core.txt"):
        (folder / name).write_text(f"2.4e9 {math.sqrt(2 * K_T0_R):.15e} 2.4e9 1e-9\n")


@pytest.mark.parametrize("script", sorted(GARBLED))
def test_post_fails_on_missing_file(tmp_path, script):
    target = tmp_path / ("none" if script == "noise_post.py" else "none.txt")
    run = post(script, str(target), "27")
    assert run.returncode == 1 and run.stdout == "" and "missing" in run.stderr


@pytest.mark.parametrize("script", sorted(GARBLED))
def test_post_fails_on_garbled_file(tmp_path, script):
    name, text = GARBLED[script]
    noise_files(tmp_path)
    (tmp_path / name).write_text(text)
    target = tmp_path if script == "noise_post.py" else tmp_path / name
    run = post(script, str(target), "27")
    assert run.returncode == 1 and run.stdout == "" and "parse" in run.stderr


def test_noise_post_needs_a_temperature(tmp_path):
    noise_files(tmp_path)
    assert post("noise_post.py", str(tmp_path), "16.85").returncode == 0   # the files are good
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_TEMP"}
    run = post("noise_post.py", str(tmp_path), env=env)
    assert run.returncode == 1 and run.stdout == "" and "temperature" in run.stderr
