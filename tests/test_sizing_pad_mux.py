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

def test_rf_pad_junction_at_every_corner(sizes):
    pad, _ = sizes
    assert (pad["esd"], pad["count"]) == ("2kv", 1)
    # cornerDIO loads one ESD library in every section
    assert pad["junction_ff_min"] == pad["junction_ff"] == pad["junction_ff_max"]
    assert abs(pad["dn_ff"] + pad["dp_ff"] - pad["junction_ff"]) <= 0.011
    assert pad["dp_ff"] < pad["dn_ff"]       # diodevdd stands reverse-biased by VCC


def test_rf_pad_series_resistance_from_the_cards(sizes):
    pad, _ = sizes
    # sg13g2_esd.lib: rs 200 and 289.6 ohm um2 over 35 um2
    assert (pad["dn_rs_ohm"], pad["dp_rs_ohm"]) == (5.71, 8.27)


def test_junction_hand_formula():
    card = {"cj0": 1e-15, "area": 10.0, "vj": 0.5, "m": 0.5}
    assert pad_mux.junction_hand_ff(card, 0.0) == pytest.approx(10.0)
    assert pad_mux.junction_hand_ff(card, 1.5) == pytest.approx(5.0)


def test_probe_mux_loss_in_target(sizes):
    _, mux = sizes
    assert 0 < mux["loss_db_max"] <= 0.3
    assert mux["l_um"] == 0.45
    assert mux["ron_ohm"] > 0 and mux["c_off_ff"] > 0


# ---- schematics equal the sizing

def test_rf_pad_schematic_equals_sizing(sizes, subckt_of):
    pad, _ = sizes
    _, body = subckt_of(os.path.join(ROOT, "schematics", "rf_pad.spice"), "rf_pad")
    assert [" ".join(line) for line in body] == [
        f"XDP VCC PAD VSS diodevdd_{pad['esd']}",
        f"XDN VCC PAD VSS diodevss_{pad['esd']}",
    ]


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

def test_check_hand_just_inside_and_past():
    pad_mux.check_hand(100.99, 100.0, "d")
    pad_mux.check_hand(99.01, 100.0, "d")
    for bad in (101.01, 98.99):
        with pytest.raises(pad_mux.SizingError):
            pad_mux.check_hand(bad, 100.0, "d")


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


# ---- failures that must raise

def test_unknown_corner_raises(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.header("nokit_corner")
    with pytest.raises(spice.SpiceError):
        pad_mux.esd_ff(tmp_path, "nokit_corner", "2kv", "bad")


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


def test_esd_card_missing_or_garbled(tmp_path):
    with pytest.raises(pad_mux.SizingError, match="no .subckt diodevdd_nokit"):
        pad_mux.esd_card("diodevdd_nokit")
    models = tmp_path / spice.MODELS
    models.mkdir(parents=True)
    with pytest.raises(pad_mux.SizingError, match="not readable"):
        pad_mux.esd_card("diodevdd_2kv", str(tmp_path))
    text = open(os.path.join(spice.pdk_root(), spice.MODELS, pad_mux.ESD_LIB)).read()
    (models / pad_mux.ESD_LIB).write_text(text.replace("DEV_A=35", "DEV_B=35", 1))
    with pytest.raises(pad_mux.SizingError, match="no DEV_A"):
        pad_mux.esd_card("diodevdd_2kv", str(tmp_path))
    (models / pad_mux.ESD_LIB).write_text(text.replace("cj0=8.716e-016", "cjo=8.716e-016"))
    with pytest.raises(pad_mux.SizingError, match="has no cj0"):
        pad_mux.esd_card("diodevdd_2kv", str(tmp_path))
