"""studies/pieces: QT's Vce from a view's conv and compress records, and the worst of a figure."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "studies", "pieces"))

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
