"""Compiler: placement description -> the tile's GDS (with its subcells) and its netlist.

    tafgrid build designs/NAME.toml [--out build]

writes build/gds/NAME.gds and build/spice/NAME.spice (the tile's subcircuit only), and
build/spice/CELL.spice for each subcell it places (one cell a file). The netlist is written
from the declared nets, never read back from the geometry.

A subcell keeps its generator's name at the generator's defaults; with other parameters it is
named after them (hbt_pair_m1_nx4), so that each variant is one cell in the GDS and the netlist.
"""
import os
from dataclasses import dataclass, field

import klayout.db as db

from tafgrid import kit, netlist, placement, tiler
from tafgrid.cells import registry
from tafgrid.cells.draw import Drawer, boundary


@dataclass
class Tile:
    desc: placement.Description
    layout: db.Layout
    top: db.Cell
    subckt: netlist.Subckt
    placed: list
    joins: list
    wires: list
    subcells: dict = field(default_factory=dict)    # variant name -> (cell name, built cell)
    variant: dict = field(default_factory=dict)     # inst -> variant name


def _fmt(v):
    s = str(v).replace(".", "p").replace("-", "m")
    return "".join(ch for ch in s if ch.isalnum() or ch == "_")


def variant_name(cell, params, defaults):
    diff = [(k, v) for k, v in sorted(params.items()) if defaults.get(k) != v]
    return cell if not diff else cell + "_" + "_".join(f"{k}{_fmt(v)}" for k, v in diff)


def subcell_names(path):
    """The names of the subcells a description places, in order of first use; builds nothing."""
    desc = placement.load(path)
    names = []
    for p in desc.places:
        mod = registry.get(p.cell)
        name = variant_name(p.cell, dict(mod.DEFAULTS, **p.params), mod.DEFAULTS)
        if name not in names:
            names.append(name)
    return names


def compile_tile(path):
    desc = placement.load(path)
    grid = kit.nm(desc.grid_um)
    built, variant, subcells = {}, {}, {}
    for p in desc.places:
        mod = registry.get(p.cell)
        unknown = set(p.params) - set(mod.DEFAULTS)
        if unknown:
            raise desc.error(p.line, f"place {p.inst}", f"cell {p.cell} has no parameter(s) {', '.join(sorted(unknown))}")
        params = dict(mod.DEFAULTS, **p.params)
        name = variant_name(p.cell, params, mod.DEFAULTS)
        if name not in subcells:
            try:
                subcells[name] = (p.cell, mod.build(**params))
            except (ValueError, kit.KitError) as exc:
                raise desc.error(p.line, f"place {p.inst}", f"cell {p.cell}: {exc}") from exc
        variant[p.inst] = name
        cell = subcells[name][1]
        ports = list(cell.subckt.ports)
        for port in ports:
            if port not in p.nets:
                raise desc.error(p.line, f"place {p.inst}", f"port {port} of {p.cell} has no net")
        for port in p.nets:
            if port not in ports:
                raise desc.error(p.line, f"place {p.inst}", f"cell {p.cell} has no port {port} (ports: {' '.join(ports)})")
        built[p.inst] = tiler.place(p.inst, cell, p.at, p.orient, grid, dict(p.nets))
        built[p.inst].line = p.line

    placed = [built[p.inst] for p in desc.places]
    pair = tiler.overlaps(placed)
    if pair:
        a, b = pair
        pb = desc.place(b.inst)
        raise desc.error(pb.line, f"place {b.inst}", f"overlaps {a.inst}: slots {a.slot} and {b.slot}")

    try:
        joins, wires = tiler.abutments(placed)
    except tiler.TileError as exc:
        line = desc.place(exc.entry.split()[-1]).line
        raise desc.error(line, exc.entry, str(exc)) from exc

    for s in desc.straps:
        ends = [_pin_of(desc, built, end, s.net, s.line, f"strap #{s.index}") for end in (s.frm, s.to)]
        try:
            wires.append(tiler.strap_wire(s, ends[0], ends[1], _taken(wires)))
        except tiler.TileError as exc:
            raise desc.error(s.line, f"strap #{s.index}", str(exc)) from exc
        joins.append(tiler.Join(a=s.frm, b=s.to, metal=s.layer))

    # tile ports out to the slots' edge
    edge = db.Box()
    for p in placed:
        edge += p.slot
    exits = {}
    for e in desc.exits:
        pin = _pin_of(desc, built, e.frm, e.net, e.line, f"exit #{e.index}")
        try:
            wire, box = tiler.exit_wire(e, pin, edge, _taken(wires))
        except tiler.TileError as exc:
            raise desc.error(e.line, f"exit #{e.index}", str(exc)) from exc
        wires.append(wire)
        exits[e.net] = (e.layer, box)

    fault = tiler.outside(wires, edge) or tiler.shorts(wires, placed) or tiler.landings(wires)
    if fault:
        wire, text = fault
        raise desc.error(wire.line, wire.owner.split(" (")[0], text)
    _check_nets(desc, joins)

    ly = kit.new_layout()
    top = ly.create_cell(desc.name)
    cells = {}
    for name, (_, cell) in subcells.items():
        c = ly.create_cell(name)
        c.copy_tree(cell.top)
        cells[name] = c
    for p in desc.places:
        top.insert(db.CellInstArray(cells[variant[p.inst]].cell_index(), built[p.inst].trans))
    d = Drawer(ly, top)
    for w in wires:
        tiler.draw_wire(d, w)
    _label_ports(desc, built, d, exits)
    boundary(d, edge)

    s = netlist.Subckt(desc.name, desc.ports, comment=f"{desc.name}: compiled from {os.path.basename(desc.path)}")
    for p in desc.places:
        cell = built[p.inst].cell
        s.add(netlist.Instance(p.inst, variant[p.inst], [p.nets[q] for q in cell.subckt.ports]))
    tile = Tile(desc=desc, layout=ly, top=top, subckt=s, placed=placed, joins=joins, wires=wires,
                subcells=subcells, variant=variant)
    return tile


def _taken(wires):
    return [land for w in wires if w.layer is not None for land in w.lands]


def _check_nets(desc, joins):
    """Each net's ports form one joined group; each tile port is on a placed port."""
    parent = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    for j in joins:
        parent[find(j.a)] = find(j.b)
    carriers = {}
    for p in desc.places:
        for port, net in p.nets.items():
            carriers.setdefault(net, []).append((p.inst, port))
    for port in desc.ports:
        if port not in carriers:
            raise desc.error(desc.tile_line, "[tile]", f"port {port} is the net of no placed port")
    for net, ends in carriers.items():
        groups = {}
        for e in ends:
            groups.setdefault(find(e), []).append(e)
        if len(groups) > 1:
            g = list(groups.values())
            a, b = g[0][0], g[1][0]
            line = desc.place(b[0]).line
            raise desc.error(line, f"place {b[0]}", f"net {net}: {a[0]}.{a[1]} is not joined to {b[0]}.{b[1]}")
        if len(ends) == 1 and net not in desc.ports:
            inst, port = ends[0]
            raise desc.error(desc.place(inst).line, f"place {inst}",
                             f"net {net}: only {inst}.{port} carries it and it is not a port of the tile")


def _pin_of(desc, built, end, net, line, entry):
    """The first pin of port inst.PORT, which must carry `net`."""
    inst, port = end
    p = built[inst]
    if port not in p.nets:
        raise desc.error(line, entry, f"{inst} ({p.cell.subckt.name}) has no port {port}")
    if p.nets[port] != net:
        raise desc.error(line, entry, f"{inst}.{port} carries net {p.nets[port]}, not the {entry.split()[0]}'s net {net}")
    pins = p.pins(port)
    if not pins:
        raise desc.error(line, entry, f"{inst}.{port} has no pin to land on")
    return pins[0]


def _label_ports(desc, built, d, exits):
    """Each tile port labelled at its exit on the tile's edge, or else on the first pin that
    carries its net, in the top cell."""
    for port in desc.ports:
        if port in exits:
            d.pin(exits[port][0], port, exits[port][1])
            continue
        for p in desc.places:
            hit = [q for q in built[p.inst].cell.subckt.ports if p.nets[q] == port]
            if hit:
                metal, box = built[p.inst].pins(hit[0])[0]
                d.pin(metal, port, box)
                break


def write(tile, out):
    """build/gds/NAME.gds, build/spice/NAME.spice and build/spice/SUBCELL.spice for each subcell."""
    gds_dir, sp_dir = os.path.join(out, "gds"), os.path.join(out, "spice")
    os.makedirs(gds_dir, exist_ok=True)
    os.makedirs(sp_dir, exist_ok=True)
    gds = kit.write_gds(tile.layout, os.path.join(gds_dir, f"{tile.desc.name}.gds"))
    sp = os.path.join(sp_dir, f"{tile.desc.name}.spice")
    with open(sp, "w") as f:
        f.write(netlist.write([tile.subckt], f"{tile.desc.name}: compiler netlist of {tile.desc.path}"))
    for name, (cell, built) in tile.subcells.items():
        sub = built.subckt
        if name != sub.name:
            sub = _renamed(sub, name)
        with open(os.path.join(sp_dir, f"{name}.spice"), "w") as f:
            f.write(netlist.write([sub], f"{name}: compiler netlist, {built.params}"))
    return gds, sp


def _renamed(sub, name):
    s = netlist.Subckt(name, sub.ports, comment=sub.comment)
    for i in sub.instances:
        s.add(i)
    return s
