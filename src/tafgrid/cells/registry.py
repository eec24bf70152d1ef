"""The cells tafgrid builds, by name: one generator module a cell, imported when asked for."""
import importlib

CELLS = ("hbt_pair", "switch_quad", "rppd_array", "cmim_array", "sub_grid", "guard_ring", "rf_pad", "probe_mux", "hbt_single")


def get(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell '{name}': tafgrid builds {', '.join(sorted(CELLS))}")
    return importlib.import_module(f"tafgrid.cells.{name}")
