"""sub_grid: parameters, contact pitch read back from the GDS, VSS pins on every edge, bytes,
the kit's ptap1 marking, compiler netlist against schematics/sub_grid.spice.
"""
import os

import klayout.db as db
import pytest

from tafgrid import cli, kit, lvs
from tafgrid.cells import draw, sub_grid

REF = os.path.join(os.path.dirname(__file__), "..", "schematics", "sub_grid.spice")
SETS = [{}, {"cols": 1, "rows": 1}, {"cols": 8, "rows": 3, "pitch_um": 3.5},
        {"cols": 3, "rows": 2, "pitch_um": 0.68}, {"cols": 2, "rows": 4, "pitch_um": 1.005}]


@pytest.mark.parametrize("name, value", [
    ("cols", 0), ("cols", 101), ("cols", "5"), ("cols", 5.0), ("cols", True), ("cols", None),
    ("rows", 0), ("rows", 101), ("rows", "5"), ("rows", 2.5), ("rows", False),
    ("pitch_um", 0.675), ("pitch_um", 20.5), ("pitch_um", 2.002), ("pitch_um", "2"),
    ("pitch_um", True), ("pitch_um", None), ("pitch_um", -2.0),
])
def test_garbled_parameter_stops_with_its_name(name, value):
    with pytest.raises(ValueError, match=f"^{name}="):
        sub_grid.build(**{name: value})


def _boxes(ly, top, name):
    return [s.bbox() for s in top.shapes(kit.layer(ly, name)).each()]


@pytest.mark.parametrize("kw", SETS)
def test_contacts_lie_exactly_at_the_pitch(tmp_path, kw, written_and_read):
    ly, top, p = written_and_read(tmp_path, sub_grid, kw)
    pitch = kit.nm(p["pitch_um"])
    conts = _boxes(ly, top, "Cont")
    assert len(conts) == p["cols"] * p["rows"]
    assert all(b.width() == b.height() == kit.nm(kit.RULES["Cnt.a"]) for b in conts)
    xs = sorted({b.center().x for b in conts})
    ys = sorted({b.center().y for b in conts})
    assert (len(xs), len(ys)) == (p["cols"], p["rows"])
    assert {(b.center().x, b.center().y) for b in conts} == {(x, y) for x in xs for y in ys}
    assert all(b - a == pitch for a, b in zip(xs, xs[1:]))
    assert all(b - a == pitch for a, b in zip(ys, ys[1:]))
    # one p+ plate under them all; the end contacts within half the pitch of its edges
    (plate,) = _boxes(ly, top, "Activ")
    assert (db.Region(plate) & db.Region(_boxes(ly, top, "pSD"))).area() == plate.area()
    for lo, hi, a_lo, a_hi in ((xs[0], xs[-1], plate.left, plate.right), (ys[0], ys[-1], plate.bottom, plate.top)):
        assert 2 * (lo - a_lo) <= pitch and 2 * (a_hi - hi) <= pitch
    # abutment keeps the pitch: last contact to the right edge plus first contact to the left edge
    (bound,) = _boxes(ly, top, "prBoundary.boundary")
    assert (bound.right - xs[-1]) + (xs[0] - bound.left) == pitch
    assert (bound.top - ys[-1]) + (ys[0] - bound.bottom) == pitch


@pytest.mark.parametrize("kw", SETS)
def test_vss_pins_touch_all_four_edges_and_the_boundary_holds_every_shape(tmp_path, kw, written_and_read):
    ly, top, p = written_and_read(tmp_path, sub_grid, kw)
    (bound,) = _boxes(ly, top, "prBoundary.boundary")
    pins = _boxes(ly, top, "Metal1.pin")
    assert len(pins) == 2 * (p["cols"] + p["rows"])
    edges = {"left": [b for b in pins if b.left == bound.left], "right": [b for b in pins if b.right == bound.right],
             "bottom": [b for b in pins if b.bottom == bound.bottom], "top": [b for b in pins if b.top == bound.top]}
    assert len(edges["left"]) == len(edges["right"]) == p["rows"]
    assert len(edges["bottom"]) == len(edges["top"]) == p["cols"]
    assert all(any(b in e for e in edges.values()) for b in pins)        # every pin on an edge
    metal = db.Region(_boxes(ly, top, "Metal1"))
    texts = [(s.text.string, s.text.trans.disp) for s in top.shapes(kit.layer(ly, "Metal1.text")).each() if s.is_text()]
    for b in pins:
        assert (db.Region(b) - metal).is_empty()
        assert any(name == "VSS" and b.contains(db.Point(pt.x, pt.y)) for name, pt in texts)
    assert {name for name, _ in texts} == {"VSS"}
    # the mesh is one piece of Metal1, and it reaches all four edges
    assert metal.merged().count() == 1 and metal.bbox() == bound
    assert top.bbox() == bound                                            # prBoundary holds every shape
    assert draw.check_halo(ly, top, sub_grid.build(**kw).ports, bound) == []   # and keeps the halo


def _gds_bytes(b):
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.write_context_info = False
    opt.gds2_write_timestamps = False      # klayout stamps the write time otherwise
    return b.layout.write_bytes(opt)


def test_same_input_gives_same_bytes():
    kw = {"cols": 8, "rows": 3, "pitch_um": 3.5}
    a, b = sub_grid.build(**kw), sub_grid.build(**kw)
    assert _gds_bytes(a) == _gds_bytes(b)
    assert a.subckt.spice() == b.subckt.spice()
    assert _gds_bytes(sub_grid.build()) != _gds_bytes(a)


def test_compiler_netlist_against_reference_by_netgen(tmp_path, subckt_of):
    _, sp = cli.write_cell("sub_grid", str(tmp_path / "build"))
    tie = [["XR1", "VSS", "sub", "ptap1", "A=92.5444p", "P=38.48u"]]
    assert subckt_of(sp, "sub_grid") == subckt_of(REF, "sub_grid") == (["VSS"], tie)
    # netgen takes ptap1 as a black box and compares its A and P
    res = lvs.compare(sp, REF, "sub_grid", str(tmp_path / "netgen"))
    assert (res.ok, res.verdict) == (True, "match"), res


def test_reference_with_another_tap_area_fails_in_netgen(tmp_path):
    _, sp = cli.write_cell("sub_grid", str(tmp_path / "build"))
    wrong = tmp_path / "sub_grid.spice"
    wrong.write_text(open(REF).read().replace("A=92.5444p", "A=90p"))
    res = lvs.compare(sp, str(wrong), "sub_grid", str(tmp_path / "netgen"))
    assert (res.ok, res.verdict) == (False, "mismatch"), res
    assert "A circuit1: 9.25444e-11 circuit2: 9e-11" in res.reason, res


def test_tap_marking_by_hand():
    """8 x 3 at 3.5 um: the cell is 28 x 10.5 um and the plate 0.19 um inside it, 27.62 x
    10.12 um: A = 279.5144 um2, P = 75.48 um. One Substrate box on the plate, one "sub!" text."""
    b = sub_grid.build(cols=8, rows=3, pitch_um=3.5)
    assert b.subckt.instances[0].card() == "XR1 VSS sub ptap1 A=279.5144p P=75.48u"
    ly, top = b.layout, b.top
    substrate = db.Region(top.begin_shapes_rec(kit.layer(ly, "Substrate")))
    activ = db.Region(top.begin_shapes_rec(kit.layer(ly, "Activ")))
    assert (substrate ^ activ).is_empty() and substrate.count() == 1
    texts = [s.text_string for s in top.shapes(kit.layer(ly, "TEXT")).each()]
    assert texts == ["sub!"]
