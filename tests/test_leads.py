"""tafgrid.leads: hand calculations, the tesselation check, open and shorted leads, ITF input."""
import os

import klayout.db as db
import pytest

from tafgrid import cli, kit, leads
from tafgrid.cells import cmim_array, rppd_array
from tafgrid.cells.draw import Drawer

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "leads")
ROUND = os.path.join(CASES, "round.itf")


def _layout():
    ly = db.Layout()
    ly.dbu = kit.DBU_UM
    top = ly.create_cell("lead")
    return ly, top, Drawer(ly, top)


def _strap(length=20000, width=1000, drop=False):
    """A Metal3 strap over two Metal2 pads, width x width, each with its Via2 cuts (2 x 2 at
    1 um); `drop` removes the left pad's lower-left cut. Pad centres are length apart."""
    ly, top, d = _layout()
    for x0 in (0, length):
        d.box("Metal2", x0, 0, x0 + width, width)
        d.cuts("Via2", x0, 0, x0 + width, width)
    d.box("Metal3", 0, 0, length + width, width)
    if drop:
        shapes = top.shapes(kit.layer(ly, "Via2"))
        shapes.erase(min(shapes.each(), key=lambda s: (s.box.left, s.box.bottom)))
    a = [leads.Terminal("Metal2", db.Box(0, 0, width, width), "left pad")]
    b = [leads.Terminal("Metal2", db.Box(length, 0, length + width, width), "right pad")]
    return ly, top, a, b


# ITF input

def test_kit_figures_are_read_from_the_kit_file():
    sheet = leads.read_itf()
    assert sheet.path == leads.itf_path()
    assert [sheet.ohm_square(m) for m in leads.METALS] == [0.110, 0.088, 0.088, 0.088, 0.088, 0.018, 0.011]
    assert [sheet.cut(v)[0] for v in leads.VIAS] == [9, 9, 9, 9, 2.2, 1.1]


@pytest.mark.parametrize("case, message", [
    ("garbled.itf", r"garbled.itf:9: unparsed line: CONDUCTOR Metal3"),
    ("bad_number.itf", r"bad_number.itf:9: RPSQ=0.1o is not a number"),
    ("nokit.itf", r"TECHNOLOGY is nokit, not sg13g2"),
    ("twice.itf", r"twice.itf:19: CONDUCTOR Metal3 given twice"),
    ("no_such.itf", r"no_such.itf: not readable"),
])
def test_a_garbled_itf_fails(case, message):
    with pytest.raises(leads.LeadError, match=message):
        leads.read_itf(os.path.join(CASES, case))


@pytest.mark.parametrize("case, message", [
    ("no_metal3.itf", r"no CONDUCTOR Metal3"),
    ("no_rpv.itf", r"VIA Via2 has no positive RPV"),
    ("wrong_via.itf", r"VIA Via2 joins Metal1 and Metal3, not Metal2 and Metal3"),
])
def test_a_layer_missing_from_the_itf_fails_where_it_is_used(case, message):
    ly, top, a, b = _strap()
    with pytest.raises(leads.LeadError, match=message):
        leads.resistance(ly, a, b, top, itf=os.path.join(CASES, case))
    # a Metal2 bar needs neither Metal3 nor Via2
    ly, top, d = _layout()
    d.box("Metal2", 0, 0, 10000, 1000)
    lead = leads.resistance(ly, [("Metal2", db.Box(0, 0, 5, 1000))], [("Metal2", db.Box(9995, 0, 10000, 1000))],
                            top, itf=os.path.join(CASES, case))
    assert lead.ohm == pytest.approx(0.1 * 9990 / 1000, rel=1e-3)


# the kit's Magic extraction rules: the high-end corner

def _rules(tmp_path, edit=None):
    """A copy of the kit's Magic extraction rules, edited by `edit` (text -> text)."""
    text = open(leads.magic_path(leads.MAGIC_EXTRACT)).read()
    path = tmp_path / "rules.tech"
    path.write_text(edit(text) if edit else text)
    return str(path)


def _in_high_block(text, old, new):
    start = text.index("variants (hrhc),(hrlc)")
    return text[:start] + text[start:].replace(old, new, 1)


def test_high_end_values_are_read_from_the_kit_rules():
    # two lines of the file, read by eye: "resist (allm7)/metal7 15" (milliohm a square) and
    # "contact via5 4000" (milliohm a cut) in the block "variants (hrhc),(hrlc)"
    text = open(leads.magic_path(leads.MAGIC_EXTRACT)).read()
    block = text[text.index("variants (hrhc),(hrlc)"):text.index("variants (lrhc),(lrlc)")]
    assert " resist (allm7)/metal7            15\n" in block and " contact via5           4000\n" in block
    sheet = leads.read_sheet("high")
    assert sheet.ohm_square("TopMetal2") == 0.015 and sheet.cut("TopVia1")[0] == 4.0
    assert [sheet.ohm_square(m) for m in leads.METALS] == [0.135, 0.103, 0.103, 0.103, 0.103, 0.021, 0.015]
    assert [sheet.cut(v)[0] for v in leads.VIAS] == [20, 20, 20, 20, 4.0, 2.2]
    # cut areas are drawn sizes, from the ITF
    assert [sheet.cut(v)[1] for v in leads.VIAS] == [leads.read_itf().cut(v)[1] for v in leads.VIAS]


def test_nominal_variant_equals_the_itf():
    sheet, itf = leads.read_magic_corner(""), leads.read_itf()
    assert [sheet.ohm_square(m) for m in leads.METALS] == [itf.ohm_square(m) for m in leads.METALS]
    assert [sheet.cut(v) for v in leads.VIAS] == [itf.cut(v) for v in leads.VIAS]


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("variants (hrhc),(hrlc)", "variants (hrlc)"), r"no variants block \(hrhc\)"),
    (lambda t: t.replace(" resist (allm2)/metal2           103", " resist (allm2)/metal2           1O3"),
     r"rules.tech:\d+: unparsed line: resist \(allm2\)/metal2 +1O3"),
    (lambda t: t.replace(" contact via3          20000", " contact via3"), r"rules.tech:\d+: unparsed line: contact via3$"),
    (lambda t: _in_high_block(t, " resist (allm3)/metal3           103\n", ""),
     r"variant \(hrhc\) gives no resistance for Metal3"),
    (lambda t: t.replace(" resist (allm5)/metal5   \t 103", " resist (allm5)/metal5   \t 103\n resist (allm5)/metal5 104"),
     r"Metal5 given twice with different values"),
    (lambda t: t.replace("extract\n style", "extraction\n style"), r"no extract section"),
])
def test_garbled_magic_rules_fail(tmp_path, edit, message):
    path = _rules(tmp_path, edit)
    with pytest.raises(leads.LeadError, match=message):
        leads.read_magic_corner("hrhc", path)


def test_magic_layer_names_missing_or_unreadable_fail(tmp_path):
    text = open(leads.magic_path(leads.MAGIC_TECH)).read()
    path = tmp_path / "names.tech"
    path.write_text(text.replace("cut via5\tTopVia1", "cut via5\tTopViaX"))
    with pytest.raises(leads.LeadError, match="no Magic type for TopVia1"):
        leads.read_magic_corner("hrhc", tech=str(path))
    with pytest.raises(leads.LeadError, match="not readable"):
        leads.read_magic_corner("hrhc", str(tmp_path / "none.tech"))
    with pytest.raises(leads.LeadError, match="interconnect corner 'nokit'"):
        leads.read_sheet("nokit")


def test_strap_at_high_end_values_by_hand():
    # the strap of test_strap_between_two_via_stacks_by_hand at the high-end values:
    # 0.103 x 20 / 1 + 20 / 4 + 20 / 4 = 2.06 + 10 = 12.06 ohm (6.26 at typ)
    ly, top, a, b = _strap()
    lead = leads.resistance(ly, a, b, top, itf=leads.read_sheet("high"))
    assert lead.ohm == pytest.approx(12.06, rel=0.01)
    assert lead.parts["Via2"] == pytest.approx(10.0, rel=1e-3)


# hand calculations

def test_strap_between_two_via_stacks_by_hand():
    # Metal3 strap 1 um wide, pad centres L = 20 um apart, 4 Via2 cuts a pad. With equal
    # current in the two cut columns of a pad, the strap counts L / W squares from centre to
    # centre: R = 0.088 x 20 / 1 + 9 / 4 + 9 / 4 = 1.76 + 4.5 = 6.26 ohm (kit ITF).
    ly, top, a, b = _strap()
    lead = leads.resistance(ly, a, b, top)
    assert lead.ohm == pytest.approx(6.26, rel=0.01)
    assert lead.parts["Via2"] == pytest.approx(4.5, rel=1e-3)
    assert lead.cuts["Via2"] == (8, 8)
    assert leads.resistance(ly, a, b, top, method="tess").ohm == pytest.approx(6.26, rel=0.01)
    # the same strap with round.itf (0.1 ohm/sq, 10 ohm a cut): 0.1 x 20 + 10 / 4 x 2 = 7.0 ohm
    assert leads.resistance(ly, a, b, top, itf=ROUND).ohm == pytest.approx(7.0, rel=0.01)


def test_one_cut_removed_raises_r_by_one_step():
    # 4 cuts to 3 at one end: 9 / 3 - 9 / 4 = 0.75 ohm more
    ly, top, a, b = _strap()
    full = leads.resistance(ly, a, b, top).ohm
    ly, top, a, b = _strap(drop=True)
    lead = leads.resistance(ly, a, b, top)
    assert lead.ohm - full == pytest.approx(0.75, rel=0.05)
    assert lead.cuts["Via2"] == (7, 7)


# Metal1 L, 1 um wide, arms 5 um along their outer edges, terminals 5 nm deep at the ends:
# 3.995 + 3.995 squares of arm and 0.559 for the corner square = 8.549 squares x 0.110
L_HAND = 8.549 * 0.110


def _l_shape():
    ly, top, d = _layout()
    d.box("Metal1", 0, 0, 5000, 1000)
    d.box("Metal1", 4000, 0, 5000, 5000)
    return ly, top, [("Metal1", db.Box(0, 0, 5, 1000))], [("Metal1", db.Box(4000, 4995, 5000, 5000))]


def test_l_shape_by_hand_and_by_tesselation():
    ly, top, a, b = _l_shape()
    grid = leads.resistance(ly, a, b, top, step_nm=50).ohm
    tess = leads.resistance(ly, a, b, top, step_nm=50, method="tess").ohm
    assert grid == pytest.approx(L_HAND, rel=0.01)
    assert tess == pytest.approx(L_HAND, rel=0.01)


def test_tesselation_area_sets_the_triangles():
    # by default the triangles are 50 nm squared at step 50; at 0.1 um2 the coarser mesh
    # reads 1.1 % under the hand figure, against 0.15 % by default
    ly, top, a, b = _l_shape()
    c = leads.Conductors(ly, top)
    fine = c.resistance(a, b, step_nm=50, method="tess").ohm
    assert c.resistance(a, b, step_nm=50, method="tess", tess_um2=0.0025).ohm == fine
    coarse = c.resistance(a, b, step_nm=50, method="tess", tess_um2=0.1).ohm
    assert abs(fine / L_HAND - 1) < 0.005 < abs(coarse / L_HAND - 1) < 0.02


@pytest.mark.parametrize("area, method", [(0.0, "tess"), (-0.1, "tess"), (0.1, "grid")])
def test_a_bad_tesselation_area_fails(area, method):
    ly, top, a, b = _strap()
    with pytest.raises(leads.LeadError, match="tess_um2"):
        leads.Conductors(ly, top).resistance(a, b, method=method, tess_um2=area)


def test_wide_pad_fed_by_a_narrow_wire_agrees_with_tesselation():
    # Metal2 wire 0.5 x 10 um into the middle of a 10 x 10 um pad, out at the pad's far edge.
    # By hand the wire alone is 20 squares and the pad at least 1, so R > 21 x 0.088 = 1.85 ohm;
    # the spreading from the wire into the pad comes on top and is left to the two solvers.
    ly, top, d = _layout()
    d.box("Metal2", 0, 4750, 10000, 5250)
    d.box("Metal2", 10000, 0, 20000, 10000)
    a = [("Metal2", db.Box(0, 4750, 5, 5250))]
    b = [("Metal2", db.Box(19995, 0, 20000, 10000))]
    grid = leads.resistance(ly, a, b, top).ohm
    tess = leads.resistance(ly, a, b, top, method="tess").ohm
    assert grid == pytest.approx(tess, rel=0.02)
    assert 21 * 0.088 < grid < 23 * 0.088


def test_finer_grid_moves_r_by_less_than_half_a_percent():
    ly, top, a, b = _strap()
    assert leads.resistance(ly, a, b, top, step_nm=50).ohm == pytest.approx(
        leads.resistance(ly, a, b, top, step_nm=100).ohm, rel=0.005)


def test_both_orders_give_the_same_r():
    # unequal sets: two parallel pads on one side, one on the other
    ly, top, d = _layout()
    d.box("Metal2", 0, 0, 20000, 1000)
    d.box("Metal2", 0, 5000, 1000, 6000)
    d.box("Metal1", 0, 500, 1000, 5500)
    d.cuts("Via1", 0, 5000, 1000, 6000)
    d.cuts("Via1", 0, 0, 1000, 1000)
    a = [("Metal2", db.Box(19000, 0, 20000, 1000))]
    b = [("Metal2", db.Box(0, 0, 1000, 1000)), ("Metal2", db.Box(0, 5000, 1000, 6000))]
    forward, backward = leads.resistance(ly, a, b, top), leads.resistance(ly, b, a, top)
    assert forward.ohm == pytest.approx(backward.ohm, rel=1e-9)
    assert sum(forward.parts.values()) == pytest.approx(forward.ohm, rel=1e-6)


# open, shorted and garbled leads

def test_an_open_strap_fails_naming_the_terminal():
    ly, top, d = _layout()
    for x0 in (0, 20000):
        d.box("Metal2", x0, 0, x0 + 1000, 1000)
        d.cuts("Via2", x0, 0, x0 + 1000, 1000)
    d.box("Metal3", 0, 0, 10000, 1000)
    d.box("Metal3", 10200, 0, 21000, 1000)
    with pytest.raises(leads.LeadError, match=r"A terminal left pad: no conductor joins it to set B"):
        leads.resistance(ly, [leads.Terminal("Metal2", db.Box(0, 0, 1000, 1000), "left pad")],
                         [("Metal2", db.Box(20000, 0, 21000, 1000))], top)


def test_one_open_device_of_a_parallel_set_fails():
    ly, top, a, b = _strap()
    Drawer(ly, top).box("Metal2", 0, 5000, 1000, 6000)
    with pytest.raises(leads.LeadError, match=r"A terminal island: no conductor joins it to set B"):
        leads.resistance(ly, a + [leads.Terminal("Metal2", db.Box(0, 5000, 1000, 6000), "island")], b, top)


def test_a_terminal_on_no_conductor_fails():
    ly, top, a, b = _strap()
    with pytest.raises(leads.LeadError, match=r"B terminal nothing: touches no conductor on Metal4"):
        leads.resistance(ly, a, [leads.Terminal("Metal4", db.Box(0, 0, 1000, 1000), "nothing")], top)
    # touching an edge is no contact
    with pytest.raises(leads.LeadError, match=r"touches no conductor on Metal2"):
        leads.resistance(ly, a, [("Metal2", db.Box(-500, 0, 0, 1000))], top)


def test_shorted_sets_fail():
    ly, top, a, b = _strap()
    with pytest.raises(leads.LeadError, match=r"shorted"):
        leads.resistance(ly, a, b + [("Metal2", db.Box(500, 0, 600, 1000))], top)


@pytest.mark.parametrize("terminals, message", [
    ([], r"terminal set A is empty"),
    ([("Cont", db.Box(0, 0, 100, 100))], r"terminal layer Cont: not one of Metal1"),
    ([("Metal2", db.Box(0, 0, 0, 100))], r"needs a db.Box with an area"),
])
def test_garbled_terminals_fail(terminals, message):
    ly, top, a, b = _strap()
    with pytest.raises(leads.LeadError, match=message):
        leads.resistance(ly, terminals, b, top)


def test_an_unknown_method_fails():
    ly, top, a, b = _strap()
    with pytest.raises(leads.LeadError, match=r"method 'fem'"):
        leads.resistance(ly, a, b, top, method="fem")


def test_a_slanted_edge_fails():
    ly, top, a, b = _strap()
    top.shapes(kit.layer(ly, "Metal3")).insert(db.Polygon([db.Point(0, 1000), db.Point(1000, 1000), db.Point(0, 2000)]))
    with pytest.raises(leads.LeadError, match=r"neither horizontal nor vertical"):
        leads.resistance(ly, a, b, top)


def test_topvia1_over_a_mim_joins_nothing():
    # the capacitor's own via, as in the kit's LVS deck; off the MIM it is a 2.2 ohm cut
    for mim, expect in ((True, None), (False, 2.2)):
        ly, top, d = _layout()
        d.box("Metal5", 0, 0, 2000, 2000)
        d.box("TopMetal1", 0, 0, 2000, 2000)
        d.box("TopVia1", 790, 790, 1210, 1210)
        if mim:
            d.box("MIM", 500, 500, 1500, 1500)
        a, b = [("Metal5", db.Box(0, 0, 2000, 2000))], [("TopMetal1", db.Box(0, 0, 2000, 2000))]
        if expect is None:
            with pytest.raises(leads.LeadError, match=r"no conductor joins it"):
                leads.resistance(ly, a, b, top)
        else:
            assert leads.resistance(ly, a, b, top).ohm == pytest.approx(expect, rel=1e-6)


def test_a_gds_without_its_top_cell_fails(tmp_path):
    ly, top, a, b = _strap()
    path = str(tmp_path / "strap.gds")
    ly.write(path)
    assert leads.resistance(path, a, b, "lead").ohm == pytest.approx(6.26, rel=0.01)
    with pytest.raises(leads.LeadError, match=r"no cell other"):
        leads.resistance(path, a, b, "other")


# terminals of kit devices

def test_npn_terminals_honour_mirrored_and_nested_instances():
    ly = kit.new_layout()
    top, row = ly.create_cell("top"), ly.create_cell("row")
    npn = kit.pcell(ly, "npn13G2", {"Nx": 1})
    row.insert(db.CellInstArray(npn.cell_index(), db.Trans(0, 0)))
    row.insert(db.CellInstArray(npn.cell_index(), db.Trans(db.Trans.M0, 0, 20000)))
    top.insert(db.CellInstArray(row.cell_index(), db.Trans(100000, 0)))
    base, emitter = leads.npn_terminals(ly, "base", top), leads.npn_terminals(ly, "emitter", top)
    assert [t.name for t in base] == ["npn13G2 at (100.000, 0.000) base", "npn13G2 at (100.000, 20.000) base"]
    assert base[0].box.top < emitter[0].box.bottom
    assert base[1].box.bottom > emitter[1].box.top
    assert {t.layer for t in base} == {"Metal1"} and {t.layer for t in emitter} == {"Metal2"}
    with pytest.raises(leads.LeadError, match=r"'gate'"):
        leads.npn_terminals(ly, "gate", top)


def test_rppd_pads_and_cmim_plates():
    r = rppd_array.build()
    pads = leads.rppd_pads(r.layout, r.top)
    assert len(pads) == 2 * 6 and {t.layer for t in pads} == {"Metal1"}
    c = cmim_array.build()
    assert [t.layer for t in leads.cmim_plates(c.layout, "top", c.top)] == ["TopMetal1"] * 4
    assert [t.layer for t in leads.cmim_plates(c.layout, "bottom", c.top)] == ["Metal5"] * 4


@pytest.fixture(scope="module")
def pair_tile(tmp_path_factory):
    out = tmp_path_factory.mktemp("leads")
    assert cli.main(["build", os.path.join(ROOT, "designs", "pair_tile.toml"), "--out", str(out)]) == 0
    return leads.Conductors(str(out / "gds" / "pair_tile.gds"), "pair_tile")


def test_terminals_on_the_net_of_a_pin(pair_tile):
    ea = pair_tile.pins("EA")
    assert len(ea) == 1 and ea[0].layer == "Metal2"
    emitters = sorted(pair_tile.npn("emitter"), key=lambda t: t.box.left)
    on_e1 = pair_tile.on_net(emitters, ea[0])
    assert on_e1 == [emitters[0], emitters[3]]
    pads = pair_tile.on_net(pair_tile.rppd(), ea[0])
    assert [t.name.split()[-1] for t in pads] == ["head", "head"]
    with pytest.raises(leads.LeadError, match=r"no label XX"):
        pair_tile.pins("XX")


def test_pair_tile_emitter_lead_agrees_with_tesselation(pair_tile):
    ea = pair_tile.pins("EA")[0]
    a, b = pair_tile.on_net(pair_tile.npn("emitter"), ea), pair_tile.on_net(pair_tile.rppd(), ea)
    grid = pair_tile.resistance(a, b)
    tess = pair_tile.resistance(a, b, method="tess")
    assert grid.ohm == pytest.approx(tess.ohm, rel=0.01)
    # the emitter fingers hang from the strips, and the tesselation leaves their cuts out
    assert [n.split(" to ")[0] for n in tess.notes] == ["80 Via1 cuts"] * 2
    assert sum(v for v in grid.shares.values() if v > 0) == pytest.approx(1.0, rel=1e-6)
