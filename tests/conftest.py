import os

import pytest

from tafgrid import cli

ROOT = os.path.join(os.path.dirname(__file__), "..")
DESIGNS = ("pair_tile",)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """GDS and SPICE of every cell at its defaults and of every design, written by the CLI into
    a fresh folder."""
    out = tmp_path_factory.mktemp("build")
    assert cli.main(["layouts", "--out", str(out)]) == 0
    for d in DESIGNS:
        assert cli.main(["build", os.path.join(ROOT, "designs", f"{d}.toml"), "--out", str(out)]) == 0
    return out
