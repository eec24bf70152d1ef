import os
import tomllib

import pytest

from tafgrid import cli

ROOT = os.path.join(os.path.dirname(__file__), "..")
DESIGNS = ("pair_tile", "gm_stage", "quad_stage", "load_filter", "level_shifter", "bias_gen")


@pytest.fixture(scope="session")
def sizes():
    """The committed designs/sizes.toml."""
    with open(os.path.join(ROOT, "designs", "sizes.toml"), "rb") as f:
        return tomllib.load(f)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """GDS and SPICE of every cell at its defaults and of every design, written by the CLI into
    a fresh folder."""
    out = tmp_path_factory.mktemp("build")
    assert cli.main(["layouts", "--out", str(out)]) == 0
    for d in DESIGNS:
        assert cli.main(["build", os.path.join(ROOT, "designs", f"{d}.toml"), "--out", str(out)]) == 0
    return out


def _subckt(path, cell):
    """(ports, body lines) of subcircuit `cell` in a SPICE file; comments and blanks dropped."""
    lines = [l.split() for l in open(path).read().splitlines() if l.strip() and not l.startswith("*")]
    start = next(i for i, l in enumerate(lines) if l[:2] == [".subckt", cell])
    end = next(i for i, l in enumerate(lines) if i > start and l[0] == ".ends")
    return lines[start][2:], lines[start + 1:end]


def _written_and_read(tmp_path, module, kw):
    """(layout, top cell, parameters) of module.build(**kw), written to GDS and read back."""
    from klayout import db
    b = module.build(**kw)
    path = str(tmp_path / f"{module.NAME}.gds")
    b.layout.write(path)
    ly = db.Layout()
    ly.read(path)
    return ly, ly.cell(module.NAME), dict(module.DEFAULTS, **kw)


@pytest.fixture
def written_and_read():
    """The writer and reader of a built cell's GDS, for the tests of sub_grid and guard_ring."""
    return _written_and_read


@pytest.fixture
def subckt_of():
    """The reader of a subcircuit's ports and body lines, for the tests of sub_grid, guard_ring
    and probe_mux."""
    return _subckt
