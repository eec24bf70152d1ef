"""Hand checks of the dc and conv benches and of benches/conv_post.py (issue 7 item 5, review X1
and F4). The benches run standalone at the typical corner on the reference schematics."""
import math
import os
import re
import subprocess
import sys

import pytest

from tafgrid import measure
from benchrun import ROOT, run_deck

sys.path.insert(0, os.path.join(ROOT, "benches"))
import conv_post  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "benches")


@pytest.fixture(scope="module")
def conv_typ(tmp_path_factory):
    wd = str(tmp_path_factory.mktemp("conv_typ"))
    run_deck(os.path.join(ROOT, "benches", "conv.sp"), wd)
    figs, _ = conv_post.figures(os.path.join(wd, "conv.txt"))
    return figs


def closed_form_base_db(s):
    """(2/pi) R_L / (re + Re), with the load's first pole at the IF (R_L || C at 100 MHz)."""
    p = s["plan"]
    g = (2 / math.pi) * s["load_filter"]["rl"]["ohm"] / (p["re_gm_ohm"] + s["gm_stage"]["re"]["ohm"])
    return 20 * math.log10(g) + p["k_pole1_db"]


def test_gain_base_against_closed_form(conv_typ, sizes):
    """X1, F4: Q1's base to the loads, within 1 dB of the closed form."""
    assert abs(conv_typ["gain_base_db"] - closed_form_base_db(sizes)) <= 1.0


def test_gain_against_closed_form_with_factors(conv_typ, sizes):
    """F4: the pad to IFP - IFN, within 1 dB of the closed form times the follower, second-pole
    and coupling factors that sizes.toml plans."""
    p = sizes["plan"]
    want = closed_form_base_db(sizes) + p["k_follower_pole2_db"] + p["k_coupling_db"]
    assert abs(conv_typ["gain_db"] - want) <= 1.0


def test_closed_form_catches_a_factor_of_two(conv_typ, sizes):
    """The 1 dB window is narrower than a halved differential current (6 dB)."""
    assert abs(conv_typ["gain_base_db"] - (closed_form_base_db(sizes) - 6.02)) > 1.0


def test_idd_against_planned_branches(tmp_path, sizes):
    """dc.idd_ma within 10 % of the sum of the branch currents that sizes.toml plans."""
    log = run_deck(os.path.join(ROOT, "benches", "dc.sp"), str(tmp_path))
    idd = measure.parse_printed(log)["idd_ma"]
    p = sizes["plan"]
    branches = p["tail_ma"] + p["ref_ma"] + 2 * p["follower_ma"] + p["lo_divider_ma"]
    assert abs(idd - branches) <= 0.1 * branches


def run_case(tmp_path, alo):
    deck = open(os.path.join(CASES, "loft_sense.sp")).read().replace(".param alo=1m", f".param alo={alo}")
    path = tmp_path / "loft_sense.sp"
    path.write_text(deck)
    subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, check=True, capture_output=True)
    return conv_post.figures(str(tmp_path / "conv.txt"), deck=str(path))[0]


def test_post_figures_and_loft_sense(tmp_path):
    """Ideal tones: rf 20 mV, b1 19 mV, IF 40 mV a side, LO line 1 mV and 4 mV a side."""
    small = run_case(tmp_path, "1m")
    assert abs(small["gain_db"] - 20 * math.log10(80 / 20)) < 0.01
    assert abs(small["gain_base_db"] - 20 * math.log10(80 / 19)) < 0.01
    assert abs(small["loft_db"] - 20 * math.log10(80 / 2)) < 0.01
    large = run_case(tmp_path, "4m")
    assert large["loft_db"] < small["loft_db"] - 11.9       # 4 x the line: 12.04 dB less


def test_post_fails_on_missing_and_garbled_output(tmp_path):
    post = os.path.join(ROOT, "benches", "conv_post.py")
    missing = subprocess.run([sys.executable, post, str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert missing.returncode == 1 and "file missing" in missing.stderr
    bad = tmp_path / "conv.txt"
    bad.write_text("0 1 0 2\n5e-12 x 5e-12 3\n")
    garbled = subprocess.run([sys.executable, post, str(bad)], capture_output=True, text=True)
    assert garbled.returncode == 1 and garbled.stdout == ""


# ---- every HBT of mixer_top has its collector and emitter in the conv bench's vce list ----

def subckts():
    """{name: (ports, [(inst, nodes, card)])} of the mixer's reference schematics."""
    out = {}
    for cell in ["gm_stage", "quad_stage", "load_filter", "level_shifter", "bias_gen",
                 "mixer_core", "rf_pad", "probe_mux", "mixer_top"]:
        cur = None
        for line in open(os.path.join(ROOT, "schematics", f"{cell}.spice")):
            t = line.split()
            if not t or t[0].startswith("*"):
                continue
            if t[0].lower() == ".subckt":
                cur = t[1]
                out[cur] = (t[2:], [])
            elif t[0].lower() == ".ends":
                cur = None
            elif cur and t[0][0] in "Xx":
                words = [x for x in t if "=" not in x]
                out[cur][1].append((t[0], words[1:-1], words[-1]))
    return out


def hbt_pairs(top_nodes):
    """[(path, collector, emitter)] of every npn13G2 under mixer_top, in ngspice node names."""
    cells = subckts()
    found = []

    def walk(cell, path, binding):
        ports, insts = cells[cell]
        for inst, nodes, card in insts:
            def name(n):
                return binding[n] if n in binding else f"{path}.{n}".lower()
            if card == "npn13G2":
                found.append((f"{path}.{inst}".lower(), name(nodes[0]), name(nodes[2])))
            elif card in cells:
                walk(card, f"{path}.{inst}".lower(), dict(zip(cells[card][0], [name(n) for n in nodes])))

    walk("mixer_top", "xdut", dict(zip(cells["mixer_top"][0], top_nodes)))
    return found


def missing_pairs(deck):
    text = open(deck).read()
    m = re.search(r"^xdut\s+(.*)\s+mixer_top\s*$", text, re.M)
    top = [n.lower() for n in m.group(1).split()]
    _, pairs = conv_post.deck_columns(deck)
    listed = {(c, e) for _, c, e in pairs}
    # a dummy with its collector and emitter on one node has no Vce to watch
    return [p for p in hbt_pairs(top) if (p[1], p[2]) not in listed and p[1] != p[2]]


def test_every_hbt_has_a_vce_pair():
    assert missing_pairs(os.path.join(ROOT, "benches", "conv.sp")) == []
    assert missing_pairs(os.path.join(ROOT, "benches", "vce_large.sp")) == []
    pairs = hbt_pairs(["rf", "lop", "lon", "ifp", "ifn", "probe", "0", "vcc", "0"])
    assert len(pairs) == 21
    assert [p[0] for p in pairs if p[1] == p[2]] == ["xdut.xcore.xquad.xdq_1", "xdut.xcore.xquad.xdq_2"]


def test_a_dropped_vce_line_is_found(tmp_path):
    deck = open(os.path.join(ROOT, "benches", "conv.sp")).read()
    path = tmp_path / "conv.sp"
    path.write_text(deck.replace("* vce QT xdut.xcore.xgm.tail xdut.xcore.xgm.et\n", ""))
    assert [p[0] for p in missing_pairs(str(path))] == ["xdut.xcore.xgm.xqt_1", "xdut.xcore.xgm.xqt_2"]


VCE_NODES = {   # budget row: (collector, emitter) in the dc bench's node names
    "tail": ("xdut.xcore.xgm.tail", "xdut.xcore.xgm.et"),
    "gm": ("xdut.xcore.c1", "xdut.xcore.xgm.e1"),
    "quad": ("xdut.xcore.outp", "xdut.xcore.c1"),
    "follower": ("xdut.xcore.xls.cf1", "xdut.xcore.xls.fp"),
    "sink": ("xdut.xcore.xls.ck1", "xdut.xcore.xls.sp"),
}


def test_vce_budget_operating_point_against_simulation(tmp_path, sizes):
    """sizes.toml's planned Vce at the operating point (typ) within 40 mV of the dc bench's."""
    deck = open(os.path.join(ROOT, "benches", "dc.sp")).read()
    prints = " ".join(f"v({c})-v({e})" for c, e in VCE_NODES.values())
    path = tmp_path / "dc_vce.sp"
    path.write_text(deck.replace("print idd_ma", f"print idd_ma {prints}"))
    log = run_deck(str(path), str(tmp_path / "run"))
    got = {}
    for row, (c, e) in VCE_NODES.items():
        m = re.search(rf"^v\({re.escape(c)}\)-v\({re.escape(e)}\) = (\S+)", log, re.M)
        assert m, f"{row}: not printed"
        got[row] = float(m.group(1))
    for row, value in got.items():
        assert abs(value - sizes["vce"]["typ"][row][0]) <= 0.04, (row, value)


@pytest.fixture(scope="module")
def vce_large_typ(tmp_path_factory):
    """Largest Vce over the vce_large bench's kept period, a budget row's device each (typ)."""
    wd = str(tmp_path_factory.mktemp("vce_large_typ"))
    deck = os.path.join(ROOT, "benches", "vce_large.sp")
    run_deck(deck, wd)
    names, _ = conv_post.deck_columns(deck)
    w = measure.read_wrdata(os.path.join(wd, "vce_large.txt"), names)
    keep = w["time"] >= 10e-9 - 1e-15
    return {row: float((w[c] - w[e])[keep].max()) for row, (c, e) in VCE_NODES.items()}


@pytest.mark.parametrize("row", ["quad", "follower", "sink"])
def test_vce_budget_large_peak_against_vce_large(vce_large_typ, sizes, row):
    """sizes.toml's peak at RF -15 dBm (typ) adds each signal's amplitude, so it may lie above
    the bench's peak, by at most 60 mV; the signal part is 0.25 to 0.39 V, so a halved or
    doubled signal term falls outside."""
    budget = sizes["vce"]["typ"][row]
    assert 0 <= budget[2] - vce_large_typ[row] <= 0.06, (row, budget, vce_large_typ[row])
    signal = budget[2] - budget[0]
    assert signal >= 0.2
    for wrong in (budget[0] + signal / 2, budget[0] + 2 * signal):
        assert not 0 <= wrong - vce_large_typ[row] <= 0.06


def test_vce_budget_large_peak_bounds_the_gm_pair(vce_large_typ, sizes):
    """The gm pair's row adds the IF at the loads to its collector's 2 f_LO lift, which its
    collector does not carry, so it is only a bound here (1.227 V against 1.062 V read)."""
    assert sizes["vce"]["typ"]["gm"][2] >= vce_large_typ["gm"]
