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


def test_layer_map_comes_from_the_kit():
    assert kit.layer_numbers("Metal1") == (8, 0)
    assert kit.layer_numbers("Metal2.text") == (10, 25)
    assert kit.layer_numbers("prBoundary.boundary") == (189, 4)
    assert kit.read_grid_nm() == kit.GRID_NM == 5


def test_unknown_layer_stops():
    with pytest.raises(kit.KitError, match="not in the kit's layer map"):
        kit.layer_numbers("Metal9")


def _fake_kit(tmp_path, lyp_text):
    d = tmp_path / "ihp-sg13g2"
    (d / "libs.tech/klayout/python/sg13g2_pycell_lib").mkdir(parents=True)
    (d / "libs.tech/klayout/tech").mkdir(parents=True)
    if lyp_text is not None:
        (d / kit.LYP).write_text(lyp_text)
    return str(tmp_path)


def test_missing_layer_map_stops(tmp_path):
    with pytest.raises(kit.KitError, match="not readable"):
        kit.read_layer_map(pdk_root=_fake_kit(tmp_path, None))


def test_garbled_layer_map_stops(tmp_path):
    with pytest.raises(kit.KitError, match="not readable"):
        kit.read_layer_map(pdk_root=_fake_kit(tmp_path, "<layer-properties><properties>"))


def test_layer_map_without_metal1_stops(tmp_path):
    lyp = "<layer-properties><properties><name>Activ.drawing</name><source>1/0</source></properties></layer-properties>"
    with pytest.raises(kit.KitError, match="no Metal1.drawing"):
        kit.read_layer_map(pdk_root=_fake_kit(tmp_path, lyp))


def test_missing_grid_stops(tmp_path):
    with pytest.raises(kit.KitError, match="offgrid deck"):
        kit.read_grid_nm(pdk_root=_fake_kit(tmp_path, None))


def test_pcells_load_in_parallel_processes(tmp_path):
    """Eight processes load the kit's PCells at once, twice; each builds a cell that needs them.
    The kit's loader writes and removes one fixed file name in the temp folder."""
    import subprocess
    import sys
    code = ("from tafgrid import kit; kit.load_pcells(); from tafgrid.cells import rf_pad; "
            "rf_pad.build(); print('ok')")
    for _ in range(2):
        runs = [subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                 text=True, env=dict(os.environ, TMPDIR=str(tmp_path))) for _ in range(8)]
        outs = [r.communicate(timeout=120)[0] for r in runs]
        assert all(r.returncode == 0 and o.strip().endswith("ok") for r, o in zip(runs, outs)), outs
    assert os.listdir(tmp_path) == []
