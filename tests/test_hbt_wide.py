"""Wide tracks and stubs (track_um, stub_um) of hbt_pair, switch_quad, hbt_single and rppd_array."""
import hashlib
import subprocess
import sys

import klayout.db as db
import pytest

from tafgrid import compiler, kit, lvs, netlist, tiler
from tafgrid.cells import draw, hbt_pair, hbt_rows, hbt_single, rppd_array, switch_quad

# sha256 of each default cell as `tafgrid layouts --out DIR CELL` wrote it alone, taken before
# track_um and stub_um were added
DEFAULT_GDS = {
    "hbt_pair": "be97940c81ac0ceedfa54c59536afec98e0e6bc876462070ea0fa33a2aab3a0d",
    "switch_quad": "1bcbb94da94c7a1e07bdf824a68f1bdfa66cb5288251f710be33176fe9be35a8",
    "hbt_single": "bae15f9da69823fe7f88b60efb66d5f39c666a5ad7cd68095beea983319fdb28",
    "rppd_array": "341218adbe39e28ad721586c9dc73607b8fb7e0a076447d255db9c965549d44d",
}
HBT_CELLS = (hbt_pair, switch_quad, hbt_single)
PAIR_WIDE = {"track_um": 3.0, "stub_um": 4.0}
RPPD_WIDE = {"w_um": 2.0, "l_um": 0.5, "units": 4, "groups": 2, "track_um": 3.0}

PAIR_REFERENCE = """* hbt_pair nx=10 m=2 split, tracks 3.0 um, stubs 4.0 um: written by hand for the test
.subckt hbt_pair CA CB BA BB EA EB VSS
XA1 CA BA EA VSS npn13G2 Nx=10
XA2 CA BA EA VSS npn13G2 Nx=10
XB1 CB BB EB VSS npn13G2 Nx=10
XB2 CB BB EB VSS npn13G2 Nx=10
.ends hbt_pair
"""

RPPD_REFERENCE = """* rppd_array w=2u l=0.5u, 4 units a group in parallel, tracks 3.0 um: written by hand for the test
.subckt rppd_array A1 A2 B1 B2 VSS
XA1 A1 A2 VSS rppd w=2u l=0.5u
XA2 A1 A2 VSS rppd w=2u l=0.5u
XA3 A1 A2 VSS rppd w=2u l=0.5u
XA4 A1 A2 VSS rppd w=2u l=0.5u
XB1 B1 B2 VSS rppd w=2u l=0.5u
XB2 B1 B2 VSS rppd w=2u l=0.5u
XB3 B1 B2 VSS rppd w=2u l=0.5u
XB4 B1 B2 VSS rppd w=2u l=0.5u
XDUM1 VSS VSS VSS rppd w=2u l=0.5u
XDUM2 VSS VSS VSS rppd w=2u l=0.5u
.ends rppd_array
"""


# defaults

@pytest.mark.parametrize("cell", sorted(DEFAULT_GDS))
def test_default_gds_unchanged(tmp_path, cell):
    # one fresh process a cell, because a kit PCell's shapes follow the order in which the
    # process built its cells (cli.write_cell)
    run = [sys.executable, "-c", "import sys; from tafgrid import cli; "
           "sys.exit(cli.main(['layouts', '--out', sys.argv[1], sys.argv[2]]))", str(tmp_path), cell]
    subprocess.run(run, check=True, capture_output=True, timeout=300)
    assert hashlib.sha256((tmp_path / "gds" / f"{cell}.gds").read_bytes()).hexdigest() == DEFAULT_GDS[cell]


@pytest.mark.parametrize("mod", HBT_CELLS + (rppd_array,))
def test_widths_at_their_defaults_stay_out_of_params_and_netlist(mod):
    b = mod.build()
    assert not {"track_um", "stub_um"} & set(b.params)
    assert "track_um" not in b.subckt.spice() and "stub_um" not in b.subckt.spice()
    assert mod.DEFAULTS["track_um"] == 0.7
    assert compiler.variant_name(mod.NAME, dict(mod.DEFAULTS), mod.DEFAULTS) == mod.NAME


def test_wide_set_names_its_widths():
    b = hbt_pair.build(**PAIR_WIDE)
    assert b.params == {"nx": 10, "m": 2, "emitters": "split", "sub_pitch_um": 2.0, "track_um": 3.0, "stub_um": 4.0}
    assert "hbt_pair nx=10 m=2 emitters=split track_um=3.0 stub_um=4.0" in b.subckt.spice()
    name = compiler.variant_name("hbt_pair", dict(hbt_pair.DEFAULTS, **PAIR_WIDE), hbt_pair.DEFAULTS)
    assert name == "hbt_pair_stub_um4p0_track_um3p0"
    assert rppd_array.build(**RPPD_WIDE).params["track_um"] == 3.0


# parameters just past each limit

WIDTH_CASES = [
    ("track_um", 0.69), ("track_um", 4.01), ("track_um", 2.005), ("track_um", 0.7001),
    ("track_um", "3"), ("track_um", True), ("track_um", None),
    ("stub_um", 0.69), ("stub_um", 8.01), ("stub_um", 2.005), ("stub_um", 0.7001),
    ("stub_um", "4"), ("stub_um", True), ("stub_um", None),
]


@pytest.mark.parametrize("mod", HBT_CELLS)
@pytest.mark.parametrize("name, value", WIDTH_CASES)
def test_garbled_width_stops_with_its_name(mod, name, value):
    with pytest.raises(ValueError, match=f"^{name}="):
        mod.build(**{name: value})


@pytest.mark.parametrize("value", [0.69, 4.01, 2.005, "3", True, None])
def test_garbled_rppd_track_stops_with_its_name(value):
    with pytest.raises(ValueError, match="^track_um="):
        rppd_array.build(track_um=value)


def test_rppd_array_has_no_stub_width():
    with pytest.raises(TypeError):
        rppd_array.build(stub_um=2.0)


@pytest.mark.parametrize("mod", HBT_CELLS)
@pytest.mark.parametrize("kw", [{"track_um": 4.0}, {"stub_um": 8.0}, {"track_um": 0.71, "stub_um": 0.71}])
def test_each_width_limit_builds(mod, kw):
    assert {k: mod.build(**kw).params[k] for k in kw} == kw


def test_width_rules():
    nm = kit.nm
    assert hbt_rows.TRACK_SPACE >= nm(kit.RULES["M2.e"])
    assert hbt_rows.TRACK_MAX < 10000 and hbt_rows.STUB_MAX < 10000     # M2.f and M1.f start at 10 um


# the wide hbt_pair

def _top_cuts(b):
    """Via1 arrays the generator drew in the top cell: [(columns, rows, box)]; cuts of one
    array are at most 0.29 um apart, cuts of two arrays at least 0.35 um."""
    cuts = db.Region(b.top.shapes(kit.layer(b.layout, "Via1")))
    arrays = []
    for poly in cuts.sized(150).merged().each():
        inside = cuts.interacting(db.Region(poly))
        xs = {c.bbox().left for c in inside.each()}
        ys = {c.bbox().bottom for c in inside.each()}
        assert len(xs) * len(ys) == inside.count()
        arrays.append((len(xs), len(ys), inside.bbox()))
    return arrays


def _shape_counts(arrays):
    out = {}
    for cols, rows, _ in arrays:
        out[(cols, rows)] = out.get((cols, rows), 0) + 1
    return out


def test_wide_pair_via_counts():
    # The bars of an Nx=10 device are 18.6 um long, cut in three slots 0.25 um apart: 6.03 um,
    # so the 4.0 um stub holds. A stub over a 3.0 um track leaves 3.9 x 2.9 um inside the 50 nm
    # enclosure. 0.19 um cuts at 0.41 um pitch: 1 + (3.9 - 0.19) // 0.41 = 10 along x and
    # 1 + (2.9 - 0.19) // 0.41 = 7 along y. That is more than 3 x 3, so V1.b1 puts 0.29 um
    # between columns (0.48 um pitch): 1 + 3.71 // 0.48 = 8 columns, 56 cuts.
    # The emitter pad is 4.0 um wide and 1.37 um tall (base bar bottom at -1.26 um, 0.5 um
    # space, frame bottom at -3.13 um): 3.9 x 1.27 um inside gives 10 x 3 = 30 cuts.
    # A device has two collector stubs, two base stubs and the emitter's Metal1 on its track.
    arrays = _top_cuts(hbt_pair.build(**PAIR_WIDE))
    assert _shape_counts(arrays) == {(8, 7): 4 * 5, (10, 3): 4}
    assert sum(c * r for c, r, _ in arrays) == 4 * (5 * 56 + 30) == 1240


def test_narrower_pair_via_counts():
    # 2.0 um stubs over 2.0 um tracks: 1.9 um inside, 1 + 1.71 // 0.41 = 5 both ways, so
    # 1 + 1.71 // 0.48 = 4 columns: 4 x 5 = 20 cuts; the pad 2.0 x 1.37 um: 5 x 3 = 15
    arrays = _top_cuts(hbt_pair.build(track_um=2.0, stub_um=2.0))
    assert _shape_counts(arrays) == {(4, 5): 20, (5, 3): 4}


def test_default_pair_via_counts():
    # 0.7 um stubs over 0.7 um tracks, and 0.7 um square pads: 2 x 2 cuts each
    assert _shape_counts(_top_cuts(hbt_pair.build())) == {(2, 2): 24}


def test_wide_pair_track_arrays_fill_the_overlap():
    b = hbt_pair.build(**PAIR_WIDE)
    tracks = db.Region(b.top.shapes(kit.layer(b.layout, "Metal2")))
    for cols, rows, box in _top_cuts(b):
        if (cols, rows) != (8, 7):
            continue
        # 8 columns at 0.48 um and 7 rows at 0.41 um, centred in 3.9 x 2.9 um
        assert (box.width(), box.height()) == (7 * 480 + 190, 6 * 410 + 190)
        overlap = box.enlarged(db.Vector((4000 - box.width()) // 2, (3000 - box.height()) // 2))
        assert (db.Region(overlap) - tracks).is_empty()


def test_wide_pair_pins_are_track_squares_on_their_edges():
    b = hbt_pair.build(**PAIR_WIDE)
    bound = tiler.boundary(b)
    for port, (metal, box) in b.ports.items():
        if port == "VSS":
            assert metal == "Metal1"
            continue
        assert metal == "Metal2" and box.width() == box.height() == 3000, port
        if port in ("CA", "BA", "EA"):
            assert box.left == bound.left, port
        else:
            assert box.right == bound.right, port
        texts = [it.shape().text.string for it in
                 b.top.begin_shapes_rec_touching(kit.layer(b.layout, "Metal2.text"), box)]
        assert texts == [port]


# Metal2 pieces: one a track, and each device's emitter strip with its escape (dummies too)
METAL2_PIECES = {"hbt_pair": 6 + 4, "switch_quad": 10 + 12, "hbt_single": 3 + 2}


@pytest.mark.parametrize("mod", HBT_CELLS)
@pytest.mark.parametrize("kw", [{}, PAIR_WIDE, {"track_um": 4.0, "stub_um": 8.0}, {"track_um": 2.0, "stub_um": 2.0}])
def test_wide_cells_keep_halo_and_metal2_apart(mod, kw):
    b = mod.build(**kw)
    bound = tiler.boundary(b)
    assert bound.contains(b.top.bbox().p1) and bound.contains(b.top.bbox().p2)
    assert draw.check_halo(b.layout, b.top, b.ports, bound) == []
    metal2 = db.Region(b.top.begin_shapes_rec(kit.layer(b.layout, "Metal2"))).merged()
    assert metal2.count() == METAL2_PIECES[mod.NAME]
    assert metal2.space_check(kit.nm(kit.RULES["M2.e"])).is_empty()


def _compare(built, reference, cell, tmp_path, tag):
    ours = tmp_path / f"{tag}.spice"
    ours.write_text(netlist.write([built.subckt], f"{cell}: compiler netlist, {built.params}"))
    ref = tmp_path / f"{tag}_reference.spice"
    ref.write_text(reference)
    return lvs.compare(str(ours), str(ref), cell, str(tmp_path / tag))


def test_wide_pair_netlist_matches_the_hand_reference(tmp_path):
    b = hbt_pair.build(**PAIR_WIDE)
    assert _compare(b, PAIR_REFERENCE, "hbt_pair", tmp_path, "match").ok
    wrong = PAIR_REFERENCE.replace("XB2 CB BB EB", "XB2 CB BB EA")
    res = _compare(b, wrong, "hbt_pair", tmp_path, "mismatch")
    assert (res.ok, res.verdict) == (False, "mismatch"), res


# the wide rppd_array

def test_wide_rppd_via_counts():
    # stubs are the PCell pad's 2.0 - 2 x 0.02 = 1.96 um; over a 3.0 um track 1.86 x 2.9 um
    # inside: 1 + 1.67 // 0.41 = 5 by 7, past 3 x 3, so 1 + 1.67 // 0.48 = 4 columns: 28 cuts;
    # a foot and a head array on each of the 8 active units, none on the dummies
    arrays = _top_cuts(rppd_array.build(**RPPD_WIDE))
    assert _shape_counts(arrays) == {(4, 7): 16}
    assert sum(c * r for c, r, _ in arrays) == 448


def test_wide_rppd_pins_halo_and_metal2_space():
    b = rppd_array.build(**RPPD_WIDE)
    bound = tiler.boundary(b)
    assert draw.check_halo(b.layout, b.top, b.ports, bound) == []
    for port in ("A1", "A2", "B1", "B2"):
        [(metal, box)] = b.ports[port]
        assert metal == "Metal2" and box.width() == box.height() == 3000, port
        assert (box.left == bound.left) if port[0] == "A" else (box.right == bound.right), port
    metal2 = db.Region(b.top.begin_shapes_rec(kit.layer(b.layout, "Metal2"))).merged()
    assert metal2.space_check(kit.nm(kit.RULES["M2.e"])).is_empty()


def test_wide_rppd_netlist_matches_the_hand_reference(tmp_path):
    b = rppd_array.build(**RPPD_WIDE)
    assert _compare(b, RPPD_REFERENCE, "rppd_array", tmp_path, "match").ok
    wrong = RPPD_REFERENCE.replace("XB4 B1 B2 VSS rppd w=2u", "XB4 B1 B2 VSS rppd w=1u")
    res = _compare(b, wrong, "rppd_array", tmp_path, "mismatch")
    assert (res.ok, res.verdict) == (False, "mismatch"), res


# long port pins (pin_um)

def _metal2(b):
    return db.Region(b.top.begin_shapes_rec(kit.layer(b.layout, "Metal2"))).merged()


@pytest.mark.parametrize("mod, kw", [(hbt_pair, {"track_um": 4.0, "stub_um": 6.0}),
                                     (hbt_single, {"track_um": 4.0, "stub_um": 6.0, "collector_pin": "middle"}),
                                     (rppd_array, {"w_um": 2.0, "l_um": 0.5, "units": 4, "track_um": 4.0})])
def test_pin_um_lengthens_each_pin_along_its_track(mod, kw):
    """Each track pin grows from its edge inwards (or about its middle) to pin_um; the metal, the
    netlist and every other pin stay as drawn with track squares."""
    square, long = mod.build(**kw), mod.build(pin_um=12.0, **kw)
    assert long.params["pin_um"] == 12.0 and "pin_um" not in square.params
    assert long.subckt.spice().splitlines()[1:] == square.subckt.spice().splitlines()[1:]
    assert (_metal2(long) ^ _metal2(square)).is_empty()
    bound = tiler.boundary(long)
    for port, pins in long.ports.items():
        [(metal, box)] = pins if isinstance(pins, list) else [pins]
        [(_, was)] = square.ports[port] if isinstance(square.ports[port], list) else [square.ports[port]]
        if port == "VSS":
            assert box == was
            continue
        assert (box.width(), box.height()) == (12000, 4000) and (box.bottom, box.top) == (was.bottom, was.top)
        if was.left == bound.left:
            assert box.left == was.left, port
        elif was.right == bound.right:
            assert box.right == was.right, port
        else:
            assert box.center().x == was.center().x, port
        assert (db.Region(box) - _metal2(long)).is_empty(), port


@pytest.mark.parametrize("mod, kw, value", [(hbt_pair, {"track_um": 4.0}, 3.99), (hbt_pair, {}, 500.0),
                                            (hbt_pair, {}, 2.005), (hbt_single, {}, True),
                                            (rppd_array, {"track_um": 4.0}, 40.0)])
def test_garbled_pin_um_stops_with_its_name(mod, kw, value):
    with pytest.raises(ValueError, match="pin_um"):
        mod.build(pin_um=value, **kw)
