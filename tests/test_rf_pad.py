"""rf_pad: the ESD class and count, the pad rules it keeps, nothing under the pad, rings, the
netlist against the reference."""
import os
import tomllib

import klayout.db as db
import pytest

from tafgrid import kit, leads, lvs, rules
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
    assert (rf_pad.DEFAULTS["esd"], rf_pad.DEFAULTS["count"]) == (s["esd"], s["count"])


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


def _rings(cell, tmp_path):
    """(ring failures, closed rings as (kind, holes), ringed devices) of a built rf_pad."""
    path = str(tmp_path / "rf_pad.gds")
    cell.layout.write(path)
    ly, top = rules.read(path, "rf_pad")
    fails, found = rules.check_rings(ly, top)
    return fails, [(r.kind, r.polygon.holes()) for r in found if r.closed], [n for n, _ in rules.ringed_devices(ly, top)]


def test_rings_closed_and_diodes_inside(pad, tmp_path):
    assert _rings(pad, tmp_path) == ([], [("ptap", 1)], ["esd", "esd"])


def test_four_columns_share_their_ring_sides(tmp_path):
    four = rf_pad.build(count=4)
    assert _rings(four, tmp_path) == ([], [("ptap", 4)], ["esd"] * 8)
    cards = [c for c in four.subckt.spice().splitlines() if c.startswith("X")]
    assert sum("diodevdd_2kv" in c for c in cards) == sum("diodevss_2kv" in c for c in cards) == 4


@pytest.mark.parametrize("esd,width", [("2kv", 9.72), ("4kv", 14.32)])
def test_the_cells_are_of_the_class_asked(esd, width):
    b = rf_pad.build(esd=esd)
    found = leads.esd_terminals(b.layout, b.top)
    assert sorted(m for m, _, _ in found) == [f"diodevdd_{esd}", f"diodevss_{esd}"]
    outline = _region(b, "Recog.esd")
    # turned R90 and R270: the short side stands upright
    assert sorted({round(p.bbox().height() / UM, 2) for p in outline.each()}) == [width]
    # VDD PAD VSS: the combs on Metal2, the outer ring on Metal1
    layers = {m: [(r, ts[0].layer) for r, ts in roles] for m, _, roles in found}
    assert layers[f"diodevdd_{esd}"] == [("VDD", "Metal2"), ("PAD", "Metal2"), ("VSS", "Metal1")]
    assert layers[f"diodevss_{esd}"] == [("VDD", "Metal1"), ("PAD", "Metal2"), ("VSS", "Metal2")]


def test_pad_strap_joins_both_pad_combs(pad):
    c = leads.Conductors(pad.layout, pad.top)
    (_, _, up), (_, _, down) = leads.esd_terminals(pad.layout, pad.top)
    pad_pin = c.pins("PAD", own=True)
    for roles in (up, down):
        combs = dict(roles)["PAD"]
        assert c.on_net(combs, pad_pin[0]) == combs


def test_ports_on_the_right_edge(pad):
    edge = _region(pad, "prBoundary.boundary").bbox()
    assert set(pad.ports) == {"PAD", "VCC", "VSS"}
    for name, pins in pad.ports.items():
        for metal, box in pins:
            assert box.right == edge.right, name
    assert {n: p[0][0] for n, p in pad.ports.items()} == {"PAD": "TopMetal2", "VCC": "Metal2", "VSS": "Metal2"}


@pytest.mark.parametrize("name,value", [
    ("pad_um", 29.99), ("pad_um", 150.01), ("pad_um", 80.005), ("pad_um", "80"), ("pad_um", True),
    ("esd", "nokit"), ("esd", "2KV"), ("esd", None), ("count", 0), ("count", 5), ("count", 1.0),
    ("count", True),
])
def test_garbled_parameter_stops_with_its_name(name, value):
    with pytest.raises(ValueError, match=f"{name}="):
        rf_pad.build(**{name: value})
