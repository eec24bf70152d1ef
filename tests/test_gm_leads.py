"""studies/gm_leads: the gm pair's leads found on the built gm_stage, and the NF deck's resistors."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "studies", "gm_leads"))

import gm_leads  # noqa: E402
import nf_leads  # noqa: E402
from tafgrid import leads  # noqa: E402


@pytest.fixture(scope="module")
def conductors(built):
    return leads.Conductors(str(built / "gds" / "gm_stage.gds"), "gm_stage")


def test_each_lead_has_its_devices(conductors):
    cases = gm_leads.find(conductors)
    assert sorted(cases) == ["b1", "b2", "c1", "c2", "e1", "e2", "rfin_cc"]
    q1 = {gm_leads.device(t) for t in cases["b1"][1]}
    q2 = {gm_leads.device(t) for t in cases["b2"][1]}
    assert len(q1) == len(q2) == 2 and not q1 & q2
    assert {gm_leads.device(t) for t in cases["e1"][0]} == q1
    assert {gm_leads.device(t) for t in cases["e2"][0]} == q2
    assert {gm_leads.device(t) for t in cases["c1"][1]} == q1
    # Re group A: four units, each with one pad on e1
    assert len(cases["e1"][1]) == len(cases["e2"][1]) == 4
    assert all(t.name.endswith(("foot", "head")) for t in cases["e1"][1])


def test_leads_are_measured_not_zero(conductors):
    cases = gm_leads.find(conductors)
    for name, (a, b) in cases.items():
        assert conductors.resistance(a, b).ohm > 0.005, name


def test_an_open_lead_fails(conductors):
    """A base bar of Q1 taken alone against a pad of the RT array shares no conductor."""
    cases = gm_leads.find(conductors)
    pads = conductors.rppd()
    far = [t for t in pads if t not in cases["e1"][1] and t not in cases["e2"][1]][:1]
    with pytest.raises(leads.LeadError, match="no conductor joins it"):
        conductors.resistance(cases["b1"][1][:1], far)


def test_nf_deck_puts_one_resistor_a_lead(tmp_path):
    ohm = {name: 1.0 + k for k, name in enumerate(nf_leads.LEADS)}
    text = open(nf_leads.gm_with(ohm, str(tmp_path))).read()
    assert "Rlead_q1_base b1 b1_q1_base 1" in text
    assert "Rlead_q2_emitter e2 e2_q2_emitter 5" in text
    assert "XQ1_1 C1_q1_collector b1_q1_base e1_q1_emitter VSS npn13G2 Nx=10" in text
    assert "XQT_1 tail VBT et VSS npn13G2 Nx=10" in text
    assert "XQ2_2 C2_q2_collector b2_q2_base e2_q2_emitter VSS npn13G2 Nx=10" in text
    assert text.index("Rlead_q1_base") < text.index(".ends gm_stage")


def test_nf_deck_fails_on_a_changed_reference(tmp_path):
    bad = tmp_path / "gm.spice"
    bad.write_text(open(nf_leads.REFERENCE).read().replace("XQ1_1 C1 b1 e1", "XQ1_1 C1 b1 ex"))
    with pytest.raises(ValueError, match="XQ1_1 node 3 is ex, not e1"):
        nf_leads.gm_with({name: 1.0 for name in nf_leads.LEADS}, str(tmp_path / "w"), str(bad))


def test_nf_deck_fails_without_the_side(tmp_path):
    bad = tmp_path / "gm.spice"
    bad.write_text(open(nf_leads.REFERENCE).read().replace(" b2 e2 VSS npn13G2", " b9 e2 VSS npn13G2"))
    with pytest.raises(ValueError, match="no npn13G2 with its base on b2"):
        nf_leads.gm_with({name: 1.0 for name in nf_leads.LEADS}, str(tmp_path / "w"), str(bad))


CASES = os.path.join(os.path.dirname(__file__), "cases", "gm_leads")
EMITTER_TO_RPPD = ([("npn13g2", "emitter")], [("rppd", "plus"), ("rppd", "minus")])


def test_magic_lead_by_hand():
    """2 ohm, then 4 ohm to each of two rppd ends in parallel: 4 ohm; either order."""
    path = os.path.join(CASES, "network.spice")
    assert gm_leads.magic_lead(path, "e1", *EMITTER_TO_RPPD) == pytest.approx(4.0)
    assert gm_leads.magic_lead(path, "e1", *reversed(EMITTER_TO_RPPD)) == pytest.approx(4.0)


def test_magic_lead_on_one_node_is_none_not_zero():
    path = os.path.join(CASES, "network.spice")
    assert gm_leads.magic_lead(path, "b1", [("cap_cmim", "bottom")], [("npn13g2", "base")]) is None


def test_magic_lead_fails_on_a_garbled_line_or_a_missing_terminal():
    with pytest.raises(ValueError, match="garbled.spice:9: resistor not read"):
        gm_leads.magic_lead(os.path.join(CASES, "garbled.spice"), "e1", *EMITTER_TO_RPPD)
    with pytest.raises(ValueError, match="no cap_cmim top on b1"):
        gm_leads.magic_lead(os.path.join(CASES, "network.spice"), "b1", [("cap_cmim", "top")],
                            [("npn13g2", "base")])
