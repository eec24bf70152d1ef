"""studies/pieces/conv_pieces.py: QT's Vce read from a conv record."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "studies", "pieces"))

import conv_pieces  # noqa: E402
import conv_post  # noqa: E402
from tafgrid import measure  # noqa: E402


def record(path, waves):
    names, _ = conv_post.deck_columns(conv_pieces.DECK)
    times = [0.0, 1e-9, 2e-9, 3e-9]
    with open(path, "w") as f:
        for k, t in enumerate(times):
            f.write(" ".join(f"{t:.6e} {waves.get(n, [0.0] * 4)[k]:.6e}" for n in names) + "\n")


def test_qt_vce_at_the_operating_point_and_least(tmp_path):
    """tail 0.98, 1.00, 0.95, 1.02 V over et 0.5 V: 0.48 V at t = 0 and 0.45 V least."""
    path = tmp_path / "conv.txt"
    record(path, {"xdut.xcore.xgm.tail": [0.98, 1.0, 0.95, 1.02], "xdut.xcore.xgm.et": [0.5] * 4})
    assert conv_pieces.least_vce(str(path), "QT") == pytest.approx((0.48, 0.45))


def test_qt_vce_fails_on_an_unknown_pair_or_a_missing_record(tmp_path):
    path = tmp_path / "conv.txt"
    record(path, {})
    with pytest.raises(measure.MeasureError, match="0 vce lines for QX"):
        conv_pieces.least_vce(str(path), "QX")
    with pytest.raises(measure.MeasureError, match="file missing"):
        conv_pieces.least_vce(str(tmp_path / "none.txt"), "QT")
