"""studies/pieces: QT's Vce from a view's conv and compress records, and the worst of a figure."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "studies", "pieces"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import conv_post  # noqa: E402
import span_view  # noqa: E402
import view_post  # noqa: E402
import views  # noqa: E402
from tafgrid import measure  # noqa: E402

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
    deck.write_text(span_view.compress_deck(open(os.path.join(ROOT, "benches", "compress.sp")).read(), qt))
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
    deck.write_text(span_view.compress_deck(open(os.path.join(ROOT, "benches", "compress.sp")).read(), qt))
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


def test_evened_puts_the_difference_on_the_lighter_half():
    for e1, e2 in ((1.0, 1.5), (1.5, 1.0)):
        ohm = {"e1_q1": e1, "e2_q2": e2, "tail_re1": 0.4, "tail_re2": 5.9, "C1_q1": 1.7, "C2_q2": 1.5,
               "C1_q3q4": 23.0, "C2_q5q6": 24.4, "OUTP_q3q5": 5.7, "OUTN_q4q6": 6.2, "LOP_q3q6": 6.9,
               "LON_q4q5": 7.7, "VCC_rl1": 1.3, "OUTP_rl1": 1.1, "VCC_rl2": 2.4, "OUTN_rl2": 1.2,
               "fp_qf1": 7.9, "IFP_rs1": 2.1, "fn_qf2": 7.9, "IFN_rs2": 1.8, "VCC_rc1": 2.0,
               "cf1_qf1": 3.9, "VCC_rc2": 2.8, "cf2_qf2": 3.7}
        solved = [span_view.Solved(n, "", v, None, 1) for n, v in ohm.items()]
        extra = views.evened(lambda tile: solved)
        lighter = "e1_q1" if e1 < e2 else "e2_q2"
        assert extra["gm_stage"][lighter] == pytest.approx(0.5)
        assert extra["gm_stage"]["tail_re1"] == pytest.approx(5.5)
        assert extra["load_filter"] == {"OUTP_rl1": pytest.approx(1.2)}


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
