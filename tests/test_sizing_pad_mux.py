"""rf_pad and probe_mux sizes: targets, schematics equal to the sizing, failures that must raise."""
import os

import pytest

from tafgrid.sizing import pad_mux, spice

ROOT = os.path.join(os.path.dirname(__file__), "..")


@pytest.fixture(scope="module")
def sizes(tmp_path_factory):
    wd = tmp_path_factory.mktemp("pad_mux")
    return pad_mux.rf_pad_sizes(wd / "rf_pad"), pad_mux.probe_mux_sizes(wd / "probe_mux")


def _um(token):
    assert token.endswith("u"), token
    return float(token[:-1])


def _devices(subckt_of, cell):
    """{name: (nets, model, w_um, l_um)} of a schematic's device lines."""
    _, body = subckt_of(os.path.join(ROOT, "schematics", f"{cell}.spice"), cell)
    out = {}
    for line in body:
        params = dict(t.split("=") for t in line if "=" in t)
        nets = [t for t in line[1:] if "=" not in t]
        out[line[0]] = (nets[:-1], nets[-1], _um(params["w"]), _um(params["l"]))
    return out


# ---- targets

def test_rf_pad_junction_in_budget_at_every_corner(sizes):
    pad, _ = sizes
    assert 100 <= pad["junction_ff_min"] <= pad["junction_ff_max"] <= 150
    assert abs(pad["junction_ff"] - 125) <= 1
    for key in ("dn_ff", "dp_ff"):
        assert abs(pad[key] - 62.5) <= 0.05 * 62.5, key


def test_rf_pad_sides_on_grid_and_not_under_default(sizes):
    pad, _ = sizes
    for key in ("dn_w_um", "dn_l_um", "dp_w_um", "dp_l_um"):
        assert pad[key] >= 0.78
        assert abs(pad[key] / 0.005 - round(pad[key] / 0.005)) < 1e-6, key


def test_probe_mux_loss_in_target(sizes):
    _, mux = sizes
    assert 0 < mux["loss_db_max"] <= 0.3
    assert mux["l_um"] == 0.45
    assert mux["ron_ohm"] > 0 and mux["c_off_ff"] > 0


# ---- schematics equal the sizing

def test_rf_pad_schematic_equals_sizing(sizes, subckt_of):
    pad, _ = sizes
    dev = _devices(subckt_of, "rf_pad")
    assert dev == {
        "XDP": (["PAD", "VCC"], "dpantenna", pad["dp_w_um"], pad["dp_l_um"]),
        "XDN": (["VSS", "PAD"], "dantenna", pad["dn_w_um"], pad["dn_l_um"]),
    }


def test_probe_mux_schematic_equals_sizing_deck(sizes, subckt_of, tmp_path):
    _, mux = sizes
    text = pad_mux.mux_subckt("probe_mux", mux["tg_n_w_um"], mux["tg_p_w_um"], mux["l_um"],
                              mux["inv_n_w_um"], mux["inv_p_w_um"])
    (tmp_path / "probe_mux.spice").write_text(text)
    want = _devices(lambda p, c: subckt_of(str(tmp_path / "probe_mux.spice"), c), "probe_mux")
    assert _devices(subckt_of, "probe_mux") == want
    assert want["XMNP"][:2] == (["PROBE", "SELB", "IFP", "VSS"], "sg13_hv_nmos")   # SEL = 0: IFP on
    assert want["XMPP"][:2] == (["PROBE", "SEL", "IFP", "VCC"], "sg13_hv_pmos")


# ---- picks: just past each limit, unequal values in both orders

def test_check_junction_limits():
    assert pad_mux.check_junction({"typ": 100.0, "slow": 150.0}) == (100.0, 150.0)
    assert pad_mux.check_junction({"slow": 150.0, "typ": 100.0}) == (100.0, 150.0)
    for bad in (99.99, 150.01):
        with pytest.raises(pad_mux.SizingError):
            pad_mux.check_junction({"typ": 125.0, "fast": bad})


def test_smallest_passing_both_orders_and_past_limit():
    assert pad_mux.smallest_passing({1.0: 0.5, 2.0: 0.29, 3.0: 0.1}) == 2.0
    assert pad_mux.smallest_passing({3.0: 0.1, 2.0: 0.29, 1.0: 0.5}) == 2.0
    assert pad_mux.smallest_passing({1.0: 0.3, 2.0: 0.2}) == 1.0
    with pytest.raises(pad_mux.SizingError):
        pad_mux.smallest_passing({1.0: 0.3001, 2.0: 0.31})


def test_check_phase_limits():
    pad_mux.check_phase({("typ", 1.5): -29.9, ("slow", 1.5): 29.9})
    for bad in (30.0, -30.0, 170.3):
        with pytest.raises(pad_mux.SizingError):
            pad_mux.check_phase({("typ", 1.5): 0.0, ("slow", 1.5): bad})


def test_closed_form_inverts_fit():
    coef = pad_mux.fit_square((4.0, 8.0, 16.0), [0.9 * s * s + 0.02 * 4 * s for s in (4.0, 8.0, 16.0)])
    s = pad_mux.side_for(coef, 62.5)
    assert abs(0.9 * s * s + 0.08 * s - 62.5) < 1e-9
    with pytest.raises(pad_mux.SizingError):
        pad_mux.side_for((0.0, 0.02, 0.0), 62.5)


# ---- failures that must raise

def test_unknown_corner_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.header("nokit_corner")
    with pytest.raises(spice.SpiceError):
        pad_mux.diode_ff(tmp_path, "nokit_corner", [8.0], [8.0], "bad")


def test_deck_without_models_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "header", lambda corner: "* no model lines")
    with pytest.raises(spice.SpiceError):
        pad_mux.rf_pad_sizes(tmp_path)
    with pytest.raises(spice.SpiceError):
        pad_mux.ron_ohm(tmp_path, 2.0)


def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError):
        pad_mux.rf_pad_sizes(tmp_path)
