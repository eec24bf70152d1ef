"""Tiler and compiler: slots, orientations, abutment, straps, netlist. Inputs in tests/cases/placement/."""
import os

import klayout.db as db
import pytest

from tafgrid import compiler, kit, lvs, netlist, placement, tiler
from tafgrid.cells import guard_ring, hbt_pair
from tafgrid.cells.draw import Drawer

CASES = os.path.join(os.path.dirname(__file__), "cases", "placement")
SCHEMATICS = os.path.join(os.path.dirname(__file__), "..", "schematics")


def _case(name):
    return os.path.join(CASES, name)


@pytest.fixture(scope="module")
def ring():
    return guard_ring.build(inner_w_um=7.0, inner_h_um=3.0)


@pytest.mark.parametrize("orient", placement.ORIENTS)
def test_each_orientation_sits_at_the_lower_left_of_its_slot(ring, orient):
    p = tiler.place("x", ring, (2, 3), orient, 5000, {"VSS": "VSS"})
    assert (p.bound.left, p.bound.bottom) == (10000, 15000)
    assert p.bound.width() == tiler.boundary(ring).width()
    assert p.slot == db.Box(10000, 15000, 10000 + 5000 * -(-p.bound.width() // 5000),
                            15000 + 5000 * -(-p.bound.height() // 5000))
    (metal, pin), = p.pins("VSS")
    assert metal == "Metal1" and p.bound.contains(pin.p1) and p.bound.contains(pin.p2)


def test_mirror_moves_the_bottom_pin_to_the_top(ring):
    r0 = tiler.place("x", ring, (0, 0), "R0", 5000, {"VSS": "VSS"})
    mx = tiler.place("x", ring, (0, 0), "MX", 5000, {"VSS": "VSS"})
    assert r0.pins("VSS")[0][1].bottom < r0.bound.center().y < mx.pins("VSS")[0][1].top


def test_overlap_found_in_both_orders(ring):
    a = tiler.place("a", ring, (0, 0), "R0", 5000, {})
    b = tiler.place("b", ring, (1, 0), "R0", 5000, {})
    c = tiler.place("c", ring, (9, 9), "R0", 5000, {})
    assert {p.inst for p in tiler.overlaps([a, c, b])} == {"a", "b"}
    assert {p.inst for p in tiler.overlaps([b, c, a])} == {"a", "b"}
    assert tiler.overlaps([a, c]) is None


def test_abutment_joins_the_facing_ports():
    tile = compiler.compile_tile(_case("abut_ok.toml"))
    joined = sorted((j.a, j.b) for j in tile.joins if j.metal == "Metal2")
    assert joined == [(("xa", "BB"), ("xb", "BB")), (("xa", "CB"), ("xb", "CB")), (("xa", "EB"), ("xb", "EB"))]
    # each of xa's pins is carried 0.5 um across the padding of its 19 slots to the shared edge
    ext = [b for w in tile.wires if w.layer is None for b in w.shapes["Metal2"]]
    assert len(ext) == 3 and all(b.left == 94500 and b.right == 95000 for b in ext)


def test_straps_on_two_metals_cross_without_fault():
    tile = compiler.compile_tile(_case("ok_two_my.toml"))
    layers = {w.owner: w.layer for w in tile.wires}
    assert layers == {"strap #1": "Metal3", "strap #2": "Metal3", "strap #3": "Metal4"}


def test_strap_lands_inside_its_pin_with_a_via_stack():
    tile = compiler.compile_tile(_case("ok_two.toml"))
    w = [w for w in tile.wires if w.owner == "strap #1"][0]     # VSS, Metal1 pins to Metal3
    assert set(w.shapes) == {"Metal1", "Metal2", "Metal3"}
    for metal, land in w.lands:
        assert (metal, land.width(), land.height()) == ("Metal1", 600, 600)   # the ring side is 0.6 um


def test_landing_lies_in_the_pin_nearest_the_target():
    pin = db.Box(0, 0, 90000, 600)
    assert tiler._landing(pin, db.Point(40000, 30000), 500) == db.Box(39750, 100, 40250, 600)
    assert tiler._landing(pin, db.Point(-9000, 0), 500) == db.Box(0, 0, 500, 500)
    assert tiler._landing(pin, db.Point(99000, 0), 500) == db.Box(89500, 0, 90000, 500)


def test_pin_too_small_for_a_via_stack_stops():
    s = placement.Strap(index=1, net="n", layer="Metal3", frm=("a", "P"), to=("b", "Q"),
                        width_um=None, first="h", line=3)
    with pytest.raises(tiler.TileError, match="too small for Via2"):
        tiler.strap_wire(s, ("Metal2", db.Box(0, 0, 250, 250)), ("Metal2", db.Box(9000, 0, 9700, 700)))


def _strap(first="h"):
    return placement.Strap(index=1, net="n", layer="Metal3", frm=("a", "P"), to=("b", "Q"),
                           width_um=None, first=first, line=3)


def _notches(wire):
    r = db.Region()
    for box in wire.shapes["Metal3"]:
        r.insert(box)
    return r.merged().notch_check(tiler.SPACE["Metal3"]).count()


@pytest.mark.parametrize("gap, filled", [(50, True), (235, True), (240, False), (400, False)])
def test_bend_near_a_landing_square_leaves_no_notch(gap, filled):
    """A 0.7 um pin, a 0.5 um strap: its bend starts `gap` nm past the landing square."""
    pa = ("Metal2", db.Box(0, 0, 700, 700))
    x = 700 + gap + 250
    pb = ("Metal2", db.Box(x - 350, 20000, x + 350, 20700))
    wire = tiler.strap_wire(_strap(), pa, pb)
    hull = db.Box(0, 0, 700, 700) + db.Box(x - 250, 100, x + 250, 600)
    assert (hull in wire.shapes["Metal3"]) == filled
    assert _notches(wire) == 0


def test_second_landing_takes_the_earlier_square():
    """A cap pin 2 x 3.8 um, one strap toward each end: the squares overlap unless the second
    takes the first's."""
    pin = ("Metal5", db.Box(0, 0, 2000, 3800))
    up, down = ("Metal2", db.Box(0, 20000, 700, 20700)), ("Metal2", db.Box(0, -20700, 700, -20000))
    first = tiler.strap_wire(_strap("v"), pin, up)
    alone = tiler.strap_wire(_strap("v"), pin, down)
    assert first.lands[0][1] != alone.lands[0][1]
    assert (first.lands[0][1] & alone.lands[0][1]).area() > 0
    second = tiler.strap_wire(_strap("v"), pin, down, taken=first.lands)
    assert second.lands[0] == first.lands[0]
    assert tiler.landings([first, second]) is None
    assert tiler.landings([first, alone]) is not None


def test_earlier_square_of_another_size_is_not_taken():
    pin = ("Metal5", db.Box(0, 0, 2000, 3800))
    up, down = ("Metal2", db.Box(0, 20000, 700, 20700)), ("Metal2", db.Box(0, -20700, 700, -20000))
    wide = placement.Strap(index=2, net="n", layer="Metal3", frm=("a", "P"), to=("b", "Q"),
                           width_um=3.0, first="v", line=4)
    first = tiler.strap_wire(wide, pin, up)
    second = tiler.strap_wire(_strap("v"), pin, down, taken=first.lands)
    assert second.lands[0] != first.lands[0]
    assert tiler.landings([first, second]) is not None


def test_land_on_the_whole_pin_takes_every_cut_it_holds():
    """A cap's TOP pin, TopMetal1 2 x 13 um, strapped on Metal3: a square landing holds one
    TopVia1 cut (0.42 um, 0.42 apart, 0.42 inside TopMetal1: 2 - 2 x 0.42 = 1.16 um a side),
    the whole pin 14 in a column (whole part of (13 - 0.84 + 0.42) / 0.84 = 14.98)."""
    pin = ("TopMetal1", db.Box(0, 0, 2000, 13000))
    far = ("Metal3", db.Box(20000, 5000, 22000, 7000))
    counts = {}
    for land in ("square", "pin"):
        strap = placement.Strap(index=1, net="n", layer="Metal3", frm=("a", "TOP"), to=("b", "P"),
                                width_um=2.0, first="h", line=3, land=land)
        wire = tiler.strap_wire(strap, pin, far)
        ly = db.Layout()
        ly.dbu = kit.DBU_UM
        top = ly.create_cell("t")
        tiler.draw_wire(Drawer(ly, top), wire)
        counts[land] = top.shapes(kit.layer(ly, "TopVia1")).size()
        assert wire.lands[0] == (("TopMetal1", pin[1]) if land == "pin" else wire.lands[0])
    assert counts == {"square": 1, "pin": 14}


def test_land_pair_puts_each_end_on_its_own_kind_of_landing():
    """A long pin and a short one: ("pin", "square") stacks on the whole of the first and on a
    square of the second; "pin" takes both whole."""
    long_pin, cap_pin = ("Metal2", db.Box(0, 0, 20000, 4000)), ("Metal5", db.Box(40000, 0, 42000, 30000))
    ends = placement.Strap(index=1, net="n", layer="Metal3", frm=("a", "P"), to=("b", "Q"),
                           width_um=4.0, first="h", line=3, land=("pin", "square"))
    wire = tiler.strap_wire(ends, long_pin, cap_pin)
    assert [box for _, box in wire.lands] == [long_pin[1], db.Box(40000, 0, 42000, 4000)]
    both = tiler.strap_wire(placement.Strap(**dict(vars(ends), land="pin")), long_pin, cap_pin)
    assert [box for _, box in both.lands] == [long_pin[1], cap_pin[1]]
    square = tiler.strap_wire(placement.Strap(**dict(vars(ends), land="square")), long_pin, cap_pin)
    assert square.lands[0][1] == db.Box(16000, 0, 20000, 4000)


def test_a_wire_past_the_tile_edge_is_found():
    """A 2 um strap leaving a 0.7 um pin that touches the tile's edge reaches 0.65 um past it."""
    edge = db.Box(0, 0, 20000, 20000)
    pa = ("Metal2", db.Box(0, 1000, 700, 1700))
    pb = ("Metal2", db.Box(0, 15000, 700, 15700))
    wide = placement.Strap(index=7, net="n", layer="Metal3", frm=("a", "P"), to=("b", "Q"),
                           width_um=2.0, first="v", line=9)
    wire = tiler.strap_wire(wide, pa, pb)
    fault = tiler.outside([wire], edge)
    assert fault and "strap #7 (net n) reaches past the tile's edge" in fault[1]
    assert tiler.outside([tiler.strap_wire(_strap("v"), pa, pb)], edge) is None
    inside = db.Box(-650, 0, 20000, 20000)
    assert tiler.outside([wire], inside) is None


def test_variant_names_say_their_parameters():
    assert compiler.variant_name("hbt_pair", dict(hbt_pair.DEFAULTS), hbt_pair.DEFAULTS) == "hbt_pair"
    assert compiler.variant_name("hbt_pair", dict(hbt_pair.DEFAULTS, nx=4, sub_pitch_um=2.5),
                                 hbt_pair.DEFAULTS) == "hbt_pair_nx4_sub_pitch_um2p5"


def test_compiled_netlist_is_from_the_declared_nets(tmp_path):
    tile = compiler.compile_tile(_case("ok_two.toml"))
    gds, sp = compiler.write(tile, str(tmp_path))
    text = open(sp).read()
    assert "Xxgm c1 c2 BA BB EA EB VSS hbt_pair" in text
    assert "Xxquad OUTP OUTN LOP LON c1 c2 VSS switch_quad" in text
    assert sorted(os.listdir(tmp_path / "spice")) == ["hbt_pair.spice", "switch_quad.spice", "two.spice"]
    again = compiler.compile_tile(_case("ok_two.toml"))
    assert netlist.write([again.subckt], "x") == netlist.write([tile.subckt], "x")


def test_tile_gds_holds_its_subcells_and_port_labels(tmp_path):
    gds, _ = compiler.write(compiler.compile_tile(_case("ok_two.toml")), str(tmp_path))
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell("two")
    assert {ly.cell(i.cell_index).name for i in top.each_inst()} == {"hbt_pair", "switch_quad"}
    labels = {s.text_string for li in ly.layer_indexes() if ly.get_info(li).datatype == 25
              for s in top.shapes(li).each() if s.is_text()}
    assert labels == {"BA", "BB", "EA", "EB", "VSS", "OUTP", "OUTN", "LOP", "LON"}


def test_compiled_tile_matches_its_netlist_by_netgen(tmp_path):
    """The compiler netlist of ok_two against a reference assembled from the cells' references."""
    tile = compiler.compile_tile(_case("ok_two.toml"))
    _, sp = compiler.write(tile, str(tmp_path))
    ref = tmp_path / "ref.spice"
    ref.write_text(".subckt two BA BB EA EB VSS OUTP OUTN LOP LON\n"
                   "X1 c1 c2 BA BB EA EB VSS hbt_pair\nX2 OUTP OUTN LOP LON c1 c2 VSS switch_quad\n.ends two\n"
                   + open(os.path.join(SCHEMATICS, "hbt_pair.spice")).read()
                   + open(os.path.join(SCHEMATICS, "switch_quad.spice")).read())
    lay = tmp_path / "lay.spice"
    lay.write_text(open(sp).read() + "".join(open(tmp_path / "spice" / f"{c}.spice").read()
                                             for c in ("hbt_pair", "switch_quad")))
    res = lvs.compare(str(lay), str(ref), "two", str(tmp_path / "netgen"))
    assert res.ok, res
    bad = tmp_path / "bad.spice"
    bad.write_text(ref.read_text().replace("X2 OUTP OUTN LOP LON c1 c2", "X2 OUTP OUTN LOP LON c2 c1"))
    res = lvs.compare(str(lay), str(bad), "two", str(tmp_path / "netgen2"))
    assert (res.ok, res.verdict) == (False, "mismatch"), res


def test_pair_tile_netlist_matches_its_reference(built):
    design = os.path.join(os.path.dirname(__file__), "..", "designs", "pair_tile.toml")
    subs = compiler.subcell_names(design)
    assert subs == ["hbt_pair", "rppd_array", "cmim_array"]
    res = lvs.compare_tile("pair_tile", subs, str(built), SCHEMATICS)
    assert res.ok, res


@pytest.mark.parametrize("name", sorted(__import__("tafgrid.cells.registry", fromlist=["CELLS"]).CELLS))
def test_every_cell_keeps_its_halo(name):
    from tafgrid.cells import draw, registry
    b = registry.get(name).build()
    bound = tiler.boundary(b)
    assert bound.contains(b.top.bbox().p1) and bound.contains(b.top.bbox().p2)
    assert draw.check_halo(b.layout, b.top, b.ports, bound) == []


def test_a_shape_inside_the_halo_is_found():
    from tafgrid.cells import draw
    b = guard_ring.build()
    bound = tiler.boundary(b)
    Drawer = draw.Drawer(b.layout, b.top)
    Drawer.box("Activ", bound.left + 100, 5000, bound.left + 400, 5300)      # 100 nm from the edge
    fails = draw.check_halo(b.layout, b.top, b.ports, bound)
    assert len(fails) == 1 and "Activ" in fails[0] and "within 110 nm" in fails[0]


# ---- exits and landings ----

THREE = '''[tile]
name = "t"
grid_um = 5.0
ports = ["VSS"]
[[place]]
inst = "xa"
cell = "guard_ring"
at = [2, 2]
nets = { VSS = "VSS" }
[[place]]
inst = "xb"
cell = "guard_ring"
at = [0, 6]
nets = { VSS = "VSS" }
[[place]]
inst = "xc"
cell = "guard_ring"
at = [6, 0]
nets = { VSS = "VSS" }
[[strap]]
net = "VSS"
layer = "Metal3"
from = "xa.VSS"
to = "xb.VSS"
[[strap]]
net = "VSS"
layer = "Metal3"
from = "xa.VSS"
to = "xc.VSS"
'''


def _tile(tmp_path, text):
    p = tmp_path / "t.toml"
    p.write_text(text)
    return compiler.compile_tile(str(p))


@pytest.mark.parametrize("side", ["L", "R", "B", "T"])
def test_exit_runs_to_its_edge_and_is_labelled_there(tmp_path, side):
    tile = _tile(tmp_path, THREE + f'[[exit]]\nnet = "VSS"\nlayer = "Metal4"\nfrom = "xa.VSS"\nside = "{side}"\n')
    edge = db.Box()
    for p in tile.placed:
        edge = edge + p.slot
    assert (edge.left, edge.bottom, edge.right, edge.top) == (0, 0, 45000, 45000)
    ly, top = tile.layout, tile.top
    pins = [s.bbox() for s in top.shapes(_info(ly, "Metal4.pin")).each()]
    assert len(pins) == 1
    pin = pins[0]
    side_of = {"L": pin.left == edge.left, "R": pin.right == edge.right,
               "B": pin.bottom == edge.bottom, "T": pin.top == edge.top}
    assert [k for k, v in side_of.items() if v] == [side]
    texts = [s.text_string for s in top.shapes(_info(ly, "Metal4.text")).each() if s.is_text()]
    assert texts == ["VSS"]
    leg = db.Region(top.shapes(_info(ly, "Metal4"))).merged()
    assert leg.interacting(db.Region(pin)).count() == 1
    xa = tile.placed[0].pins("VSS")[0][1]
    assert not (leg & db.Region(xa)).is_empty()


def _info(ly, name):
    from tafgrid import kit
    return kit.layer(ly, name)


def test_an_exit_too_near_another_net_stops(tmp_path):
    """xc (net X) exits left across the vertical leg of the VSS strap from xa to xb."""
    text = THREE.replace('ports = ["VSS"]', 'ports = ["VSS", "X"]').replace(
        'at = [6, 0]\nnets = { VSS = "VSS" }', 'at = [5, 5]\nnets = { VSS = "X" }')
    text = text[:text.rindex("[[strap]]")]
    text += '[[exit]]\nnet = "X"\nlayer = "Metal3"\nfrom = "xc.VSS"\nside = "L"\n'
    with pytest.raises(placement.PlacementError, match=r"\(net X\) come within 240 nm on Metal3"):
        _tile(tmp_path, text)
    assert _tile(tmp_path, text.replace('layer = "Metal3"\nfrom = "xc.VSS"', 'layer = "Metal4"\nfrom = "xc.VSS"')).wires


def test_overlapping_landings_on_one_pin_stop(tmp_path):
    """Two straps of one net toward one place, of different widths, land on squares that overlap
    and differ: their via cuts would overlap off pitch."""
    text = THREE.replace("at = [6, 0]", "at = [0, 10]").replace(
        'from = "xa.VSS"\nto = "xc.VSS"\n', 'from = "xa.VSS"\nto = "xc.VSS"\nwidth_um = 1.0\n')
    # xd at [6, 0] keeps the tile's bottom edge under the 1 um strap
    text = text.replace("[[strap]]", '[[place]]\ninst = "xd"\ncell = "guard_ring"\nat = [6, 0]\n'
                        'nets = { VSS = "VSS" }\n[[strap]]', 1)
    with pytest.raises(placement.PlacementError, match="strap #1 and strap #2 land on overlapping squares"):
        _tile(tmp_path, text)
    same = THREE.replace("at = [6, 0]", "at = [0, 10]")
    assert _tile(tmp_path, same).wires


@pytest.mark.parametrize("tile", ["gm_stage", "quad_stage", "load_filter", "level_shifter", "bias_gen"])
def test_piece_netlist_matches_its_flat_reference(built, tile, tmp_path):
    """The compiler's hierarchy against the flat reference; a copy of the reference with one
    resistor's ends swapped does not match."""
    design = os.path.join(os.path.dirname(__file__), "..", "designs", f"{tile}.toml")
    subs = compiler.subcell_names(design)
    res = lvs.compare_tile(tile, subs, str(built), SCHEMATICS)
    assert res.ok, res
    refs = tmp_path / "refs"
    refs.mkdir()
    text = open(os.path.join(SCHEMATICS, f"{tile}.spice")).read()
    swap = {"gm_stage": ("XRE1_1 tail e1 VSS", "XRE1_1 e1 tail VSS"),
            "quad_stage": ("XRLO2_1 LON vlo VSS", "XRLO2_1 vlo LON VSS"),
            "load_filter": ("XRL2_1 OUTN VCC VSS", "XRL2_1 VCC OUTN VSS"),
            "level_shifter": ("XRS2 IFN fn VSS", "XRS2 fn IFN VSS"),
            "bias_gen": ("XRSH VBRF VBT VSS", "XRSH VBT VBRF VSS")}[tile]
    assert swap[0] in text
    (refs / f"{tile}.spice").write_text(text.replace(swap[0], swap[1]))
    res = lvs.compare_tile(tile, subs, str(built), str(refs))
    assert (res.ok, res.verdict) == (False, "mismatch"), res


def test_flat_reference_calls_no_subcell():
    assert lvs._called(os.path.join(SCHEMATICS, "gm_stage.spice")) == {"npn13G2", "rppd", "cap_cmim"}
    assert "hbt_pair" in lvs._called(os.path.join(SCHEMATICS, "pair_tile.spice"))
