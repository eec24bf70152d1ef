"""studies/piece_leads: the resistors' leads on the built tiles, and the mirror arithmetic."""
import os
import shutil
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "studies", "piece_leads"))

import piece_leads  # noqa: E402
from tafgrid import kit, leads  # noqa: E402

MIRROR_ERR_MAX_PCT = 3.0


@pytest.fixture(scope="module")
def measured(built):
    return piece_leads.measure(str(built))


def test_every_lead_is_found_and_measured(measured):
    assert len(measured) == 28
    assert all(v > 0.01 for v in measured.values()), measured


def test_mirrors_keep_their_ratio_through_the_leads(measured, sizes):
    """The tail sink and the follower sinks against the reference, leads in: within 3 %. The
    tail's return through gm_stage's rings once put 60 ohm on RT's 112 ohm (-34 %)."""
    out = piece_leads.summary(measured, sizes)
    for key in ("tail_mirror_err_pct", "sink1_mirror_err_pct", "sink2_mirror_err_pct"):
        assert abs(out[key]) <= MIRROR_ERR_MAX_PCT, (key, out[key])


def _ohm(rt=0.0, rer=0.0, re=0.0):
    ohm = {k: 0.0 for k in ("rl1_vcc", "rl1_out", "rl2_vcc", "rl2_out", "rs1_emitter", "rs1_out", "rs2_emitter",
                            "rs2_out", "re1_emitter", "re1_vss", "re2_emitter", "re2_vss", "rc1_vcc",
                            "rc1_collector", "rc2_vcc", "rc2_collector", "rer_emitter", "rer_vss", "rref_vcc",
                            "rref_vbrf", "rt_emitter", "rt_vss")}
    ohm.update(rt_emitter=rt / 2, rt_vss=rt / 2, rer_emitter=rer, re1_vss=re, re2_vss=2 * re)
    return ohm


def test_mirror_error_by_hand(sizes):
    """1 % on RER and 1 % on RT cancel; 2 % on RT alone reads 1/1.02 - 1 = -1.96 %, on RER
    alone +2 %; RE2's leads twice RE1's read twice the error."""
    rt, rer, re = (sizes[t][k]["ohm"] for t, k in (("gm_stage", "rt"), ("bias_gen", "reref"), ("level_shifter", "re")))
    assert piece_leads.summary(_ohm(rt=0.01 * rt, rer=0.01 * rer), sizes)["tail_mirror_err_pct"] == pytest.approx(0, abs=1e-9)
    assert piece_leads.summary(_ohm(rt=0.02 * rt), sizes)["tail_mirror_err_pct"] == pytest.approx(-1.9608, abs=1e-3)
    assert piece_leads.summary(_ohm(rer=0.02 * rer), sizes)["tail_mirror_err_pct"] == pytest.approx(2.0, abs=1e-9)
    out = piece_leads.summary(_ohm(re=0.01 * re), sizes)
    assert out["sink1_mirror_err_pct"] == pytest.approx(100 * (1 / 1.01 - 1), abs=1e-6)
    assert out["sink2_mirror_err_pct"] == pytest.approx(100 * (1 / 1.02 - 1), abs=1e-6)
    assert out["re2_series_pct"] == pytest.approx(2.0, abs=1e-9)


def test_a_missing_lead_fails(sizes):
    ohm = _ohm()
    del ohm["rt_vss"]
    with pytest.raises(KeyError):
        piece_leads.summary(ohm, sizes)


def test_a_missing_tile_fails(tmp_path):
    with pytest.raises(leads.LeadError, match="no such file"):
        piece_leads.measure(str(tmp_path))


def test_a_tile_without_its_vss_port_fails(built, tmp_path):
    """The port is the tile's own label; the rings' VSS labels inside the subcells do not count."""
    for name in piece_leads.TILES:
        os.makedirs(tmp_path / "gds", exist_ok=True)
        shutil.copy(built / "gds" / f"{name}.gds", tmp_path / "gds" / f"{name}.gds")
    path = str(tmp_path / "gds" / "bias_gen.gds")
    ly = db.Layout()
    ly.read(path)
    top = ly.cell("bias_gen")
    for metal in ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        li = ly.find_layer(*kit.layer_numbers(metal + ".text"))
        if li is None:
            continue
        for shape in list(top.shapes(li).each()):
            if shape.is_text() and shape.text_string == "VSS":
                top.shapes(li).erase(shape)
    ly.write(path)
    with pytest.raises(leads.LeadError, match="no label VSS on any metal"):
        piece_leads.measure(str(tmp_path))
