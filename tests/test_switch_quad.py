"""switch_quad in one row (single_row): centroids on the GDS, netlist, Nx=1, parameter checks,
and the default cell's bytes."""
import hashlib
import subprocess
import sys

import pytest

from tafgrid import centroid, kit, lvs, netlist, tiler
from tafgrid.cells import draw, hbt_rows, switch_quad
from tafgrid.cells.hbt_rows import Dev

# sha256 of build/gds/hbt_pair.gds and switch_quad.gds as `tafgrid layouts` wrote them before
# single_row was added
DEFAULT_GDS = {
    "hbt_pair": "be97940c81ac0ceedfa54c59536afec98e0e6bc876462070ea0fa33a2aab3a0d",
    "switch_quad": "1bcbb94da94c7a1e07bdf824a68f1bdfa66cb5288251f710be33176fe9be35a8",
}

GROUPS = ("Q3", "Q4", "Q5", "Q6", "Q3+Q6", "Q4+Q5", "OUTP", "OUTN", "EA", "EB")

REFERENCE = """* switch_quad in one row, nx=1 m=2: reference for the test, written by hand
.subckt switch_quad OUTP OUTN LOP LON EA EB VSS
XQ3_1 OUTP LOP EA VSS npn13G2 Nx=1
XQ3_2 OUTP LOP EA VSS npn13G2 Nx=1
XQ4_1 OUTN LON EA VSS npn13G2 Nx=1
XQ4_2 OUTN LON EA VSS npn13G2 Nx=1
XQ5_1 OUTP LON EB VSS npn13G2 Nx=1
XQ5_2 OUTP LON EB VSS npn13G2 Nx=1
XQ6_1 OUTN LOP EB VSS npn13G2 Nx=1
XQ6_2 OUTN LOP EB VSS npn13G2 Nx=1
XDUM1 VSS VSS VSS VSS npn13G2 Nx=1
XDUM2 VSS VSS VSS VSS npn13G2 Nx=1
.ends switch_quad
"""


def _write(built, path):
    return kit.write_gds(built.layout, path)


def _centre_offsets(gds):
    """Distance (nm) of each group's centroid from the centre of every npn13G2, dummies included."""
    devs = centroid.devices(gds, "switch_quad")
    cx, cy = centroid.mean(devs)
    groups = centroid.quad_groups(devs)
    offsets = {}
    for name in GROUPS:
        gx, gy = centroid.mean(groups[name])
        offsets[name] = ((gx - cx) ** 2 + (gy - cy) ** 2) ** 0.5
    return offsets, groups, devs


# centroids

@pytest.mark.parametrize("nx, m", [(1, 2), (1, 4), (4, 2)])
def test_single_row_is_common_centroid(tmp_path, nx, m):
    gds = _write(switch_quad.build(nx=nx, m=m, single_row=True), tmp_path / "switch_quad.gds")
    offsets, groups, devs = _centre_offsets(gds)
    assert max(offsets.values()) <= kit.GRID_NM, offsets
    assert centroid.check_quad(gds) == []
    assert all(len(groups[q]) == m for q in ("Q3", "Q4", "Q5", "Q6"))
    assert len(devs) == 4 * m + 2 and len({round(d.y) for d in devs}) == 1


def test_single_row_order_on_the_gds(tmp_path):
    gds = _write(switch_quad.build(nx=1, m=2, single_row=True), tmp_path / "switch_quad.gds")
    by_nets = {nets: q for q, nets in switch_quad.NETS.items()}
    by_nets[("VSS", "VSS", "VSS")] = "D"
    row = sorted(centroid.devices(gds, "switch_quad"), key=lambda d: d.x)
    assert [by_nets[(d.c, d.b, d.e)] for d in row] == "D Q3 Q4 Q5 Q6 Q6 Q5 Q4 Q3 D".split()


def test_repeated_row_is_off_centre(tmp_path):
    # D Q3 Q4 Q5 Q6 Q3 Q4 Q5 Q6 D: Q3 sits at columns 1 and 5, 1.5 pitches left of the centre,
    # and OUTP (Q3 and Q5) half a pitch left
    nets = switch_quad.NETS
    row = [Dev(name="QD1", c="VSS", b="VSS", e="VSS", dummy=True)]
    row += [Dev(name=f"{q}{k}", c=nets[q][0], b=nets[q][1], e=nets[q][2])
            for k in "ab" for q in ("Q3", "Q4", "Q5", "Q6")]
    row.append(Dev(name="QD2", c="VSS", b="VSS", e="VSS", dummy=True))
    channels = [switch_quad.SINGLE_BASE_CHANNEL, ["OUTP", "OUTN"]]
    built = hbt_rows.build("switch_quad", [row], channels, 1, 2000, switch_quad.SIDE)
    gds = _write(built, tmp_path / "switch_quad.gds")
    offsets, _, _ = _centre_offsets(gds)
    assert all(offsets[q] > kit.GRID_NM for q in ("Q3", "Q4", "Q5", "Q6", "OUTP", "OUTN"))
    assert any("centroid of" in f for f in centroid.check_quad(gds))


# netlist

@pytest.mark.parametrize("m", [2, 4])
def test_single_row_netlist(m):
    b = switch_quad.build(nx=1, m=m, single_row=True)
    cards = [l.split() for l in b.subckt.spice().splitlines() if l.startswith("X")]
    assert len(cards) == 4 * m + 2
    active = [c for c in cards if not c[0].startswith("XQD")]
    dummies = [c for c in cards if c[0].startswith("XQD")]
    assert [c[1:5] for c in dummies] == [["VSS"] * 4] * 2
    for q, (col, base, emit) in switch_quad.NETS.items():
        mine = [c for c in active if c[0][1:3] == q]
        assert sorted(c[0] for c in mine) == [f"X{q}{k}" for k in "abcd"[:m]]
        assert all(c[1:5] == [col, base, emit, "VSS"] and c[5:] == ["npn13G2", "Nx=1"] for c in mine)


def test_single_row_netlist_matches_a_reference(tmp_path):
    b = switch_quad.build(nx=1, m=2, single_row=True)
    ours = tmp_path / "switch_quad.spice"
    ours.write_text(netlist.write([b.subckt], f"switch_quad: compiler netlist, {b.params}"))
    ref = tmp_path / "reference.spice"
    ref.write_text(REFERENCE)
    assert lvs.compare(str(ours), str(ref), "switch_quad", str(tmp_path / "match")).ok
    ref.write_text(REFERENCE.replace("XQ5_2 OUTP LON EB", "XQ5_2 OUTN LON EB"))
    assert not lvs.compare(str(ours), str(ref), "switch_quad", str(tmp_path / "mismatch")).ok


# parameters

def test_nx1_builds_in_one_row_only():
    b = switch_quad.build(nx=1, m=2, single_row=True)
    assert b.params == {"nx": 1, "m": 2, "sub_pitch_um": 2.0, "single_row": True}
    with pytest.raises(ValueError, match="a bar of 1850 nm is too short for 6 stubs"):
        switch_quad.build(nx=1, m=2)


@pytest.mark.parametrize("value", ["yes", "False", 1, 0, None])
def test_garbled_single_row_stops(value):
    with pytest.raises(ValueError, match="^single_row="):
        switch_quad.build(nx=1, single_row=value)


@pytest.mark.parametrize("m", [1, 3, 6])
def test_single_row_odd_or_large_m_stops(m):
    with pytest.raises(ValueError, match="m="):
        switch_quad.build(nx=1, m=m, single_row=True)


# drawing

def test_single_row_track_order():
    ports = switch_quad.build(nx=1, m=2, single_row=True).ports
    up = sorted((box.center().y, net) for net, (metal, box) in ports.items() if metal == "Metal2")
    assert [net for _, net in up] == ["EA", "LOP", "LON", "EB", "OUTP", "OUTN"]


@pytest.mark.parametrize("m", [2, 4])
def test_single_row_keeps_its_halo(m):
    b = switch_quad.build(nx=1, m=m, single_row=True)
    assert draw.check_halo(b.layout, b.top, b.ports, tiler.boundary(b)) == []


def test_default_gds_unchanged(tmp_path):
    # a fresh process, because a kit PCell's shapes follow the order in which the process built
    # its cells (cli.write_cell)
    run = [sys.executable, "-c", "import sys; from tafgrid import cli; "
           "sys.exit(cli.main(['layouts', '--out', sys.argv[1], 'hbt_pair', 'switch_quad']))", str(tmp_path)]
    subprocess.run(run, check=True, capture_output=True, timeout=300)
    for cell, digest in DEFAULT_GDS.items():
        assert hashlib.sha256((tmp_path / "gds" / f"{cell}.gds").read_bytes()).hexdigest() == digest, cell
