"""studies/pieces: QT's Vce from a view's conv and compress records, the worst of a figure, and
resistors put in series with one half of a pair."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "studies", "pieces"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import conv_post  # noqa: E402
import probes  # noqa: E402
import view_post  # noqa: E402
import views  # noqa: E402
from tafgrid import measure, spans  # noqa: E402

CONV = os.path.join(ROOT, "benches", "conv.sp")


def record(path, names, waves, times):
    with open(path, "w") as f:
        for k, t in enumerate(times):
            f.write(" ".join(f"{t:.6e} {waves.get(n, [0.0] * len(times))[k]:.6e}" for n in names) + "\n")


def test_qt_vce_at_the_operating_point_and_least(tmp_path):
    """tail 0.98, 1.00, 0.95, 1.02 V over et 0.5 V: 0.48 V at t = 0 and 0.45 V least."""
    names, _ = conv_post.deck_columns(CONV)
    path = tmp_path / "conv.txt"
    record(path, names, {"xdut.xcore.xgm.tail": [0.98, 1.0, 0.95, 1.02], "xdut.xcore.xgm.et": [0.5] * 4},
           [0.0, 1e-9, 2e-9, 3e-9])
    assert view_post.least_vce(str(path), CONV) == pytest.approx((0.48, 0.45))
    with pytest.raises(measure.MeasureError, match="0 vce lines for QX"):
        view_post.least_vce(str(path), CONV, "QX")
    with pytest.raises(measure.MeasureError, match="file missing"):
        view_post.least_vce(str(tmp_path / "none.txt"), CONV)


@pytest.mark.parametrize("first, second, least", [((0.48, 0.45), (0.47, 0.46), (0.47, 0.45)),
                                                   ((0.47, 0.46), (0.48, 0.45), (0.47, 0.45))])
def test_qt_vce_is_the_lesser_of_its_two_devices(tmp_path, first, second, least):
    """QT and QT.2 on nodes of their own: each figure is the lesser over both, in either order."""
    deck = tmp_path / "conv.sp"
    text = open(CONV).read().replace("* vce QT xdut.xcore.xgm.tail xdut.xcore.xgm.et",
                                     "* vce QT xdut.xcore.xgm.tail xdut.xcore.xgm.et\n* vce QT.2 xdut.xcore.xgm.t2 xdut.xcore.xgm.e2t")
    deck.write_text(text.replace("wrdata conv.txt", "wrdata conv.txt v(xdut.xcore.xgm.t2) v(xdut.xcore.xgm.e2t)", 1))
    names, pairs = conv_post.deck_columns(str(deck))
    path = tmp_path / "conv.txt"
    waves = {"xdut.xcore.xgm.et": [0.5] * 3, "xdut.xcore.xgm.e2t": [0.5] * 3,
             "xdut.xcore.xgm.tail": [0.5 + first[0], 0.5 + first[1], 0.5 + first[0]],
             "xdut.xcore.xgm.t2": [0.5 + second[0], 0.5 + second[1], 0.5 + second[0]]}
    record(path, names, waves, [0.0, 1e-9, 2e-9])
    assert view_post.least_vce(str(path), str(deck)) == pytest.approx(least)


def test_qt_vce_over_the_top_steps_kept_period(tmp_path):
    """The -8 dBm step holds from 142.5 to 155 ns and keeps 145 to 155 ns: 0.40 V at 140 ns is
    before it, 0.45 V at 150 ns the least inside."""
    qt = ("xdut.xcore.xgm.tail_qt", "xdut.xcore.xgm.et_qt")
    deck = tmp_path / "compress.sp"
    deck.write_text(probes.compress_deck(open(os.path.join(ROOT, "benches", "compress.sp")).read(), qt))
    record(tmp_path / view_post.QT_RECORD, qt, {qt[0]: [0.9, 1.0, 0.95, 0.97], qt[1]: [0.5] * 4},
           [140e-9, 146e-9, 150e-9, 155e-9])
    assert view_post.compress_qt(str(tmp_path), str(deck)) == pytest.approx(0.45)
    with pytest.raises(measure.MeasureError, match="0 steps at -7.0 dBm"):
        view_post.compress_qt(str(tmp_path), str(deck), -7.0)
    bare = tmp_path / "bare.sp"
    bare.write_text(open(os.path.join(ROOT, "benches", "compress.sp")).read())
    with pytest.raises(measure.MeasureError, match="no 'wrdata compress_vce.txt"):
        view_post.compress_qt(str(tmp_path), str(bare))
    os.remove(tmp_path / view_post.QT_RECORD)
    with pytest.raises(measure.MeasureError, match="file missing"):
        view_post.compress_qt(str(tmp_path), str(deck))


@pytest.mark.parametrize("first, second", [(0.45, 0.47), (0.47, 0.45)])
def test_compress_qt_takes_the_lesser_pair(tmp_path, first, second):
    qt = [("t1", "e1"), ("t2", "e2")]
    deck = tmp_path / "compress.sp"
    deck.write_text(probes.compress_deck(open(os.path.join(ROOT, "benches", "compress.sp")).read(), qt))
    record(tmp_path / view_post.QT_RECORD, ["t1", "e1", "t2", "e2"],
           {"t1": [1.0, 0.5 + first, 1.0], "e1": [0.5] * 3, "t2": [1.0, 0.5 + second, 1.0], "e2": [0.5] * 3},
           [146e-9, 150e-9, 155e-9])
    assert view_post.compress_qt(str(tmp_path), str(deck)) == pytest.approx(0.45)


def test_worst_takes_the_worse_end_in_either_order():
    low, high = {"loft_db": 30.1, "idd_ma": 5.9}, {"loft_db": 30.2, "idd_ma": 5.8}
    assert views.worst({"typ": low, "fast": high}, "loft_db") == (30.1, "typ")
    assert views.worst({"fast": high, "typ": low}, "loft_db") == (30.1, "typ")
    assert views.worst({"typ": low, "fast": high}, "idd_ma") == (5.9, "typ")
    assert views.worst({"fast": high, "typ": low}, "idd_ma") == (5.9, "typ")


def test_a_view_without_an_extraction_fails(tmp_path):
    sources = views.Sources(str(tmp_path))
    with pytest.raises(views.StudyError, match="no extraction .*quad_stage.spice"):
        views.make_view(sources, "quad_stage", str(tmp_path / "view"))


# gm_stage in small, its nets split as tafgrid extract writes them
HAND = """.subckt hand C2 VSS
X22 C2__1 b2__2 e2__4 VSS npn13g2 nx=10
X23 C2__2 b2__3 e2__5 VSS npn13g2 nx=10
X24 C1__1 b1__2 e1__4 VSS npn13g2 nx=10
X4 e2__1 tail__1 VSS rppd l=0.5u w=2u b=0
R0 e2__4 e2__1 0.25
.ends hand
"""


def hand(tmp_path, text=HAND):
    path = tmp_path / "hand.spice"
    path.write_text(text)
    return str(path)


def test_a_half_takes_its_extra_on_each_pin(tmp_path):
    """Q2's two emitters each take 1 ohm, 0.5 ohm for the half; Re's tail end of e2 takes 2."""
    path = hand(tmp_path)
    tail = views.pins("rppd", "end", 1, end="tail", other="e2")
    added = views.in_series(path, "hand", [("degeneration", views.Q2_EMITTERS, 0.5), ("tail", tail, 2.0)])
    assert added == ["Rseries_X22_3 e2__4 e2__4_X22 1", "Rseries_X23_3 e2__5 e2__5_X23 1",
                     "Rseries_X4_2 tail__1 tail__1_X4 2"]
    lines = open(path).read().splitlines()
    assert "X22 C2__1 b2__2 e2__4_X22 VSS npn13g2 nx=10" in lines
    assert "X24 C1__1 b1__2 e1__4 VSS npn13g2 nx=10" in lines
    assert "X4 e2__1 tail__1_X4 VSS rppd l=0.5u w=2u b=0" in lines
    assert lines[-2:] == ["Rseries_X4_2 tail__1 tail__1_X4 2", ".ends hand"]


def test_extras_on_the_same_pins_add_up(tmp_path):
    path = hand(tmp_path)
    edits = [("even", views.Q2_EMITTERS, 0.25), ("degeneration", views.Q2_EMITTERS, 0.5)]
    added = views.in_series(path, "hand", edits)
    assert added[0] == "Rseries_X22_3 e2__4 e2__4_X22 1.5"
    assert views.in_series(hand(tmp_path), "hand", [("balanced", views.Q2_EMITTERS, 0.0)]) == []


def test_a_case_without_its_cards_fails_by_name(tmp_path):
    with pytest.raises(views.StudyError, match="e1 side: 1 npn13g2 emitter pins with base on b1 .* expected 2"):
        views.in_series(hand(tmp_path), "hand", [("degeneration, e1 side", views.Q1_EMITTERS, 0.5)])
    with pytest.raises(views.StudyError, match="loads: 0 rppd end pins with end on OUTN, other on VCC"):
        views.in_series(hand(tmp_path), "hand", [("loads", views.IMBALANCE[3][2], 0.5)])
    with pytest.raises(views.StudyError, match="degeneration: -0.5 ohm"):
        views.in_series(hand(tmp_path), "hand", [("degeneration", views.Q2_EMITTERS, -0.5)])
    with pytest.raises(views.StudyError, match="no npn13g2 pin drain"):
        views.pins("npn13g2", "drain", 1, base="b2")


def test_a_garbled_netlist_fails(tmp_path):
    path = hand(tmp_path, HAND.replace("X23 C2__2 b2__3 e2__5 VSS npn13g2", "X23 C2__2 b2__3 npn13g2"))
    with pytest.raises(probes.NetlistError, match=r"hand.spice:3: line not read: X23"):
        views.in_series(path, "hand", [("degeneration", views.Q2_EMITTERS, 0.5)])


def test_every_half_fits_the_reference_schematics():
    pairs = {(tile, name) for tile, kinds in spans.NAMES.items() for name, kind in kinds.items() if kind == "pair"}
    assert set(views.HALVES) == pairs
    chosen = [(tile, h) for (tile, _), halves in views.HALVES.items() for h in halves]
    chosen += [(tile, h) for _, tile, h in views.IMBALANCE] + [("load_filter", h) for h in views.CF1_PLATES]
    for tile, h in chosen:
        netlist = probes.read_netlist(os.path.join(ROOT, "schematics", f"{tile}.spice"), tile)
        assert len(views.select(netlist, h)) == h.count, (tile, h.describe())


class Tables:
    def __init__(self, sides):
        self.sides = sides

    def __call__(self, tile):
        table = spans.Table(tile, "")
        table.spans = [spans.judge(tile, name, "pair", [[a], [b]])
                       for (t, name), (a, b) in self.sides.items() if t == tile]
        return table


def test_evened_puts_the_difference_on_the_lighter_half():
    for e1, e2 in ((1.0, 1.5), (1.5, 1.0)):
        sides = {key: (1.0, 1.0) for key in views.HALVES}
        sides[("gm_stage", "emitters")] = (e1, e2)
        sides[("gm_stage", "tail")] = (0.4, 5.9)
        extra = views.evened(Tables(sides))
        gm = {case: (chosen, ohm) for case, chosen, ohm in extra["gm_stage"]}
        lighter = views.Q1_EMITTERS if e1 < e2 else views.Q2_EMITTERS
        assert gm["even gm_stage emitters"] == (lighter, pytest.approx(0.5))
        assert gm["even gm_stage tail"] == (views.HALVES[("gm_stage", "tail")][0], pytest.approx(5.5))
    del sides[("level_shifter", "drops")]
    with pytest.raises(views.StudyError, match="level_shifter drops: no pair figure"):
        views.evened(Tables(sides))


def test_a_run_without_its_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "dc" / "typ"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("idd_ma = 5.15e+00\n")
    figures, _ = views.read_runs(str(tmp_path), ["dc"], ["typ"], 0)
    assert figures == {"dc": {"typ": {"idd_ma": 5.15}}}
    (folder / "run.log").write_text("Circuit: run at tt\n")
    with pytest.raises(views.StudyError, match="run.log: no idd_ma"):
        views.read_runs(str(tmp_path), ["dc"], ["typ"], 0)
    (folder / "run.log").write_text("idd_ma = nope\n")
    with pytest.raises(views.StudyError, match="idd_ma = nope is not a number"):
        views.read_runs(str(tmp_path), ["dc"], ["typ"], 0)
    (folder / "run.log").write_text("idd_ma = 5.15e+00\n")
    with pytest.raises(views.StudyError, match="dc slow: no .*run.log"):
        views.read_runs(str(tmp_path), ["dc"], ["typ", "slow"], 0)
