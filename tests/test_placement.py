"""Placement descriptions: each error names file, line and entry. Inputs in tests/cases/placement/."""
import os

import pytest

from tafgrid import compiler, placement

CASES = os.path.join(os.path.dirname(__file__), "cases", "placement")


def _case(name):
    return os.path.join(CASES, name)


@pytest.mark.parametrize("case, line, says", [
    ("unknown_cell.toml", 15, "place xquad: unknown cell 'nocell'"),
    ("off_grid.toml", 15, "place xquad: at=[0.5, 5]: slot off the grid"),
    ("negative_slot.toml", 15, "place xquad: at=[0, -1]: slot off the grid"),
    ("overlap.toml", 15, "place xquad: overlaps xgm"),
    ("bad_orient.toml", 8, "place xgm: orient='R90': must be one of R0, MX, MY, R180"),
    ("port_no_net.toml", 8, "place xgm: port VSS of hbt_pair has no net"),
    ("no_such_port.toml", 8, "place xgm: cell hbt_pair has no port E"),
    ("not_joined.toml", 15, "place xquad: net c1: xgm.CA is not joined to xquad.EA"),
    ("abut_different_nets.toml", 14,
     "place xb: two joined ports with different nets: xa.CB (net cb) abuts xb.CB (net cbx) on Metal2"),
    ("strap_wrong_net.toml", 27, "strap #2: xquad.OUTP carries net OUTP, not the strap's net c1"),
    ("strap_short.toml", 21, "strap #1: strap #1 (net VSS) and strap #3 (net c2) come within 240 nm on Metal3"),
    ("sizes_missing_key.toml", 9, "place xr: sizes.gm.nx_quad: not in the sizes file"),
])
def test_malformed_description_names_file_line_and_entry(case, line, says):
    path = _case(case)
    with pytest.raises(placement.PlacementError) as exc:
        compiler.compile_tile(path)
    assert str(exc.value).startswith(f"{path}:{line}: "), str(exc.value)
    assert says in str(exc.value)


def test_missing_file_fails():
    with pytest.raises(placement.PlacementError, match="not readable"):
        placement.load(_case("absent.toml"))


def test_garbled_file_fails():
    with pytest.raises(placement.PlacementError, match="not a TOML file"):
        placement.load(_case("garbled.toml"))


def _write(tmp_path, text):
    p = tmp_path / "d.toml"
    p.write_text(text)
    return str(p)


TILE = '[tile]\nname = "t"\ngrid_um = 5.0\nports = ["VSS"]\n'
RING = '[[place]]\ninst = "xr"\ncell = "guard_ring"\nat = [0, 0]\nnets = { VSS = "VSS" }\n'
EXIT = '[[exit]]\nnet = "VSS"\nlayer = "Metal3"\nfrom = "xr.VSS"\nside = "L"\n'


@pytest.mark.parametrize("text, says", [
    (TILE.replace("5.0", "5.002") + RING, "grid_um=5.002"),
    (TILE.replace("5.0", "0") + RING, "grid_um=0"),
    (TILE.replace('name = "t"', 'name = "1t"') + RING, "name '1t' is not a SPICE name"),
    (TILE.replace('["VSS"]', '["VSS", "VSS"]') + RING, "a port is named twice"),
    (TILE + "colour = 1\n" + RING, "unknown key(s) colour"),
    (TILE, "no [[place]] entry"),
    (TILE + RING + RING, "instance xr is placed twice"),
    (TILE + RING.replace("[0, 0]", "[0, 0, 0]"), "slot off the grid"),
    (TILE + RING.replace("[0, 0]", "[true, 0]"), "slot off the grid"),
    (TILE + RING.replace('"VSS" }', '"1n" }'), "net '1n' is not a SPICE name"),
    (TILE + RING + '[[strap]]\nnet = "VSS"\nlayer = "Metal2"\nfrom = "xr.VSS"\nto = "xs.VSS"\n',
     "layer='Metal2': straps run on Metal3"),
    (TILE + RING + '[[strap]]\nnet = "VSS"\nlayer = "Metal3"\nfrom = "xr.VSS"\nto = "xs.VSS"\n',
     "instance xs is not placed"),
    (TILE + RING + '[[strap]]\nnet = "VSS"\nlayer = "Metal3"\nfrom = "xr"\nto = "xr.VSS"\n',
     "from='xr': must be 'inst.PORT'"),
    (TILE + RING + '[[strap]]\nnet = "VSS"\nlayer = "Metal3"\nfrom = "xr.VSS"\nto = "xr.VSS"\n',
     "from and to are one port"),
    (TILE + RING + '[[strap]]\nnet = "VSS"\nlayer = "Metal3"\nfrom = "xr.VSS"\nto = "xr.X"\nwidth_um = 0.505\n',
     "width_um=0.505: must be a whole number of 10 nm"),
    (TILE + RING.replace("nets", 'params = { kind = "pwell" }\nnets'), "kind='pwell'"),
    (TILE + RING.replace("nets", "params = { size = 3 }\nnets"), "cell guard_ring has no parameter(s) size"),
    (TILE + RING.replace('"guard_ring"', '"nokit_cell"'), "unknown cell 'nokit_cell'"),
    (TILE + RING.replace('"VSS" }', '"GND" }'), "[tile]: port VSS is the net of no placed port"),
    (TILE + RING + EXIT.replace('net = "VSS"', 'net = "X"'), "exit #1: net 'X' is not a port of the tile"),
    (TILE + RING + EXIT + EXIT, "exit #2: port VSS has a second exit"),
    (TILE + RING + EXIT.replace('"L"', '"W"'), "exit #1: side='W': must be one of L, R, B, T"),
    (TILE + RING + EXIT.replace('"Metal3"', '"Metal1"'), "exit #1: layer='Metal1': exits run on Metal3"),
    (TILE + RING + EXIT.replace('"xr.VSS"', '"xs.VSS"'), "exit #1: instance xs is not placed"),
    (TILE + RING + EXIT + "colour = 1\n", "exit #1: unknown key(s) colour"),
    (TILE + RING + EXIT + "width_um = 0.505\n", "exit #1: width_um=0.505: must be a whole number of 10 nm"),
    (TILE + RING + EXIT.replace('"xr.VSS"', '"xr.X"'), "exit #1: xr (guard_ring) has no port X"),
    (TILE + RING + EXIT + 'land = "box"\n', "exit #1: land='box': must be 'square' or 'pin'"),
    (TILE + RING + '[[strap]]\nnet = "VSS"\nlayer = "Metal3"\nfrom = "xr.VSS"\nto = "xr.X"\nland = 1\n',
     "land=1: must be 'square' or 'pin'"),
    (TILE + RING + '[[strap]]\nnet = "VSS"\nlayer = "Metal3"\nfrom = "xr.VSS"\nto = "xr.X"\nland = ["pin"]\n',
     "strap #1: land=['pin']: must be 'square', 'pin' or a pair of them, [from, to]"),
    (TILE + RING + '[[strap]]\nnet = "VSS"\nlayer = "Metal3"\nfrom = "xr.VSS"\nto = "xr.X"\nland = ["pin", "box"]\n',
     "land=['pin', 'box']: must be 'square', 'pin' or a pair"),
    (TILE + RING + EXIT + 'land = ["pin", "square"]\n', "exit #1: land=['pin', 'square']: must be 'square' or 'pin'"),
])
def test_each_field_is_checked(tmp_path, text, says):
    path = _write(tmp_path, text)
    with pytest.raises(placement.PlacementError) as exc:
        compiler.compile_tile(path)
    assert str(exc.value).startswith(path + ":"), str(exc.value)
    assert says in str(exc.value)


def test_land_names_each_end_of_a_strap(tmp_path):
    strap = '[[strap]]\nnet = "VSS"\nlayer = "Metal3"\nfrom = "xr.VSS"\nto = "xs.VSS"\n'
    two = RING + RING.replace('"xr"', '"xs"').replace("[0, 0]", "[4, 0]")
    desc = placement.load(_write(tmp_path, TILE + two + strap + 'land = ["pin", "square"]\n' + strap))
    assert [s.land for s in desc.straps] == [("pin", "square"), "square"]


def test_sizes_are_read_from_the_sizes_file():
    tile = compiler.compile_tile(_case("sizes_ok.toml"))
    assert tile.variant["xr"] == "hbt_pair_m1_nx4"
    assert tile.subcells["hbt_pair_m1_nx4"][1].params["nx"] == 4


def test_error_line_is_the_entry_line():
    text = open(_case("overlap.toml")).read().splitlines()
    assert text[15 - 1].strip() == 'inst = "xquad"'
