import os

import klayout.db as db
import pytest

from tafgrid import centroid, kit, leads, lvs
from tafgrid.cells import hbt_pair, hbt_rows, switch_quad
from tafgrid.cells.hbt_rows import Dev


@pytest.mark.parametrize("mod", [hbt_pair, switch_quad])
@pytest.mark.parametrize("nx", [0, 11, "10", 4.0, True])
def test_garbled_nx_stops(mod, nx):
    with pytest.raises(ValueError, match="nx="):
        mod.build(nx=nx)


@pytest.mark.parametrize("m", [0, 5, "2", 2.5])
def test_garbled_m_stops(m):
    with pytest.raises(ValueError, match="m="):
        hbt_pair.build(m=m)


@pytest.mark.parametrize("m", [1, 3, 6])
def test_quad_odd_or_large_m_stops(m):
    with pytest.raises(ValueError, match="m="):
        switch_quad.build(m=m)


def test_garbled_emitters_stops():
    with pytest.raises(ValueError, match="emitters="):
        hbt_pair.build(emitters="both")


@pytest.mark.parametrize("p", [0.5, 2.002, "2"])
def test_garbled_sub_pitch_stops(p):
    with pytest.raises((ValueError, kit.KitError)):
        switch_quad.build(sub_pitch_um=p)


def test_pair_order_is_abba():
    assert hbt_pair.order(2) == list("ABBA")
    assert hbt_pair.order(4) == list("ABBAABBA")


def test_quad_is_common_centroid(built):
    gds = str(built / "gds" / "switch_quad.gds")
    assert centroid.check_quad(gds) == []
    groups = centroid.quad_groups(centroid.devices(gds, "switch_quad"))
    for a, b in (("Q3+Q6", "Q4+Q5"), ("OUTP", "OUTN"), ("EA", "EB")):
        (ax, ay), (bx, by) = centroid.mean(groups[a]), centroid.mean(groups[b])
        assert abs(ax - bx) <= 5 and abs(ay - by) <= 5, (a, b)
    assert len(groups["Q3"]) == len(groups["Q6"]) == 2


def test_pair_is_common_centroid_and_wired(built):
    devs = centroid.devices(str(built / "gds" / "hbt_pair.gds"), "hbt_pair")
    a = [d for d in devs if (d.c, d.b, d.e) == ("CA", "BA", "EA")]
    b = [d for d in devs if (d.c, d.b, d.e) == ("CB", "BB", "EB")]
    assert len(a) == len(b) == 2 and len(devs) == 4
    dist, _ = centroid.worst_offset({"A": a, "B": b})
    assert dist <= 5


def _quad_rows(order0, order1):
    nets = switch_quad.NETS

    def row(order, r):
        devs = [Dev(name=f"QD{2 * r + 1}", c="VSS", b="VSS", e="VSS", dummy=True)]
        devs += [Dev(name=f"{q}{'ab'[r]}", c=nets[q][0], b=nets[q][1], e=nets[q][2]) for q in order]
        devs.append(Dev(name=f"QD{2 * r + 2}", c="VSS", b="VSS", e="VSS", dummy=True))
        return devs
    return [row(order0, 0), row(order1, 1)]


def _draw(tmp_path, rows, name="switch_quad"):
    channels = [["EA", "EB", "LOP", "LON"], ["OUTP", "OUTN"], ["EA", "EB", "LOP", "LON"]]
    side = {"OUTP": "L", "LOP": "L", "EA": "L", "OUTN": "R", "LON": "R", "EB": "R"}
    b = hbt_rows.build(name, rows, channels, 4, 2000, side, ["EA", "LOP", "EB", "LON"])
    gds = str(tmp_path / f"{name}.gds")
    b.layout.write(gds)
    return gds


def test_quad_not_centroid_fails(tmp_path):
    # second row repeats the first instead of mirroring it: Q3 sits left in both rows
    gds = _draw(tmp_path, _quad_rows(["Q3", "Q4", "Q5", "Q6"], ["Q3", "Q4", "Q5", "Q6"]))
    fails = centroid.check_quad(gds)
    assert fails and "centroid of" in fails[0]


def test_worst_offset_in_both_orders():
    d = centroid.Device
    near = [d("a", 0, 0, "x", "x", "x")]
    far = [d("b", 30, 40, "x", "x", "x")]
    mid = [d("c", 3, 4, "x", "x", "x")]
    assert centroid.worst_offset({"r": near, "m": mid, "f": far}) == (50.0, "f")
    assert centroid.worst_offset({"r": near, "f": far, "m": mid}) == (50.0, "f")


def test_offset_just_past_the_grid_fails(tmp_path):
    d = centroid.Device
    g = {"a": [d("a", 0, 0, "x", "x", "x")], "b": [d("b", 6, 0, "x", "x", "x")]}
    assert centroid.worst_offset(g)[0] > 5
    g["b"][0].x = 5
    assert centroid.worst_offset(g)[0] <= 5


def test_missing_gds_fails(tmp_path):
    with pytest.raises(centroid.CentroidError, match="no such file"):
        centroid.check_quad(str(tmp_path / "none.gds"))


def test_garbled_gds_fails(tmp_path):
    p = tmp_path / "bad.gds"
    p.write_bytes(b"\x00\x06\x00\x02garbage-not-a-gds")
    with pytest.raises(centroid.CentroidError):
        centroid.check_quad(str(p))


def test_cell_missing_from_gds_fails(built):
    with pytest.raises(centroid.CentroidError, match="no cell"):
        centroid.check_quad(str(built / "gds" / "hbt_pair.gds"))


@pytest.mark.parametrize("cell", ["hbt_pair", "switch_quad", "probe_mux"])
def test_compiler_netlist_matches_reference(built, cell, tmp_path):
    ref = os.path.join(os.path.dirname(__file__), "..", "schematics", f"{cell}.spice")
    res = lvs.compare(str(built / "spice" / f"{cell}.spice"), ref, cell, str(tmp_path))
    assert res.ok, res


def test_drawn_spacings_keep_the_kit_rules():
    nm = kit.nm
    assert hbt_rows.TRACK_PITCH - hbt_rows.TRACK_W >= nm(kit.RULES["M2.e"])
    assert hbt_rows.STUB_SPACE_MIN >= nm(kit.RULES["M1.e"])
    assert hbt_rows.STUB_W >= hbt_rows.VIA + 2 * hbt_rows.VIA_ENC
    assert hbt_rows.RING_W >= hbt_rows.CNT + 2 * nm(kit.RULES["Cnt.c"])


def test_garbled_emitter_pin_stops():
    with pytest.raises(ValueError, match="^emitter_pin="):
        hbt_pair.build(emitter_pin="top")


def test_emitter_pin_on_the_device():
    """A Metal3 pad on Via2 over each emitter strip, first among its port's pins; the track's
    pin at the edge stays, and the default draws no Metal3."""
    kw = {"nx": 2, "m": 1, "track_um": 2.0, "stub_um": 2.0}
    edge, pads = hbt_pair.build(**kw), hbt_pair.build(emitter_pin="device", **kw)
    region = lambda b, layer: db.Region(b.top.shapes(kit.layer(b.layout, layer)))  # noqa: E731
    assert region(edge, "Metal3").is_empty() and "emitter_pin" not in edge.params
    assert pads.params["emitter_pin"] == "device"
    strips = {t.name.rsplit(" ", 1)[0]: t.box for t in leads.npn_terminals(pads.layout, "emitter", pads.top)}
    assert len(strips) == 2
    for port in ("EA", "EB"):
        (metal, pad), track = pads.ports[port]
        assert metal == "Metal3" and pad in strips.values()
        assert track == edge.ports[port]
        assert region(pads, "Via2").interacting(db.Region(pad)).count() >= 20
    assert region(pads, "Metal3.pin").count() == 2
