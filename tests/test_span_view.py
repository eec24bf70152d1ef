"""studies/pieces/span_view.py: branch resistors of the drawn spans in a piece's netlist."""
import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "studies", "pieces"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import conv_post  # noqa: E402
import span_view  # noqa: E402
from span_view import ViewError, devices  # noqa: E402
from tafgrid import leads, spans  # noqa: E402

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


def terminal(name, k):
    return leads.Terminal("Metal1", db.Box(1000 * k, 0, 1000 * k + 500, 500), name)


T = {key: [terminal(name, k)] for k, (key, name) in enumerate([
    ("e1", "npn13G2 at (1.000, 0.000) emitter"), ("e2", "npn13G2 at (2.000, 0.000) emitter"),
    ("qt_c", "npn13G2 at (3.000, 0.000) collector"), ("qt_e", "npn13G2 at (3.000, 0.000) emitter"),
    ("re1_e", "rppd at (4.000, 0.000) foot"), ("re1_t", "rppd at (4.000, 0.000) head"),
    ("re2_e", "rppd at (5.000, 0.000) head"), ("re2_t", "rppd at (5.000, 0.000) foot"),
    ("rt_e", "rppd at (6.000, 0.000) foot"), ("rt_s", "rppd at (6.000, 0.000) head"),
    ("cd", "cmim at (7.000, 0.000) bottom plate"), ("vss", "pin VSS")])}
FOUND = {
    "q1_emitter": ("lead", [(T["e1"], T["re1_e"])]),
    "emitters": ("pair", ([(T["e1"], T["re1_e"])], [(T["e2"], T["re2_e"])])),
    "tail": ("pair", ([(T["qt_c"], T["re1_t"])], [(T["qt_c"], T["re2_t"])])),
    "rt": ("mirror", [(T["qt_e"], T["rt_e"]), (T["rt_s"], T["vss"])], 100.0),
    "cd_return": ("return", [(T["cd"], T["vss"])]),
}
TABLE = span_view._branches(
    ("e1_q1", "q1_emitter", "0", 0, "e1", devices("npn13g2", "emitter", emitter="e1")),
    ("e2_q2", "emitters", "1.0", 0, "e2", devices("npn13g2", "emitter", emitter="e2")),
    ("tail_qt", "tail", "0.0", 0, "tail", devices("npn13g2", "collector", collector="tail")),
    ("tail_re1", "tail", "0.0", 1, "tail", devices("rppd", "end", end="tail", other="e1")),
    ("tail_re2", "tail", "1.0", 1, "tail", devices("rppd", "end", end="tail", other="e2")),
    ("et_qt", "rt", "0", 0, "et", devices("npn13g2", "emitter", emitter="et")),
    ("VSS_rt", "rt", "1", 0, "VSS", devices("rppd", "end", end="VSS", other="et")),
    ("VSS_cd", "cd_return", "0", 0, "VSS", devices("cap_cmim", "bottom", top="b2", bottom="VSS")),
)
# two-set resistances of the hand network, ohm
OHM = {("e1", "re1_e"): 1.5, ("e2", "re2_e"): 2.0, ("qt_c", "re1_t"): 3.0, ("qt_c", "re2_t"): 4.0,
       ("re1_t", "re2_t"): 5.0, ("qt_e", "rt_e"): 0.5, ("rt_s", "vss"): 0.25, ("cd", "vss"): 80.0}


class Lead:
    def __init__(self, ohm):
        self.ohm = ohm


class HandConductors:
    def resistance(self, a, b):
        keys = {T[k][0].name: k for k in T}
        pair = tuple(keys[s[0].name] for s in (a, b))
        return Lead(OHM[pair] if pair in OHM else OHM[pair[::-1]])


class Fixed:
    def resistance(self, a, b):
        return Lead(1.0)


def hand(tmp_path, text=HAND):
    path = tmp_path / "hand.spice"
    path.write_text(text)
    return span_view.read_netlist(str(path), "hand")


def test_hand_network(tmp_path):
    solved = span_view.solve_spans("hand", FOUND, HandConductors(), TABLE)
    text = span_view.apply(hand(tmp_path), solved, {"e2_q2": 0.5})
    for line in ("XQ1 C1 b1 e1_q1 VSS npn13G2 Nx=1", "XQ2 C2 b2 e2_q2 VSS npn13G2 Nx=1",
                 "XQT tail_qt vb et_qt VSS npn13G2 Nx=1", "XRE1 e1 tail_re1 VSS rppd w=1u l=1u",
                 "XRE2 tail_re2 e2 VSS rppd w=1u l=1u", "XRT et VSS_rt VSS rppd w=1u l=1u",
                 "XCD b2 VSS_cd cap_cmim w=1u l=1u", "XD VSS VSS VSS rppd w=1u l=1u",
                 "Rspan_e1_q1 e1 e1_q1 1.5", "Rspan_e2_q2 e2 e2_q2 2.5", "Rspan_tail_qt tail tail_qt 1",
                 "Rspan_tail_re1 tail tail_re1 2", "Rspan_tail_re2 tail tail_re2 3",
                 "Rspan_et_qt et et_qt 0.5", "Rspan_VSS_rt VSS VSS_rt 0.25", "Rspan_VSS_cd VSS VSS_cd 80"):
        assert line in text.splitlines()
    # q1_emitter and the emitters pair's first half are one branch
    assert text.count("Rspan_") == 8
    assert text.index("Rspan_VSS_cd") < text.index(".ends hand")


def test_star_by_hand():
    """Pairwise 3, 4 and 5 ohm with the third set open: legs 1, 2 and 3 ohm."""
    assert span_view.star(3.0, 4.0, 5.0) == pytest.approx((1.0, 2.0, 3.0))
    assert span_view.star(5.0, 4.0, 3.0) == pytest.approx((3.0, 2.0, 1.0))
    with pytest.raises(ViewError, match="a leg -1.5 ohm"):
        span_view.star(1.0, 1.0, 5.0)


def test_a_missing_device_fails_with_the_branch(tmp_path):
    netlist = hand(tmp_path, HAND.replace("XCD b2 VSS cap_cmim", "XCD b9 VSS cap_cmim"))
    solved = span_view.solve_spans("hand", FOUND, HandConductors(), TABLE)
    with pytest.raises(ViewError, match="hand VSS_cd: no cap_cmim bottom on VSS, top on b2"):
        span_view.apply(netlist, solved)


def test_a_device_count_unlike_the_gds_fails(tmp_path):
    netlist = hand(tmp_path, HAND.replace("XQ2 C2 b2 e2 VSS npn13G2 Nx=1",
                                          "XQ2 C2 b2 e2 VSS npn13G2 Nx=1\nXQ2b C2 b2 e2 VSS npn13G2 Nx=1"))
    solved = span_view.solve_spans("hand", FOUND, HandConductors(), TABLE)
    with pytest.raises(ViewError, match="hand e2_q2: 2 cards of npn13g2 emitter on e2 .* 1 devices on the GDS"):
        span_view.apply(netlist, solved)


def test_a_garbled_line_fails(tmp_path):
    with pytest.raises(ViewError, match=r"hand.spice:4: line not read: XQ2 C2 b2 npn13G2"):
        hand(tmp_path, HAND.replace("XQ2 C2 b2 e2 VSS npn13G2 Nx=1", "XQ2 C2 b2 npn13G2"))
    with pytest.raises(ViewError, match=r"hand.spice:11: line not read: L1 e1 VSS 1n"):
        hand(tmp_path, HAND.replace("Cw0 e1 VSS 1e-15", "L1 e1 VSS 1n"))
    with pytest.raises(ViewError, match="no .ends"):
        hand(tmp_path, HAND.replace(".ends hand", ""))


def test_a_branch_not_found_fails():
    table = dict(TABLE, VSS_x=span_view.Branch("cd_return", "1", 0, "VSS", devices("rppd", "end", end="VSS", other="x")))
    with pytest.raises(ViewError, match="hand VSS_x: branch not found: no part 1 of span cd_return"):
        span_view.plan("hand", FOUND, table)
    table = {k: v for k, v in TABLE.items() if k != "VSS_rt"}
    with pytest.raises(ViewError, match="hand rt part 1: 0 branches in the table"):
        span_view.plan("hand", FOUND, table)


def test_an_unknown_extra_and_a_pin_moved_fail(tmp_path):
    solved = span_view.solve_spans("hand", FOUND, HandConductors(), TABLE)
    with pytest.raises(ViewError, match="extra resistance on e3_q2, not a branch"):
        span_view.apply(hand(tmp_path), solved, {"e3_q2": 0.5})
    table = dict(TABLE, VSS_cd=span_view.Branch("cd_return", "0", 1, "VSS", TABLE["VSS_cd"].devices))
    with pytest.raises(ViewError, match="hand VSS_cd: the set it moves is the pin pin VSS"):
        span_view.plan("hand", FOUND, table)


def test_the_tables_fit_the_built_tiles_and_their_references(built, sizes):
    """Each piece's branches on its built GDS, each moved onto the reference schematic's cards
    (the same net names and devices as the "c" extraction)."""
    stars = {}
    for tile in span_view.PIECES:
        c = leads.Conductors(str(built / "gds" / f"{tile}.gds"), tile)
        solved = span_view.solve_spans(tile, spans.terminals(tile, c, sizes), Fixed(), span_view.TABLES[tile])
        assert sorted(s.node for s in solved) == sorted(span_view.TABLES[tile])
        netlist = span_view.read_netlist(os.path.join(ROOT, "schematics", f"{tile}.spice"), tile)
        text = span_view.apply(netlist, solved)
        assert text.count("Rspan_") == len(solved), tile
        stars.update({s.node: s.star for s in solved if s.star})
    assert stars == {"tail_qt": "tail", "tail_re1": "tail", "tail_re2": "tail"}


REFS = {c: os.path.join(ROOT, "schematics", f"{c}.spice") for c in span_view.PIECES}
HIERARCHY = [os.path.join(ROOT, "schematics", f"{c}.spice") for c in ("mixer_core", "mixer_top")]


def _probes(original, view_text, view):
    """(conv deck text, pieces, probe nodes) with gm_stage's view written from view_text."""
    view.write_text(view_text)
    pieces = {c: (span_view.read_netlist(p, c), span_view.read_netlist(p, c)) for c, p in REFS.items()}
    pieces["gm_stage"] = (original, span_view.read_netlist(str(view), "gm_stage"))
    deck = open(os.path.join(ROOT, "benches", "conv.sp")).read()
    return deck, pieces, span_view.probe_nodes(deck, span_view.vce_lines(deck), pieces, HIERARCHY)


def test_probes_read_the_moved_terminals(tmp_path):
    table = span_view.TABLES["gm_stage"]
    solved = [span_view.Solved(node, table[node].net, 1.0, table[node].devices, 2) for node in ("tail_qt", "et_qt")]
    original = span_view.read_netlist(REFS["gm_stage"], "gm_stage")
    deck, pieces, nodes = _probes(original, span_view.apply(original, solved), tmp_path / "gm_stage.spice")
    hierarchy = HIERARCHY
    assert nodes["QT"] == ("xdut.xcore.xgm.tail_qt", "xdut.xcore.xgm.et_qt")
    assert nodes["Q1"] == ("xdut.xcore.c1", "xdut.xcore.xgm.e1")
    assert nodes["QS1"] == ("ifp", "xdut.xcore.xls.sp")
    copy = tmp_path / "conv.sp"
    copy.write_text(span_view.conv_deck(deck, nodes))
    names, pairs = conv_post.deck_columns(str(copy))
    assert ("QT", "xdut.xcore.xgm.tail_qt", "xdut.xcore.xgm.et_qt") in pairs
    assert "xdut.xcore.xgm.tail" in names and len(names) == 22
    with pytest.raises(ViewError, match="vce QX: 0 pieces hold an npn13g2"):
        span_view.probe_nodes(deck, [("QX", "xdut.xcore.xgm.tail", "xdut.xcore.xgm.e1")], pieces, hierarchy)
    with pytest.raises(ViewError, match="probe xdut.xcore.xno.tail: no instance xno"):
        span_view.probe_nodes(deck, [("QX", "xdut.xcore.xno.tail", "xdut.xcore.xgm.e1")], pieces, hierarchy)


def test_devices_on_nodes_of_their_own_get_a_pair_each(tmp_path):
    """QT's two cards on separate collector and emitter nodes (as tafgrid extract writes them):
    QT and QT.2, both in the conv deck's vce lines and its record."""
    original = span_view.read_netlist(REFS["gm_stage"], "gm_stage")
    qt = [k for k, card in original.cards.items() if card.kind == "npn13g2" and card.nodes[0] == "tail"]
    assert len(qt) == 2
    lines = list(original.lines)
    for n, k in enumerate(sorted(qt, key=lambda k: original.cards[k].line), 1):
        words = lines[original.cards[k].line].split()
        words[1], words[3] = f"tail__{n}", f"et__{n}"
        lines[original.cards[k].line] = " ".join(words)
    deck, _, nodes = _probes(original, "\n".join(lines) + "\n", tmp_path / "gm_stage.spice")
    assert nodes["QT"] == ("xdut.xcore.xgm.tail__1", "xdut.xcore.xgm.et__1")
    assert nodes["QT.2"] == ("xdut.xcore.xgm.tail__2", "xdut.xcore.xgm.et__2")
    assert "Q1.2" not in nodes
    copy = tmp_path / "conv.sp"
    copy.write_text(span_view.conv_deck(deck, nodes))
    names, pairs = conv_post.deck_columns(str(copy))
    assert [p[0] for p in pairs].count("QT.2") == 1
    assert "xdut.xcore.xgm.et__2" in names
