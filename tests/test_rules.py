"""tafgrid.rules: rings closed, devices inside rings, substrate-grid pitch, one net.

Layouts are drawn here with the generators' own drawing code, written to GDS and read back.
"""
import klayout.db as db
import pytest

from tafgrid import kit, rules
from tafgrid.cells import guard_ring, hbt_pair, switch_quad
from tafgrid.cells.draw import Drawer


def _new(name="t"):
    ly = kit.new_layout()
    top = ly.create_cell(name)
    return ly, top, Drawer(ly, top)


def _write(tmp_path, ly, name="t"):
    path = str(tmp_path / f"{name}.gds")
    ly.write(path)
    return rules.read(path, name)


RING = db.Box(0, 0, 12000, 8000)


def test_closed_ring_passes(tmp_path):
    ly, top, d = _new()
    guard_ring.draw(d, RING, "ptap", 600)
    fails, found = rules.check_rings(*_write(tmp_path, ly))
    assert fails == [] and [(r.kind, r.closed) for r in found] == [("ptap", True)]


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("missing", range(4))
def test_ring_with_one_side_removed_is_open(tmp_path, kind, missing):
    ly, top, d = _new()
    for i, s in enumerate(guard_ring.sides(RING, 600)):
        if i != missing:
            guard_ring.draw_side(d, s, kind, i < 2, 600)
    if kind == "ntap":
        d.box("NWell", -310, -310, 12310, 8310)
    fails, _ = rules.check_rings(*_write(tmp_path, ly))
    assert len(fails) == 1 and "ring open" in fails[0] and kind in fails[0], fails


def test_device_outside_every_ring_fails(tmp_path):
    ly, top, d = _new()
    npn = kit.pcell(ly, "npn13G2", {"Nx": 1})
    top.insert(db.CellInstArray(npn.cell_index(), db.Trans(30000, 30000)))
    guard_ring.draw(d, RING, "ptap", 600)          # a closed ring beside it, not around it
    fails, _ = rules.check_rings(*_write(tmp_path, ly))
    assert len(fails) == 1 and "npn13G2 at" in fails[0] and "lies in no closed ring" in fails[0], fails


def test_ring_with_two_sides_removed_leaves_its_device_outside(tmp_path):
    ly, top, d = _new()
    npn = kit.pcell(ly, "npn13G2", {"Nx": 1})
    big = db.Box(0, 0, 20000, 16000)
    top.insert(db.CellInstArray(npn.cell_index(), db.Trans(8000, 8000)))
    for i, s in enumerate(guard_ring.sides(big, 600)):
        if i in (0, 1):                            # bottom and top only: two rectangles
            guard_ring.draw_side(d, s, "ptap", True, 600)
    fails, found = rules.check_rings(*_write(tmp_path, ly))
    assert found == [] and len(fails) == 1 and "lies in no closed ring" in fails[0], fails


def _bar(d, gap, n=5, end=250):
    """A 0.5 um p+ bar with n contacts, `gap` nm apart, the end ones `end` nm from its ends."""
    length = 2 * end + (n - 1) * gap
    d.box("Activ", 0, 0, 500, length)
    d.box("pSD", -100, -100, 600, length + 100)
    for k in range(n):
        y = end + k * gap
        d.box("Cont", 170, y - 80, 330, y + 80)


@pytest.mark.parametrize("gap, ok", [(2000, True), (2005, False)])
def test_pitch_one_grid_step_past_the_stated_one_fails(tmp_path, gap, ok):
    ly, top, d = _new()
    _bar(d, gap)
    good, line = rules.check_pitch(*_write(tmp_path, ly), 2.0, "y")
    assert good is ok, line
    assert f"grid pitch {gap / 1000:.3f} um" in line


@pytest.mark.parametrize("end, ok", [(1000, True), (1005, False)])
def test_end_contact_past_half_the_pitch_fails(tmp_path, end, ok):
    ly, top, d = _new()
    _bar(d, 1500, end=end)
    good, line = rules.check_pitch(*_write(tmp_path, ly), 2.0, "y")
    assert good is ok and "end contact" in line, line


def test_worst_pitch_is_the_same_in_both_orders():
    tap = db.Region(db.Box(0, 0, 500, 10000))
    pts = [(250, 250), (250, 2250), (250, 3900), (250, 5900), (250, 7900), (250, 9750)]
    a = rules.worst_pitch(pts, tap, "y")
    b = rules.worst_pitch(list(reversed(pts)), tap, "y")
    assert a == b and a[0] == 2000
    assert "(0.250, 0.250) um and (0.250, 2.250) um" in a[1]   # the first of the two 2.000 um gaps
    c = rules.worst_pitch([(250, 250), (250, 2260), (250, 3900)], db.Region(db.Box(0, 0, 500, 4000)), "y")
    d = rules.worst_pitch([(250, 3900), (250, 2260), (250, 250)], db.Region(db.Box(0, 0, 500, 4000)), "y")
    assert c == d and c[0] == 2010


def test_contacts_across_a_gap_in_the_p_plus_are_no_neighbours():
    tap = db.Region([db.Box(0, 0, 500, 2000), db.Box(0, 7000, 500, 9000)])
    figure, where = rules.worst_pitch([(250, 1000), (250, 8000)], tap, "y")
    assert figure == 2000 and "end contact" in where


def test_no_contact_fails():
    with pytest.raises(rules.RulesError, match="no substrate contact"):
        rules.worst_pitch([], db.Region(db.Box(0, 0, 500, 500)), "y")


@pytest.mark.parametrize("mod", [hbt_pair, switch_quad])
def test_hbt_cells_keep_their_stated_pitch(tmp_path, mod):
    built = mod.build()
    path = str(tmp_path / "c.gds")
    built.layout.write(path)
    ly, top = rules.read(path, mod.NAME)
    good, line = rules.check_pitch(ly, top, mod.DEFAULTS["sub_pitch_um"], "y")
    assert good, line
    assert rules.check_rings(ly, top)[0] == []


def test_one_net_passes_a_ring_and_fails_two_pieces(tmp_path):
    ly, top, d = _new()
    guard_ring.draw(d, RING, "ptap", 600)
    d.label("Metal1", "VSS", 6000, 300)
    assert rules.one_net(*_write(tmp_path, ly), "VSS") == []
    d.box("Metal1", 30000, 0, 31000, 1000)          # a second, unjoined piece
    fails = rules.one_net(*_write(tmp_path, ly), "VSS")
    assert fails and "2 nets, not one" in fails[0]


def test_one_net_with_another_label_fails(tmp_path):
    ly, top, d = _new()
    guard_ring.draw(d, RING, "ptap", 600)
    d.label("Metal1", "GND", 6000, 300)
    fails = rules.one_net(*_write(tmp_path, ly), "VSS")
    assert fails and "not VSS" in fails[0]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="no such file"):
        rules.read(str(tmp_path / "none.gds"), "t")


def test_garbled_gds_fails(tmp_path):
    p = tmp_path / "bad.gds"
    p.write_bytes(b"\x00\x06\x00\x02garbage-not-a-gds")
    with pytest.raises(rules.RulesError, match="not a readable GDS"):
        rules.read(str(p), "t")


def test_command_fails_and_names_a_missing_file(tmp_path, capsys):
    assert rules.main(["guard_ring"], out=str(tmp_path)) == 1
    out = capsys.readouterr().out
    assert "no such file" in out and out.strip().endswith("rules: FAIL: 0 of 1 passed")


def test_command_fails_on_an_unknown_name(tmp_path, capsys):
    assert rules.main(["nokit_tile"], out=str(tmp_path), designs=str(tmp_path)) == 1
    assert "neither a cell of tafgrid nor a design" in capsys.readouterr().out


def test_kit_cell_names_are_the_kits():
    names = set(kit.load_pcells().layout().pcell_names())
    assert rules.KIT_CELLS == names
    assert rules.NEEDS_RING < names
