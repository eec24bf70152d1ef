import pytest

from tafgrid import cli


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """GDS and SPICE of every cell at its defaults, written by the CLI into a fresh folder."""
    out = tmp_path_factory.mktemp("build")
    assert cli.main(["layouts", "--out", str(out)]) == 0
    return out
