"""studies/pieces/probes.py: the piece netlists read, and the conv deck's probes in a view."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "studies", "pieces"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import conv_post  # noqa: E402
import probes  # noqa: E402
from probes import NetlistError  # noqa: E402

HAND = """* hand: gm_stage's tail and returns in small
.subckt hand C1 C2 VSS
XQ1 C1 b1 e1 VSS npn13G2 Nx=1
XQ2 C2 b2 e2 VSS npn13G2 Nx=1
XQT tail vb et VSS npn13G2 Nx=1
XRE1 e1 tail VSS rppd w=1u l=1u
XRE2 tail e2 VSS rppd w=1u l=1u
XRT et VSS VSS rppd w=1u l=1u
XCD b2 VSS cap_cmim w=1u l=1u
XD VSS VSS VSS rppd w=1u l=1u
Cw0 e1 VSS 1e-15
.ends hand
"""
PIECES = ("gm_stage", "quad_stage", "load_filter", "level_shifter", "bias_gen")
REFS = {c: os.path.join(ROOT, "schematics", f"{c}.spice") for c in PIECES}
HIERARCHY = [os.path.join(ROOT, "schematics", f"{c}.spice") for c in ("mixer_core", "mixer_top")]


def hand(tmp_path, text=HAND):
    path = tmp_path / "hand.spice"
    path.write_text(text)
    return probes.read_netlist(str(path), "hand")


def test_the_hand_netlist_is_read(tmp_path):
    netlist = hand(tmp_path)
    assert netlist.ports == ["C1", "C2", "VSS"]
    assert netlist.cards["xre2"].nodes == ["tail", "e2", "VSS"]
    assert netlist.cards["xq2"].kind == "npn13g2"
    assert netlist.lines[netlist.ends] == ".ends hand"


def test_a_garbled_line_fails(tmp_path):
    with pytest.raises(NetlistError, match=r"hand.spice:4: line not read: XQ2 C2 b2 npn13G2"):
        hand(tmp_path, HAND.replace("XQ2 C2 b2 e2 VSS npn13G2 Nx=1", "XQ2 C2 b2 npn13G2"))
    with pytest.raises(NetlistError, match=r"hand.spice:11: line not read: L1 e1 VSS 1n"):
        hand(tmp_path, HAND.replace("Cw0 e1 VSS 1e-15", "L1 e1 VSS 1n"))
    with pytest.raises(NetlistError, match="no .ends"):
        hand(tmp_path, HAND.replace(".ends hand", ""))


def _probes(view_text, view):
    """(conv deck text, pieces, probe nodes) with gm_stage's view written from view_text."""
    view.write_text(view_text)
    pieces = {c: (probes.read_netlist(p, c), probes.read_netlist(p, c)) for c, p in REFS.items()}
    pieces["gm_stage"] = (pieces["gm_stage"][0], probes.read_netlist(str(view), "gm_stage"))
    deck = open(os.path.join(ROOT, "benches", "conv.sp")).read()
    return deck, pieces, probes.probe_nodes(deck, probes.vce_lines(deck), pieces, HIERARCHY)


def test_probes_read_the_moved_terminals(tmp_path):
    text = open(REFS["gm_stage"]).read()
    for card in ("XQT_1", "XQT_2"):
        text = text.replace(f"{card} tail VBT et VSS", f"{card} tail_qt VBT et_qt VSS")
    deck, pieces, nodes = _probes(text, tmp_path / "gm_stage.spice")
    assert nodes["QT"] == ("xdut.xcore.xgm.tail_qt", "xdut.xcore.xgm.et_qt")
    assert nodes["Q1"] == ("xdut.xcore.c1", "xdut.xcore.xgm.e1")
    assert nodes["QS1"] == ("xdut.xcore.xls.ck1", "xdut.xcore.xls.sp")
    copy = tmp_path / "conv.sp"
    copy.write_text(probes.conv_deck(deck, nodes))
    names, pairs = conv_post.deck_columns(str(copy))
    assert ("QT", "xdut.xcore.xgm.tail_qt", "xdut.xcore.xgm.et_qt") in pairs
    assert "xdut.xcore.xgm.tail" in names and len(names) == 24
    with pytest.raises(NetlistError, match="vce QX: 0 pieces hold an npn13g2"):
        probes.probe_nodes(deck, [("QX", "xdut.xcore.xgm.tail", "xdut.xcore.xgm.e1")], pieces, HIERARCHY)
    with pytest.raises(NetlistError, match="probe xdut.xcore.xno.tail: no instance xno"):
        probes.probe_nodes(deck, [("QX", "xdut.xcore.xno.tail", "xdut.xcore.xgm.e1")], pieces, HIERARCHY)


def test_devices_on_nodes_of_their_own_get_a_pair_each(tmp_path):
    """QT's two cards on separate collector and emitter nodes (as tafgrid extract writes them):
    QT and QT.2, both in the conv deck's vce lines and its record."""
    text = open(REFS["gm_stage"]).read()
    for n in (1, 2):
        text = text.replace(f"XQT_{n} tail VBT et VSS", f"XQT_{n} tail__{n} VBT et__{n} VSS")
    deck, _, nodes = _probes(text, tmp_path / "gm_stage.spice")
    assert nodes["QT"] == ("xdut.xcore.xgm.tail__1", "xdut.xcore.xgm.et__1")
    assert nodes["QT.2"] == ("xdut.xcore.xgm.tail__2", "xdut.xcore.xgm.et__2")
    assert "Q1.2" not in nodes
    copy = tmp_path / "conv.sp"
    copy.write_text(probes.conv_deck(deck, nodes))
    names, pairs = conv_post.deck_columns(str(copy))
    assert [p[0] for p in pairs].count("QT.2") == 1
    assert "xdut.xcore.xgm.et__2" in names
