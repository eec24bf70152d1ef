"""rf_pad: sizes, the pad rules it keeps, nothing under the pad, netlist against the reference."""
import os
import tomllib

import klayout.db as db
import pytest

from tafgrid import kit, lvs, rules
from tafgrid.cells import rf_pad

ROOT = os.path.join(os.path.dirname(__file__), "..")
REF = os.path.join(ROOT, "schematics", "rf_pad.spice")
UM = 1000


@pytest.fixture(scope="module")
def pad():
    return rf_pad.build()


def _region(b, layer):
    return db.Region(b.top.begin_shapes_rec(kit.layer(b.layout, layer))).merged()


def test_defaults_are_the_sizes():
    with open(os.path.join(ROOT, "designs", "sizes.toml"), "rb") as f:
        s = tomllib.load(f)["rf_pad"]
    assert {k: rf_pad.DEFAULTS[k] for k in ("dn_w_um", "dn_l_um", "dp_w_um", "dp_l_um")} == \
        {k: s[k] for k in ("dn_w_um", "dn_l_um", "dp_w_um", "dp_l_um")}
    # the plan's ESD budget, junction only
    assert 100.0 <= s["junction_ff"] <= 150.0


def test_compiler_netlist_matches_reference(built, tmp_path):
    res = lvs.compare(str(built / "spice" / "rf_pad.spice"), REF, "rf_pad", str(tmp_path))
    assert res.ok, res


def test_nothing_but_top_metal_under_the_pad(pad):
    under = _region(pad, "dfpad")
    assert under.area() > 0
    for layer in ("Activ", "NWell", "GatPoly", "Cont", "Metal1", "Metal2", "Metal3", "Metal4",
                  "Metal5", "TopMetal1", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2", "MIM"):
        assert (_region(pad, layer) & under).is_empty(), layer


def test_pad_keeps_its_recommended_rules(pad):
    opening = _region(pad, "dfpad")
    # Pad.d1R: Activ 11.2 um or more from the pad
    near = opening.sized(int(11.2 * UM))
    assert (_region(pad, "Activ") & near).is_empty()
    # Pad.fR: the TopMetal2 exit runs 7 um or more past the pad
    exit_ = _region(pad, "TopMetal2") - opening
    assert exit_.bbox().width() >= 7 * UM
    # Pad.kR: no TopVia2 under the opening
    assert (_region(pad, "TopVia2") & _region(pad, "Passiv")).is_empty()


def test_rings_closed_and_diodes_inside(pad, tmp_path):
    path = str(tmp_path / "rf_pad.gds")
    pad.layout.write(path)
    ly, top = rules.read(path, "rf_pad")
    fails, found = rules.check_rings(ly, top)
    assert fails == []
    assert sorted(r.kind for r in found if r.closed) == ["ntap", "ptap"]
    assert sorted(n for n, _ in rules.ringed_devices(ly, top)) == ["dantenna", "dpantenna"]


def test_ports_on_the_right_edge(pad):
    edge = _region(pad, "prBoundary.boundary").bbox()
    assert set(pad.ports) == {"PAD", "VCC", "VSS"}
    for name, pins in pad.ports.items():
        for metal, box in pins:
            assert box.right == edge.right, name
    assert pad.ports["PAD"][0][0] == "TopMetal2"


@pytest.mark.parametrize("name,value", [
    ("pad_um", 29.99), ("pad_um", 150.01), ("pad_um", 80.005), ("pad_um", "80"), ("pad_um", True),
    ("dn_w_um", 0.775), ("dn_w_um", 100.005), ("dn_l_um", 8.131), ("dp_w_um", None),
    ("dp_l_um", float("nan")),
])
def test_garbled_parameter_stops_with_its_name(name, value):
    with pytest.raises(ValueError, match=f"{name}="):
        rf_pad.build(**{name: value})


def test_rings_taller_than_the_flat_edge_stop():
    # an 80 um octagon's flat edge is 33.136 um; the rings take dn_l + dp_l + 8.4 um
    with pytest.raises(ValueError, match="flat edge"):
        rf_pad.check(80.0, 8.13, 8.13, 11.44, 16.61)
    rf_pad.check(80.0, 8.13, 8.13, 11.44, 16.6)
