"""hbt_single: parameter checks, netlist, wiring read from the GDS, port edges, halo, netgen."""
import os

import klayout.db as db
import pytest

from tafgrid import centroid, kit, lvs, netlist
from tafgrid.cells import draw, hbt_rows, hbt_single

REF = os.path.join(os.path.dirname(__file__), "..", "schematics", "hbt_single.spice")
SETS = [{}, {"m": 1, "nx": 4}, {"m": 4, "nx": 2}, {"m": 3, "nx": 1}]


# parameters just past each limit

@pytest.mark.parametrize("name, value", [
    ("m", 0), ("m", 5), ("m", True), ("m", 2.0), ("m", "2"), ("m", None),
    ("nx", 0), ("nx", 11), ("nx", True), ("nx", 4.0), ("nx", "10"),
    ("sub_pitch_um", 0.995), ("sub_pitch_um", 10.005), ("sub_pitch_um", 2.002),
    ("sub_pitch_um", True), ("sub_pitch_um", "2"),
    ("collector_pin", "right"), ("collector_pin", None),
    ("emitter_escape", "metal1"), ("emitter_escape", None),
])
def test_garbled_parameter_stops_with_its_name(name, value):
    with pytest.raises(ValueError, match=f"^{name}="):
        hbt_single.build(**{name: value})


@pytest.mark.parametrize("kw", [{"m": 1}, {"m": 4}, {"nx": 1}, {"nx": 10}, {"sub_pitch_um": 1.0},
                                {"sub_pitch_um": 10.0}])
def test_each_limit_itself_builds(kw):
    # the widths, the pins and the emitter escape stay out of params at their defaults
    # (tests/test_hbt_wide.py)
    want = {k: v for k, v in dict(hbt_single.DEFAULTS, **kw).items()
            if k not in ("track_um", "stub_um", "collector_pin", "emitter_escape", "pin_um")}
    assert hbt_single.build(**kw).params == want


def test_collector_pin_in_the_middle_of_its_track():
    """The pin sits on the track's middle, no Metal2 runs past the ring, and the netlist and the
    other pins stay as at the default."""
    edge, mid = hbt_single.build(track_um=4.0), hbt_single.build(track_um=4.0, collector_pin="middle")
    (_, pin), (_, track) = mid.ports["C"], edge.ports["C"]
    assert (pin.bottom, pin.top) == (track.bottom, track.top)
    metal2 = db.Region(mid.top.begin_shapes_rec(kit.layer(mid.layout, "Metal2")))
    on_track = metal2.interacting(db.Region(pin)).bbox()
    assert abs((on_track.left + on_track.right) - (pin.left + pin.right)) <= 2 * kit.GRID_NM
    assert on_track.right < mid.ring.right and on_track.left > mid.ring.left
    assert {p: v for p, v in mid.ports.items() if p != "C"} == {p: v for p, v in edge.ports.items() if p != "C"}
    assert mid.subckt.spice().splitlines()[1:] == edge.subckt.spice().splitlines()[1:]
    assert mid.params["collector_pin"] == "middle"


@pytest.mark.parametrize("kw", [{"nx": 1, "m": 1, "track_um": 2.0}, {}])
def test_emitter_on_metal2_onto_its_track(kw):
    """Each emitter strip is one Metal2 piece with E's track, fewer Via1 cuts are drawn, and the
    netlist, the ports and the boundary stay as with the Via1 escape."""
    via, run = hbt_single.build(**kw), hbt_single.build(emitter_escape="metal2", **kw)
    metal2 = _region(run, "Metal2").merged()
    assert metal2.count() == 3
    _, e_pin = run.ports["E"]
    e_net = metal2.interacting(db.Region(e_pin))
    for dev in run.devices:
        assert not e_net.interacting(db.Region(db.Box(dev.x - 10, dev.y - 10, dev.x + 10, dev.y + 10))).is_empty()
    assert _region(run, "Via1").count() < _region(via, "Via1").count()
    assert run.ports == via.ports
    assert _region(run, "prBoundary.boundary").bbox() == _region(via, "prBoundary.boundary").bbox()
    assert run.subckt.spice().splitlines()[1:] == via.subckt.spice().splitlines()[1:]
    assert run.params["emitter_escape"] == "metal2" and "emitter_escape" not in via.params


def test_emitter_on_metal2_needs_the_track_next_to_the_row():
    rows = [[hbt_rows.Dev(name="Q1", c="C", b="B", e="E")]]
    with pytest.raises(ValueError, match="emitter_metal2"):
        hbt_rows.build("t", rows, [["E", "B"], ["C"]], 1, 2000, {"C": "L", "B": "L", "E": "R"},
                       emitter_metal2=True)


# netlist

def _cards(built):
    return [line.split() for line in built.subckt.spice().splitlines() if line.startswith("X")]


@pytest.mark.parametrize("kw", SETS)
def test_netlist_devices_and_nets(kw):
    b = hbt_single.build(**kw)
    p = dict(hbt_single.DEFAULTS, **kw)
    assert b.subckt.ports == ["C", "B", "E", "VSS"]
    assert _cards(b) == [[f"XQ{k}", "C", "B", "E", "VSS", "npn13G2", f"Nx={p['nx']}"]
                         for k in range(1, p["m"] + 1)]
    assert set(b.subckt.nets()) == {"C", "B", "E", "VSS"}


# the GDS

def _write(built, path):
    return kit.write_gds(built.layout, path)


def _region(built, name):
    return db.Region(built.top.begin_shapes_rec(kit.layer(built.layout, name)))


@pytest.mark.parametrize("kw", SETS)
def test_every_device_is_wired_to_the_ports_in_one_row(tmp_path, kw):
    b = hbt_single.build(**kw)
    m = b.params["m"]
    devs = centroid.devices(_write(b, tmp_path / "hbt_single.gds"), "hbt_single")
    assert [(d.c, d.b, d.e) for d in devs] == [("C", "B", "E")] * m
    assert len({d.y for d in devs}) == 1
    xs = sorted(d.x for d in devs)
    assert len({round(b - a) for a, b in zip(xs, xs[1:])}) <= 1


@pytest.mark.parametrize("kw", SETS)
def test_metal2_is_a_piece_a_track_and_emitter_and_nothing_above(kw):
    b = hbt_single.build(**kw)
    # three tracks (B, E, C), and each emitter strip with its own escape
    assert _region(b, "Metal2").merged().count() == 3 + b.params["m"]
    for name in ("Via2", "Metal3", "Via3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        assert _region(b, name).is_empty(), name


@pytest.mark.parametrize("kw", SETS)
def test_ports_on_their_edges_and_labelled(kw):
    b = hbt_single.build(**kw)
    bound = _region(b, "prBoundary.boundary").bbox()
    assert set(b.ports) == {"C", "B", "E", "VSS"}
    for port, (metal, box) in b.ports.items():
        if port == "VSS":       # the ring's bottom side
            assert metal == "Metal1" and box.bottom == bound.bottom + 260 and box.height() == 600
        else:
            edge = {"C": bound.left, "B": bound.left, "E": bound.right}[port]
            assert metal == "Metal2", port
            assert (box.left if edge == bound.left else box.right) == edge, port
            assert box.width() == box.height() == 700, port
        texts = [it.shape().text.string for it in
                 b.top.begin_shapes_rec_touching(kit.layer(b.layout, metal + ".text"), box)]
        assert texts == [port], port


@pytest.mark.parametrize("kw", SETS)
def test_boundary_holds_every_shape_with_its_halo(kw):
    b = hbt_single.build(**kw)
    bound = _region(b, "prBoundary.boundary").bbox()
    assert bound.contains(b.top.bbox().p1) and bound.contains(b.top.bbox().p2)
    assert draw.check_halo(b.layout, b.top, b.ports, bound) == []


def test_same_input_same_bytes(tmp_path):
    a, b = hbt_single.build(), hbt_single.build()
    assert a.subckt.spice() == b.subckt.spice()
    assert open(_write(a, tmp_path / "a.gds"), "rb").read() == open(_write(b, tmp_path / "b.gds"), "rb").read()


# netgen against the reference schematic

def _netlist(built, path):
    with open(path, "w") as f:
        f.write(netlist.write([built.subckt], f"hbt_single: compiler netlist, {built.params}"))
    return str(path)


def test_compiler_netlist_matches_reference(tmp_path):
    sp = _netlist(hbt_single.build(), tmp_path / "hbt_single.spice")
    res = lvs.compare(sp, REF, "hbt_single", str(tmp_path / "netgen"))
    assert res.ok, res


@pytest.mark.parametrize("kw", [{"nx": 4}, {"m": 3}])
def test_other_size_does_not_match_reference(tmp_path, kw):
    sp = _netlist(hbt_single.build(**kw), tmp_path / "hbt_single.spice")
    res = lvs.compare(sp, REF, "hbt_single", str(tmp_path / "netgen"))
    assert (res.ok, res.verdict) == (False, "mismatch"), res


def test_missing_reference_fails(tmp_path):
    sp = _netlist(hbt_single.build(), tmp_path / "hbt_single.spice")
    res = lvs.compare(sp, str(tmp_path / "none.spice"), "hbt_single", str(tmp_path / "netgen"))
    assert (res.ok, res.verdict) == (False, "error"), res
