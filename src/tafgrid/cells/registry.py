"""The cells tafgrid builds, by name."""
from tafgrid.cells import hbt_pair, switch_quad

CELLS = {m.NAME: m for m in (hbt_pair, switch_quad)}


def get(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell '{name}': tafgrid builds {', '.join(sorted(CELLS))}")
    return CELLS[name]
