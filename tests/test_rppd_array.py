"""rppd_array: parameter checks, ABBA order, series and parallel wiring, netgen against the
reference schematic, byte-equal output, and the drawn layers."""
import os

import klayout.db as db
import pytest

from tafgrid import kit, lvs, netlist
from tafgrid.cells import draw, rppd_array

REF = os.path.join(os.path.dirname(__file__), "..", "schematics", "rppd_array.spice")


@pytest.mark.parametrize("name, value", [
    ("w_um", 0.45), ("w_um", 10.5), ("w_um", "1"), ("w_um", True), ("w_um", None), ("w_um", 1.002),
    ("l_um", 0.4), ("l_um", 50.5), ("l_um", "4u"), ("l_um", 4.0001),
    ("units", 0), ("units", 9), ("units", 2.0), ("units", "2"), ("units", True),
    ("groups", 0), ("groups", 3), ("groups", 2.0), ("groups", "2"),
    ("join", "both"), ("join", "Series"), ("join", None),
])
def test_garbled_parameter_stops_with_its_name(name, value):
    with pytest.raises(ValueError, match=f"^{name}="):
        rppd_array.build(**{name: value})


def test_abba_order():
    assert rppd_array.order(1) == list("AB")
    assert rppd_array.order(2) == list("ABBA")
    assert rppd_array.order(3) == list("ABBAAB")
    assert rppd_array.order(3, groups=1) == list("AAA")


@pytest.mark.parametrize("k", [2, 4, 6, 8])
def test_even_k_shares_one_centroid(k):
    seq = rppd_array.order(k)
    a = [i for i, g in enumerate(seq) if g == "A"]
    b = [i for i, g in enumerate(seq) if g == "B"]
    assert len(a) == len(b) == k and sum(a) == sum(b)


def _cards(built):
    """{instance: (n1, n2, bn, params)} from the written netlist."""
    out = {}
    for line in built.subckt.spice().splitlines():
        if line.startswith("X"):
            f = line.split()
            assert f[4] == "rppd"
            out[f[0]] = (f[1], f[2], f[3], tuple(f[5:]))
    return out


def _group_edges(cards, g):
    return [(n1, n2) for name, (n1, n2, _, _) in cards.items() if name.startswith(f"XR{g}")]


@pytest.mark.parametrize("k", [1, 2, 3, 4])
@pytest.mark.parametrize("groups", [1, 2])
def test_parallel_devices_and_nets(k, groups):
    b = rppd_array.build(units=k, groups=groups, join="parallel")
    cards = _cards(b)
    assert len(cards) == k * groups + 2
    for g in "AB"[:groups]:
        assert _group_edges(cards, g) == [(g + "1", g + "2")] * k
    assert cards["XRD1"][:3] == cards["XRD2"][:3] == ("VSS", "VSS", "VSS")
    assert all(c[2] == "VSS" for c in cards.values())
    assert set(b.subckt.nets()) == set(b.subckt.ports)
    assert b.subckt.ports == ["A1", "A2"] + (["B1", "B2"] if groups == 2 else []) + ["VSS"]


@pytest.mark.parametrize("k", [1, 2, 3, 4])
@pytest.mark.parametrize("groups", [1, 2])
def test_series_is_one_snake_with_a_net_a_link(k, groups):
    b = rppd_array.build(units=k, groups=groups, join="series")
    cards = _cards(b)
    assert len(cards) == k * groups + 2
    inner = []
    for g in "AB"[:groups]:
        links = [f"L{g}{i}" for i in range(1, k)]
        inner += links
        path = [g + "1"] + links + [g + "2"]
        assert _group_edges(cards, g) == list(zip(path, path[1:]))
    assert set(b.subckt.nets()) == set(b.subckt.ports) | set(inner)
    # each link joins exactly two unit terminals
    terms = [n for c in cards.values() for n in c[:2]]
    assert all(terms.count(n) == 2 for n in inner)


def test_sizes_on_every_card():
    cards = _cards(rppd_array.build(w_um=0.755, l_um=12.5, units=3, join="series"))
    assert {c[3] for c in cards.values()} == {("w=0.755u", "l=12.5u")}


def _write(built, path):
    with open(path, "w") as f:
        f.write(netlist.write([built.subckt], f"rppd_array: compiler netlist, {built.params}"))
    return str(path)


def test_compiler_netlist_matches_reference(tmp_path):
    sp = _write(rppd_array.build(), tmp_path / "rppd_array.spice")
    res = lvs.compare(sp, REF, "rppd_array", str(tmp_path / "netgen"))
    assert res.ok, res


def test_other_width_does_not_match_reference(tmp_path):
    sp = _write(rppd_array.build(w_um=1.5), tmp_path / "rppd_array.spice")
    res = lvs.compare(sp, REF, "rppd_array", str(tmp_path / "netgen"))
    assert (res.ok, res.verdict) == (False, "mismatch"), res


def _gds_bytes(built, path):
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    opt.gds2_write_timestamps = False
    built.layout.write(str(path), opt)
    return path.read_bytes()


@pytest.mark.parametrize("params", [{}, {"units": 3, "join": "series"}])
def test_same_input_same_bytes(tmp_path, params):
    a, b = rppd_array.build(**params), rppd_array.build(**params)
    assert a.subckt.spice() == b.subckt.spice()
    assert _gds_bytes(a, tmp_path / "a.gds") == _gds_bytes(b, tmp_path / "b.gds")


def _region(built, name):
    return db.Region(built.top.begin_shapes_rec(kit.layer(built.layout, name)))


@pytest.mark.parametrize("params", [{}, {"units": 3, "join": "series"}, {"units": 2, "groups": 1, "join": "series"}])
def test_metal2_is_one_piece_a_track_and_nothing_above(params):
    b = rppd_array.build(**params)
    bottom, top = rppd_array.channels(b.params["units"], b.params["groups"], b.params["join"])
    assert _region(b, "Metal2").merged().count() == len(bottom) + len(top)
    for name in ("Via2", "Metal3", "Via3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        assert _region(b, name).is_empty(), name
    units = [i for i in b.top.each_inst() if i.cell.basic_name() == "rppd"]
    assert len(units) == b.params["units"] * b.params["groups"] + 2


@pytest.mark.parametrize("groups", [1, 2])
def test_boundary_holds_every_shape_and_ports_touch_it(groups):
    b = rppd_array.build(groups=groups)
    bound = _region(b, "prBoundary.boundary").bbox()
    assert bound.contains(b.top.bbox().p1) and bound.contains(b.top.bbox().p2)
    assert draw.check_halo(b.layout, b.top, b.ports, bound) == []
    for port, pins in b.ports.items():
        for _, box in pins:
            if port == "VSS":       # the ring's bottom side, reached by a strap
                assert box.height() == 600 and box.bottom == bound.bottom + 260, port
            else:
                assert box.left == bound.left or box.right == bound.right, port
                assert box.width() >= 700 and box.height() >= 700, port
