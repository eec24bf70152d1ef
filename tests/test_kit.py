import os
import subprocess
import sys

import pytest

from tafgrid import kit


def test_empty_pdk_root_stops():
    with pytest.raises(kit.KitError, match="PDK_ROOT is empty"):
        kit.kit_root(pdk_root="")


def test_wrong_kit_name_stops():
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        kit.kit_root(kit="nokit")


def test_pdk_root_without_the_kit_stops(tmp_path):
    with pytest.raises(kit.KitError, match="not found under PDK_ROOT"):
        kit.kit_root(pdk_root=str(tmp_path))


def test_kit_loads_npn13g2():
    ly = kit.new_layout()
    c = kit.pcell(ly, "npn13G2", {"Nx": 2})
    assert c.bbox().width() > 0


def test_off_grid_value_stops():
    assert kit.nm(2.005) == 2005
    with pytest.raises(kit.KitError, match="off the 5 nm grid"):
        kit.nm(2.002)


@pytest.mark.parametrize("root, says", [("", "PDK_ROOT is empty"), ("EMPTYDIR", "not found under PDK_ROOT")])
def test_cli_stops_on_a_missing_kit(tmp_path, root, says):
    env = dict(os.environ, PDK_ROOT=str(tmp_path) if root == "EMPTYDIR" else root)
    r = subprocess.run([sys.executable, "-m", "tafgrid", "layouts", "--out", str(tmp_path / "b")],
                       env=env, capture_output=True, text=True, timeout=120)
    assert r.returncode == 2
    assert says in r.stderr
    assert not (tmp_path / "b" / "gds").exists()
