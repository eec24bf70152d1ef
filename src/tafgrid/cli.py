"""tafgrid command line.

    tafgrid layouts [--out build] [CELL ...]     GDS and SPICE of each cell at its defaults
    tafgrid compare NAME [--out build]           netgen: compiler netlist against schematics/NAME.spice
                                                 (a design: with its subcells on both sides)
    tafgrid build designs/NAME.toml [--out build]  a tile from its placement description
    tafgrid rules [--out build] NAME ...         the layout rule script on build/gds/NAME.gds
    tafgrid spans [--out build] [--wires typ high] TILE ...
                                                 drawn spans of the piece tiles against their budgets,
                                                 at each interconnect corner asked for (default both)
    tafgrid extract [--out build] [--magic DIR] [--wires typ|high] [--caps DIR] [--label DIR] CELL ...
                                                 BUILD/extracted_r/WIRES/CELL.spice: Magic's "c" netlist
                                                 (DIR/CELL.spice, default BUILD/extracted) with the
                                                 drawn wires' resistance at the interconnect corner;
                                                 high takes Magic's capacitance at the hrhc style from
                                                 --caps; --label writes the labelled GDS copies for it
    tafgrid klvs [--out build] CELL ...          the kit's KLayout LVS deck against schematics/CELL.spice
    tafgrid size [--out designs/sizes.toml]      the mixer's sizes from its operating point
    tafgrid size-table [--doc docs/mixer.md]     rewrite the size table of the doc from sizes.toml
"""
import argparse
import os
import sys


from tafgrid import kit, netlist


def write_cell(name, out):
    from tafgrid.cells import registry
    mod = registry.get(name)
    built = mod.build()
    gds = os.path.join(out, "gds", f"{name}.gds")
    sp = os.path.join(out, "spice", f"{name}.spice")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    os.makedirs(os.path.dirname(sp), exist_ok=True)
    kit.write_gds(built.layout, gds)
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
    p.add_argument("--designs", default="designs")
    p = sub.add_parser("build")
    p.add_argument("design")
    p.add_argument("--out", default="build")
    p = sub.add_parser("rules")
    p.add_argument("names", nargs="+")
    p.add_argument("--out", default="build")
    p.add_argument("--designs", default="designs")
    p = sub.add_parser("spans")
    p.add_argument("tiles", nargs="+")
    p.add_argument("--out", default="build")
    p.add_argument("--sizes", default="designs/sizes.toml")
    p.add_argument("--wires", nargs="+", choices=["typ", "high"], default=["typ", "high"])
    p = sub.add_parser("extract")
    p.add_argument("cells", nargs="+")
    p.add_argument("--out", default="build")
    p.add_argument("--magic", default=None)
    p.add_argument("--wires", choices=["typ", "high"], default="typ")
    p.add_argument("--caps", default=None)
    p.add_argument("--label", default=None)
    p = sub.add_parser("klvs")
    p.add_argument("cells", nargs="+")
    p.add_argument("--out", default="build")
    p.add_argument("--schematics", default="schematics")
    p = sub.add_parser("size")
    p.add_argument("--limits", default="signoff/mixer.limits.toml")
    p.add_argument("--out", default="designs/sizes.toml")
    p.add_argument("--work", default="build/sizing")
    p = sub.add_parser("size-table")
    p.add_argument("--doc", default="docs/mixer.md")
    p.add_argument("--sizes", default="designs/sizes.toml")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "size-table":
            from tafgrid.sizing import table
            print(f"size table: {table.update(a.doc, a.sizes)}")
            return 0
        if a.cmd == "size":
            from tafgrid import sizing
            from tafgrid.sizing import core, device, spec, spice
            try:
                out = sizing.main(a.limits, a.out, a.work)
            except (core.SizingError, device.DeviceError, spec.SpecError, spice.SpiceError) as exc:
                print(f"tafgrid size: {exc}", file=sys.stderr)
                return 1
            print(f"sizes: {out}")
            return 0
        if a.cmd == "build":
            from tafgrid import compiler
            tile = compiler.compile_tile(a.design)
            gds, sp = compiler.write(tile, a.out)
            print(f"{tile.desc.name}: {gds} {sp}")
            return 0
        if a.cmd == "rules":
            from tafgrid import rules
            return rules.main(a.names, a.out, a.designs)
        if a.cmd == "spans":
            from tafgrid import spans
            return spans.main(a.tiles, a.out, a.sizes, tuple(a.wires))
        if a.cmd == "extract":
            from tafgrid import extract
            return extract.main(a.cells, a.out, magic_dir=a.magic, wires=a.wires, caps_dir=a.caps, label_dir=a.label)
        if a.cmd == "klvs":
            from tafgrid import klvs
            failed = 0
            for cell in a.cells:
                res = klvs.run_cell(cell, a.out, a.schematics)
                print(f"{cell}: {res.verdict}: {res.reason} ({res.seconds:.1f} s)", flush=True)
                failed += not res.ok
            return 1 if failed else 0
        if a.cmd == "layouts":
            from tafgrid.cells import registry
            for name in a.cells or sorted(registry.CELLS):
                gds, sp = write_cell(name, a.out)
                print(f"{name}: {gds} {sp}")
            return 0
        if a.cmd == "compare":
            from tafgrid import lvs
            from tafgrid.cells import registry
            design = os.path.join(a.designs, f"{a.cell}.toml")
            if a.cell not in registry.CELLS and os.path.isfile(design):
                from tafgrid import compiler
                res = lvs.compare_tile(a.cell, compiler.subcell_names(design), a.out, a.schematics)
            else:
                res = lvs.compare_cell(a.cell, a.out, a.schematics)
            print(f"{a.cell}: {res.verdict}: {res.reason} ({res.report})")
            return 0 if res.ok else 1
    except (kit.KitError, ValueError, KeyError) as exc:
        print(f"tafgrid: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
