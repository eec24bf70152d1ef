"""tafgrid command line.

    tafgrid layouts [--out build] [CELL ...]     GDS and SPICE of each cell at its defaults
    tafgrid compare CELL [--out build]           netgen: compiler netlist against schematics/CELL.spice
"""
import argparse
import os
import sys

import klayout.db as db

from tafgrid import kit, netlist


def write_cell(name, out):
    from tafgrid.cells import registry
    mod = registry.get(name)
    built = mod.build()
    gds = os.path.join(out, "gds", f"{name}.gds")
    sp = os.path.join(out, "spice", f"{name}.spice")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    os.makedirs(os.path.dirname(sp), exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False   # plain GDS: no PCell context records
    built.layout.write(gds, opt)
    with open(sp, "w") as f:
        f.write(netlist.write([built.subckt], f"{name}: compiler netlist, {built.params}"))
    return gds, sp


def main(argv=None):
    ap = argparse.ArgumentParser(prog="tafgrid")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("layouts")
    p.add_argument("--out", default="build")
    p.add_argument("cells", nargs="*")
    p = sub.add_parser("compare")
    p.add_argument("cell")
    p.add_argument("--out", default="build")
    p.add_argument("--schematics", default="schematics")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "layouts":
            from tafgrid.cells import registry
            for name in a.cells or sorted(registry.CELLS):
                gds, sp = write_cell(name, a.out)
                print(f"{name}: {gds} {sp}")
            return 0
        if a.cmd == "compare":
            from tafgrid import lvs
            res = lvs.compare_cell(a.cell, a.out, a.schematics)
            print(f"{a.cell}: {res.verdict}: {res.reason} ({res.report})")
            return 0 if res.ok else 1
    except (kit.KitError, ValueError, KeyError) as exc:
        print(f"tafgrid: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
