"""guard_ring: parameters, a closed ring of either kind, prBoundary and pin, bytes, the ptap
shapes that hbt_pair and switch_quad draw through draw(), the kit's tap marking of the standalone
cell, compiler netlist against schematics/guard_ring.spice.
"""
import hashlib
import os

import klayout.db as db
import pytest

from tafgrid import cli, kit, lvs
from tafgrid.cells import guard_ring
from tafgrid.cells import draw
from tafgrid.cells.draw import Drawer

REF = os.path.join(os.path.dirname(__file__), "..", "schematics", "guard_ring.spice")
SETS = [{}, {"kind": "ntap"}, {"inner_w_um": 40.0, "inner_h_um": 12.0},
        {"kind": "ntap", "inner_w_um": 1.0, "inner_h_um": 1.0}, {"inner_w_um": 1.0, "inner_h_um": 1.0},
        {"kind": "ntap", "inner_w_um": 7.005, "inner_h_um": 3.0, "ring_w_um": 1.2}]


@pytest.mark.parametrize("name, value", [
    ("inner_w_um", 0.5), ("inner_w_um", 1000.5), ("inner_w_um", "10"), ("inner_w_um", True),
    ("inner_w_um", None), ("inner_w_um", 10.002),
    ("inner_h_um", 0.0), ("inner_h_um", "10"), ("inner_h_um", 10.0001), ("inner_h_um", False),
    ("ring_w_um", 0.5), ("ring_w_um", 0.605), ("ring_w_um", "0.6"), ("ring_w_um", True), ("ring_w_um", 0.6001),
    ("kind", "PTAP"), ("kind", ""), ("kind", None), ("kind", ["ptap"]), ("kind", 1),
])
def test_garbled_parameter_stops_with_its_name(name, value):
    with pytest.raises(ValueError, match=f"^{name}="):
        guard_ring.build(**{name: value})


def _region(ly, top, name):
    return db.Region(top.shapes(kit.layer(ly, name)))


@pytest.mark.parametrize("kw", SETS)
def test_ring_is_closed(tmp_path, kw, written_and_read):
    ly, top, p = written_and_read(tmp_path, guard_ring, kw)
    act = _region(ly, top, "Activ").merged()
    assert act.count() == 1
    (ring,) = list(act.each())
    assert ring.holes() == 1
    w = kit.nm(p["ring_w_um"])
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    assert (hole.width(), hole.height()) == (kit.nm(p["inner_w_um"]), kit.nm(p["inner_h_um"]))
    assert ring.bbox() == hole.enlarged(w, w)
    # every Cont on the ring's Activ, at least Cnt.c inside it; the Metal1 ring is closed too
    cont = _region(ly, top, "Cont")
    enc = kit.nm(kit.RULES["Cnt.c"])
    assert cont.count() > 4 and (cont - act.sized(-enc)).is_empty()
    m1 = _region(ly, top, "Metal1").merged()
    assert m1.count() == 1 and list(m1.each())[0].holes() == 1


@pytest.mark.parametrize("kw", SETS)
def test_implant_well_boundary_and_pin(tmp_path, kw, written_and_read):
    ly, top, p = written_and_read(tmp_path, guard_ring, kw)
    act = _region(ly, top, "Activ")
    psd, nwell = _region(ly, top, "pSD"), _region(ly, top, "NWell")
    if p["kind"] == "ptap":
        assert nwell.is_empty() and (act - psd).is_empty()
        port = "VSS"
    else:
        # n+ ring: no pSD; one NWell over the ring and all it surrounds, 0.24 um (NW.e) or more
        assert psd.is_empty()
        assert nwell.merged().count() == 1 and nwell.merged().is_box()
        assert act.bbox().enlarged(240, 240).inside(nwell.bbox())
        port = "VCC"
    (bound,) = [s.bbox() for s in top.shapes(kit.layer(ly, "prBoundary.boundary")).each()]
    assert top.bbox().inside(bound)                   # prBoundary holds every shape
    assert draw.check_halo(ly, top, guard_ring.build(**kw).ports, bound) == []   # with its halo
    (pin,) = [s.bbox() for s in top.shapes(kit.layer(ly, "Metal1.pin")).each()]
    assert pin.bottom == bound.bottom                 # the pin reaches the cell's edge
    assert (db.Region(pin) - _region(ly, top, "Metal1")).is_empty()
    texts = [s.text for s in top.shapes(kit.layer(ly, "Metal1.text")).each() if s.is_text()]
    assert [t.string for t in texts] == [port] and pin.contains(db.Point(texts[0].trans.disp.x, texts[0].trans.disp.y))
    assert guard_ring.build(**kw).subckt.ports == [port]


def _gds_bytes(b):
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.write_context_info = False
    opt.gds2_write_timestamps = False      # klayout stamps the write time otherwise
    return b.layout.write_bytes(opt)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_same_input_gives_same_bytes(kind):
    a, b = guard_ring.build(kind=kind), guard_ring.build(kind=kind)
    assert _gds_bytes(a) == _gds_bytes(b)
    assert a.subckt.spice() == b.subckt.spice()


def draw_digest(kind, box, w):
    """sha256 of the shapes draw() writes, one sorted line a shape: 'layer/datatype box'."""
    ly = kit.new_layout()
    top = ly.create_cell("t")
    guard_ring.draw(Drawer(ly, top), box, kind, w)
    rows = sorted(f"{ly.get_info(li).layer}/{ly.get_info(li).datatype} {s.bbox()}"
                  for li in ly.layer_indexes() for s in top.shapes(li).each())
    return hashlib.sha256("\n".join(rows).encode()).hexdigest()


# Digests of the guard_ring.py that hbt_pair and switch_quad were built with before the ntap kind
# and the standalone cell were finished (2026-12-22): draw() must keep writing these shapes.
DRAWN = [
    ("ptap", db.Box(0, 0, 11200, 11200), 600, "03ecb6962a8ff6441e4c1b8e7e3ff4c02dacb1de2b7d919a43308a38b9816769"),
    ("ptap", db.Box(-3000, 500, 40000, 17700), 600, "294e76963b866f93072f4b112a363a6151f48ce0bc2d45028121f72638d2911a"),
    ("ntap", db.Box(0, 0, 11200, 11200), 600, "9e5e56941ea4ee84ce52845ad05699ce310164d9e0cabcaa4bfe4d2a2ee78f0b"),
]


@pytest.mark.parametrize("kind, box, w, digest", DRAWN)
def test_draw_writes_the_shapes_it_wrote_before(kind, box, w, digest):
    assert draw_digest(kind, box, w) == digest


def test_compiler_netlist_against_reference_by_netgen(tmp_path, subckt_of):
    _, sp = cli.write_cell("guard_ring", str(tmp_path / "build"))
    tie = [["XR1", "VSS", "sub", "ptap1", "A=25.44p", "P=84.8u"]]
    assert subckt_of(sp, "guard_ring") == subckt_of(REF, "guard_ring") == (["VSS"], tie)
    res = lvs.compare(sp, REF, "guard_ring", str(tmp_path / "netgen"))
    assert (res.ok, res.verdict) == (True, "match"), res


@pytest.mark.parametrize("kind, card, substrate", [
    ("ptap", "XR1 VSS sub ptap1 A=37.44p P=124.8u", True),
    ("ntap", "XR1 VCC well ntap1 A=37.44p P=124.8u", False),
])
def test_tap_marking_by_hand(kind, card, substrate):
    """Around 15 x 15 um with 0.6 um sides the ring's Activ is 16.2 um square outside:
    A = 16.2^2 - 15^2 = 37.44 um2, P = 4 x 16.2 + 4 x 15 = 124.8 um."""
    b = guard_ring.build(inner_w_um=15.0, inner_h_um=15.0, kind=kind)
    assert b.subckt.instances[0].card() == card
    ly, top = b.layout, b.top
    marked = db.Region(top.begin_shapes_rec(kit.layer(ly, "Substrate")))
    activ = db.Region(top.begin_shapes_rec(kit.layer(ly, "Activ")))
    assert (marked ^ activ).is_empty() if substrate else marked.is_empty()
    texts = [s.text_string for s in top.shapes(kit.layer(ly, "TEXT")).each()]
    assert texts == [guard_ring.TIES[kind][2]]


def test_draw_adds_no_tap_marking():
    ly = kit.new_layout()
    top = ly.create_cell("t")
    guard_ring.draw(Drawer(ly, top), db.Box(0, 0, 11200, 11200), "ptap", 600)
    assert top.shapes(kit.layer(ly, "Substrate")).is_empty()
    assert top.shapes(kit.layer(ly, "TEXT")).is_empty()
