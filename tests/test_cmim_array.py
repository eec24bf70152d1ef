"""cmim_array: parameter checks, device count, netlist against the reference, same bytes, pins."""
import os

import klayout.db as db
import pytest

from tafgrid import kit, lvs, netlist
from tafgrid.cells import cmim_array, draw

REF = os.path.join(os.path.dirname(__file__), "..", "schematics", "cmim_array.spice")
SETS = [{}, {"nx": 1, "ny": 1}, {"nx": 4, "ny": 1},
        {"nx": 3, "ny": 3, "w_um": 10.0, "l_um": 10.0}, {"nx": 1, "ny": 1, "w_um": 3.2, "l_um": 3.2},
        {"nx": 1, "ny": 1, "w_um": 5.0, "l_um": 5.0, "top_pin_um": 3.8}]


def _region(b, layer):
    return db.Region(b.top.begin_shapes_rec(kit.layer(b.layout, layer))).merged()


def _boundary(b):
    return db.Region(b.top.shapes(kit.layer(b.layout, "prBoundary.boundary"))).bbox()


@pytest.mark.parametrize("name,value", [
    ("nx", 0), ("nx", 11), ("nx", "2"), ("nx", 2.0), ("nx", True), ("nx", None),
    ("ny", 0), ("ny", 11), ("ny", "2"), ("ny", 2.5), ("ny", False),
    ("w_um", 3.195), ("w_um", 70.005), ("w_um", 6.993), ("w_um", "6.99"), ("w_um", True),
    ("w_um", float("nan")), ("w_um", -6.99),
    ("l_um", 3.195), ("l_um", 70.005), ("l_um", 6.993), ("l_um", "6.99"), ("l_um", None),
    ("l_um", float("inf")),
])
def test_garbled_parameter_stops_with_its_name(name, value):
    with pytest.raises(ValueError, match=f"{name}="):
        cmim_array.build(**{name: value})


def test_array_over_mim_gr_stops():
    # 10 x 10 units of 42 x 42 um: 176400 um2 of MIM, over MIM.gR 174800 um2
    with pytest.raises(ValueError, match="MIM.gR"):
        cmim_array.check(10, 10, 42.0, 42.0)
    cmim_array.check(10, 10, 41.8, 41.8)     # 174724 um2


def test_limits_build():
    for w, l in ((3.2, 3.2), (70.0, 70.0), (3.2, 70.0)):
        b = cmim_array.build(nx=1, ny=1, w_um=w, l_um=l)
        assert len(b.subckt.instances) == 1


def test_unit_capacitance_is_the_models():
    # cap_cmim: CJ 1.5e-15 and CJSW 40e-18 with w, l in um: 73.29 + 1.12 fF
    assert cmim_array.unit_cap_ff(6.99, 6.99) == pytest.approx(74.408, abs=0.001)
    assert cmim_array.unit_cap_ff(70.0, 70.0) < cmim_array.CMAX_FF


@pytest.mark.parametrize("params", SETS)
def test_device_count_is_nx_ny(params):
    b = cmim_array.build(**params)
    p = dict(cmim_array.DEFAULTS, **params)
    n = p["nx"] * p["ny"]
    w, l = draw.um_text(kit.nm(p["w_um"])), draw.um_text(kit.nm(p["l_um"]))
    assert [i.card() for i in b.subckt.instances] == [f"XC{k + 1} TOP BOT cap_cmim w={w} l={l}" for k in range(n)]
    assert b.subckt.ports == ["TOP", "BOT"]
    assert sum(1 for _ in b.top.each_inst()) == n
    assert _region(b, "MIM").count() == n


def test_compiler_netlist_matches_reference(tmp_path):
    b = cmim_array.build()
    sp = tmp_path / "cmim_array.spice"
    sp.write_text(netlist.write([b.subckt], "cmim_array at its defaults"))
    res = lvs.compare(str(sp), REF, "cmim_array", str(tmp_path / "netgen"))
    assert res.ok, res


def test_other_size_does_not_match_reference(tmp_path):
    b = cmim_array.build(w_um=7.0)
    sp = tmp_path / "cmim_array.spice"
    sp.write_text(netlist.write([b.subckt], "cmim_array w_um=7.0"))
    res = lvs.compare(str(sp), REF, "cmim_array", str(tmp_path / "netgen"))
    assert not res.ok


def _bytes(tmp_path, tag, params):
    b = cmim_array.build(**params)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    opt.gds2_write_timestamps = False
    path = tmp_path / f"{tag}.gds"
    b.layout.write(str(path), opt)
    return path.read_bytes(), netlist.write([b.subckt], "cmim_array")


@pytest.mark.parametrize("params", [{}, {"nx": 3, "ny": 3, "w_um": 10.0, "l_um": 10.0}])
def test_same_input_same_bytes(tmp_path, params):
    assert _bytes(tmp_path, "a", params) == _bytes(tmp_path, "b", params)


@pytest.mark.parametrize("params", SETS)
def test_pins_on_edges(params):
    b = cmim_array.build(**params)
    edge = _boundary(b)
    (tm, top), = b.ports["TOP"]
    (bm, bot), = b.ports["BOT"]
    assert (tm, bm) == ("TopMetal1", "Metal5")
    assert top.left == edge.left and bot.right == edge.right
    for pin in (top, bot):
        assert pin.width() >= 2000 and pin.height() >= 2000
        assert edge.contains(pin.p1) and edge.contains(pin.p2)
    for metal, pin, name in ((tm, top, "TOP"), (bm, bot, "BOT")):
        assert (_region(b, metal + ".pin") ^ db.Region(pin)).is_empty()
        texts = [s.text for s in b.top.shapes(kit.layer(b.layout, metal + ".text")).each() if s.is_text()]
        assert [t.string for t in texts] == [name]
        assert pin.contains(texts[0].trans.disp.to_p())
        assert (db.Region(pin) - _region(b, metal)).is_empty()


@pytest.mark.parametrize("params", SETS)
def test_pin_columns_clear_for_landing_stacks(params):
    """Under TOP down to Metal3 no BOT metal within spacing; over BOT up to TopMetal2 no TOP metal."""
    b = cmim_array.build(**params)
    (_, top), = b.ports["TOP"]
    (_, bot), = b.ports["BOT"]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "TopMetal2"):
        assert _region(b, layer).is_empty(), layer
    near = lambda layer, pin, sp: _region(b, layer) & db.Region(pin.enlarged(sp, sp))
    assert near("Metal5", top, 600 - 5).is_empty()      # M5.f 0.6 um
    assert near("TopMetal1", bot, 1640 - 5).is_empty()      # TM1.b 1.64 um
    assert near("MIM", bot, 600 - 5).is_empty()        # MIM.e 0.6 um
    assert near("MIM", top, 600 - 5).is_empty()


@pytest.mark.parametrize("params", SETS)
def test_shapes_keep_the_halo(params):
    """Every shape but the pins' own boxes lies HALO[layer] inside the prBoundary (draw.HALO)."""
    b = cmim_array.build(**params)
    edge = _boundary(b)
    pins = {m: db.Region(box) for port in b.ports.values() for m, box in port}
    for layer in ("Metal5", "TopMetal1", "MIM", "Vmim"):
        h = draw.HALO.get(layer, 0)
        inner = db.Region(edge.enlarged(-h, -h))
        shapes = _region(b, layer) - pins.get(layer, db.Region())
        assert not shapes.is_empty() and (shapes - inner).is_empty(), layer


# a wider TOP pin (top_pin_um)

@pytest.mark.parametrize("value", [1.99, 10.01, 3.805, "3.8", True, None])
def test_garbled_top_pin_stops_with_its_name(value):
    with pytest.raises(ValueError, match="^top_pin_um="):
        cmim_array.build(top_pin_um=value)


def test_wide_top_pin_holds_more_topvia1_columns():
    narrow = cmim_array.build(nx=1, ny=1, w_um=5.0, l_um=5.0)
    wide = cmim_array.build(nx=1, ny=1, w_um=5.0, l_um=5.0, top_pin_um=3.8)
    (_, top), = wide.ports["TOP"]
    (_, bot), = wide.ports["BOT"]
    assert (top.left, top.width(), bot.width()) == (0, 3800, 2000)
    assert _boundary(wide).width() - _boundary(narrow).width() == 1800
    assert wide.params["top_pin_um"] == 3.8 and "top_pin_um" not in narrow.params
    assert "top_pin_um=3.8" in wide.subckt.spice() and "top_pin_um" not in narrow.subckt.spice()

    # TopVia1 cuts a landing over the whole TOP pin holds: 1 x 4 at 2.0 um, 4 x 4 at 3.8 um
    _, size, space, below, above = draw.VIAS[4]
    enc = max(below, above)
    (_, pin), = narrow.ports["TOP"]
    counts = [len(draw._cuts(p.left, p.right, size, space, enc)) * len(draw._cuts(p.bottom, p.top, size, space, enc))
              for p in (pin, top)]
    assert counts == [4, 16]
