"""Layout rule script: guard rings closed, devices inside rings, substrate-grid pitch.

Read from the GDS alone, with klayout.db.

Rings. Taps are p+ Activ on the substrate (Activ and pSD, outside NWell) and n+ Activ in an
NWell (Activ and NWell, outside pSD). Only shapes drawn by tafgrid are read: cells of the kit
(a name of an SG13_dev PCell, with or without a "$N" suffix) are left out, so the kit's own
device frames are no rings here. Each merged tap polygon is one of:
  - a closed ring: a polygon with at least one hole;
  - an open ring: a polygon with no hole that is not a rectangle ("ring open");
  - a plain tap: a rectangle.
Every kit device that sits on the substrate (NEEDS_RING) must lie inside the hole of a closed
ring, so a ring with two sides missing (two rectangles left) fails too.

Substrate grid. A cell that states a pitch (its generator's SUB_GRID: the parameter and the
axes it holds along) has contacts (Cont drawn by tafgrid over p+) in lines: contacts with one x
form a column, contacts with one y a row. Along each line, the p+ under the line falls into
pieces of continuous p+. In each piece the distance between neighbouring contacts must not
exceed the pitch, and each end contact must lie within half the pitch of the piece's end.

    tafgrid rules [--out build] [--designs designs] NAME ...

NAME is a cell of tafgrid.cells.registry (build/gds/NAME.gds, at its defaults) or a design
(designs/NAME.toml, build/gds/NAME.gds), whose placed cells state their pitch with the
parameters of the description. Exit 0 when every rule holds, 1 on any failure, a missing file
or a GDS that can't be read.
"""
import os
import re
import sys
from dataclasses import dataclass

import klayout.db as db

from tafgrid import kit

KIT_CELLS = {
    "NoFillerStack", "SVaricap", "bondpad", "cmim", "dantenna", "dpantenna", "esd", "inductor2",
    "inductor3", "isolbox", "nmos", "nmosHV", "npn13G2", "npn13G2L", "npn13G2V", "ntap1", "pmos",
    "pmosHV", "pnpMPA", "ptap1", "rfcmim", "rfmosfet_base", "rfnmos", "rfnmosHV", "rfpmos",
    "rfpmosHV", "rhigh", "rppd", "rsil", "schottky", "sealring", "via_stack",
}
# kit devices that sit on the substrate and so stand in a ring here
NEEDS_RING = {
    "SVaricap", "dantenna", "dpantenna", "esd", "nmos", "nmosHV", "npn13G2", "npn13G2L",
    "npn13G2V", "pmos", "pmosHV", "pnpMPA", "rfnmos", "rfnmosHV", "rfpmos", "rfpmosHV",
    "rhigh", "rppd", "rsil", "schottky",
}
_SUFFIX = re.compile(r"\$\d+$")


class RulesError(RuntimeError):
    """The rule script could not read its input."""


@dataclass
class Ring:
    kind: str            # "ptap" or "ntap"
    polygon: db.Polygon
    closed: bool

    def where(self, dbu):
        b = self.polygon.bbox()
        return f"({b.left * dbu:.3f}, {b.bottom * dbu:.3f}; {b.right * dbu:.3f}, {b.top * dbu:.3f}) um"


def base_name(name):
    return _SUFFIX.sub("", name)


def read(gds, cell):
    return kit.read_gds(gds, cell, RulesError)


def _kit_cells(ly):
    return [c.cell_index() for c in ly.each_cell() if base_name(c.name) in KIT_CELLS]


def _region(ly, top, name, own_only):
    it = top.begin_shapes_rec(kit.layer(ly, name))
    if own_only:
        it.unselect_cells(_kit_cells(ly))
    return db.Region(it)


def taps(ly, top, own_only=True):
    """(ptap, ntap) regions, merged."""
    act = _region(ly, top, "Activ", own_only)
    psd = _region(ly, top, "pSD", own_only)
    nw = _region(ly, top, "NWell", False)
    return ((act & psd) - nw).merged(), ((act & nw) - psd).merged()


def rings(ly, top):
    out = []
    for kind, reg in zip(("ptap", "ntap"), taps(ly, top)):
        for poly in reg.each():
            if poly.holes() > 0:
                out.append(Ring(kind, poly, True))
            elif not poly.is_box():
                out.append(Ring(kind, poly, False))
    return out


def ringed_devices(ly, top):
    """(kit cell name, box in top coordinates) of every kit device that needs a ring."""
    out = []

    def walk(cell, trans):
        for inst in cell.each_inst():
            child = ly.cell(inst.cell_index)
            name = base_name(child.name)
            for t in inst.cell_inst.each_cplx_trans():
                tt = trans * t
                if name in NEEDS_RING:
                    out.append((name, child.bbox().transformed(tt)))
                elif name not in KIT_CELLS:
                    walk(child, tt)
    walk(top, db.ICplxTrans())
    return out


def check_rings(ly, top):
    """Failures of the ring rules, as text; empty when they hold."""
    fails = []
    found = rings(ly, top)
    for r in found:
        if not r.closed:
            fails.append(f"{top.name}: ring open: {r.kind} ring at {r.where(ly.dbu)} has no hole")
    holes = db.Region()
    for r in found:
        if r.closed:
            for h in range(r.polygon.holes()):
                holes.insert(db.Polygon(list(r.polygon.each_point_hole(h))))
    for name, box in ringed_devices(ly, top):
        if not (db.Region(box) - holes).is_empty():
            fails.append(f"{top.name}: {name} at ({box.left * ly.dbu:.3f}, {box.bottom * ly.dbu:.3f}) um "
                         f"lies in no closed ring")
    return fails, found


def grid_contacts(ly, top):
    """Centres (x, y) in nm of the Cont shapes drawn by tafgrid over p+, and the p+ they serve
    (all p+ taps, the kit's included, less the rings), as (contacts, region)."""
    ring_reg = db.Region()
    for r in rings(ly, top):
        ring_reg.insert(r.polygon)
    ptap_all = taps(ly, top, own_only=False)[0]
    tap = (ptap_all - ring_reg).merged()
    conts = _region(ly, top, "Cont", True)
    inside = conts.inside(tap)
    return sorted({(b.center().x, b.center().y) for b in (p.bbox() for p in inside.each())}), tap


def worst_pitch(contacts, tap, axes):
    """Largest pitch figure along the lines of contacts, with where it lies.

    Figure: a gap between neighbouring contacts, or twice the distance from an end contact to
    its piece's end. Returns (figure_nm, text). Ties go to the first line and contact in sorted
    order, so the answer does not depend on the order of `contacts`."""
    pts = sorted(set(contacts))
    if not pts:
        raise RulesError("no substrate contact over p+")
    bb = tap.bbox()
    worst = (-1, "")
    for axis in axes:
        along = 1 if axis == "y" else 0
        lines = {}
        for p in pts:
            lines.setdefault(p[1 - along], []).append(p)
        for c in sorted(lines):
            strip = db.Box(c - 1, bb.bottom, c + 1, bb.top) if axis == "y" else db.Box(bb.left, c - 1, bb.right, c + 1)
            pieces = sorted(((b.bottom, b.top) if axis == "y" else (b.left, b.right))
                            for b in (p.bbox() for p in (tap & db.Region(strip)).merged().each()))
            for lo, hi in pieces:
                on = sorted(p for p in lines[c] if lo <= p[along] <= hi)
                if not on:
                    continue
                cands = [(2 * (on[0][along] - lo), f"end contact at {_um(on[0])} is {_um1(on[0][along] - lo)} from its p+ end")]
                cands += [(b[along] - a[along], f"contacts at {_um(a)} and {_um(b)} are {_um1(b[along] - a[along])} apart")
                          for a, b in zip(on, on[1:])]
                cands.append((2 * (hi - on[-1][along]), f"end contact at {_um(on[-1])} is {_um1(hi - on[-1][along])} from its p+ end"))
                for v, text in cands:
                    if v > worst[0]:
                        worst = (v, f"{'column' if axis == 'y' else 'row'}: {text}")
    return worst


def _um(p):
    return f"({p[0] / 1000:.3f}, {p[1] / 1000:.3f}) um"


def _um1(v):
    return f"{v / 1000:.3f} um"


def check_pitch(ly, top, pitch_um, axes):
    contacts, tap = grid_contacts(ly, top)
    figure, where = worst_pitch(contacts, tap, axes)
    limit = kit.nm(pitch_um)
    ok = figure <= limit
    line = (f"{top.name}: grid pitch {figure / 1000:.3f} um {'<=' if ok else '>'} stated {pitch_um} um "
            f"({len(contacts)} contacts; worst {where})")
    return ok, line


def one_net(ly, top, port):
    """The cell's taps and metals form one net, labelled `port`: the own check that stands in
    for signoff's LVS on a cell whose one device is the kit's tap (read by signoff as a wire).
    Returns failures as text."""
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
             "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    act = l2n.make_layer(kit.layer(ly, "Activ"), "activ")
    psd = l2n.make_layer(kit.layer(ly, "pSD"), "psd")
    nw = l2n.make_layer(kit.layer(ly, "NWell"), "nwell")
    ptap, ntap = (act & psd) - nw, (act & nw) - psd
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")
    layers = [ptap, ntap, l2n.make_layer(kit.layer(ly, "Cont"), "cont")]
    names = ["ptap", "ntap", "cont"]
    for n in stack:
        layers.append(l2n.make_layer(kit.layer(ly, n), n))
        names.append(n)
    lay = dict(zip(names, layers))
    for n in names:
        l2n.connect(lay[n])
    l2n.connect(lay["ptap"], lay["cont"])
    l2n.connect(lay["ntap"], lay["cont"])
    l2n.connect(lay["cont"], lay["Metal1"])
    for a, b in zip(stack, stack[1:]):
        l2n.connect(lay[a], lay[b])
    for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        t = l2n.make_text_layer(kit.layer(ly, m + ".text"), m + "_t")
        l2n.connect(lay[m], t)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        return [f"{top.name}: no circuit extracted"]
    nets = [n for n in circuit.each_net()]
    fails = []
    if len(nets) != 1:
        fails.append(f"{top.name}: {len(nets)} nets, not one: {', '.join(sorted(n.expanded_name() for n in nets))}")
    elif nets[0].name != port:
        fails.append(f"{top.name}: its one net is named {nets[0].expanded_name()!r}, not {port}")
    return fails


def _targets(name, out, designs):
    """(gds, top cell, [(cell name in the GDS, pitch_um, axes)], one-net port or None)."""
    from tafgrid.cells import registry
    gds = os.path.join(out, "gds", f"{name}.gds")
    if name in registry.CELLS:
        mod = registry.get(name)
        grids = []
        if hasattr(mod, "SUB_GRID"):
            param, axes = mod.SUB_GRID
            grids.append((name, mod.DEFAULTS[param], axes))
        port = None
        if getattr(mod, "ONE_NET", False):
            ports = mod.build().subckt.ports
            if len(ports) != 1:
                raise RulesError(f"{name}: a one-net cell has one port, not {ports}")
            port = ports[0]
        return gds, name, grids, port
    design = os.path.join(designs, f"{name}.toml")
    if not os.path.isfile(design):
        raise RulesError(f"{name}: neither a cell of tafgrid nor a design ({design} missing)")
    from tafgrid import compiler, placement
    desc = placement.load(design)
    grids = []
    for p in desc.places:
        mod = registry.get(p.cell)
        if hasattr(mod, "SUB_GRID"):
            param, axes = mod.SUB_GRID
            params = dict(mod.DEFAULTS, **p.params)
            grids.append((compiler.variant_name(p.cell, params, mod.DEFAULTS), params[param], axes))
    return gds, desc.name, grids, None


def run(name, out="build", designs="designs"):
    """(ok, lines) for one cell or design."""
    lines, ok = [], True
    try:
        gds, cell, grids, port = _targets(name, out, designs)
        ly, top = read(gds, cell)
        fails, found = check_rings(ly, top)
        closed = sum(1 for r in found if r.closed)
        lines.append(f"{cell}: {closed} closed ring(s), {len(found) - closed} open")
        lines += fails
        ok = not fails
        for sub, pitch, axes in dict.fromkeys(grids):
            c = ly.cell(sub)
            if c is None:
                raise RulesError(f"{gds}: no cell {sub}, whose substrate grid is stated")
            good, line = check_pitch(ly, c, pitch, axes)
            lines.append(line)
            ok = ok and good
        if port:
            f = one_net(ly, top, port)
            lines += f or [f"{cell}: one net, {port}"]
            ok = ok and not f
    except (RulesError, kit.KitError, ValueError, KeyError) as exc:
        return False, [f"{name}: {exc}"]
    return ok, lines


def main(names, out="build", designs="designs"):
    bad = 0
    for name in names:
        ok, lines = run(name, out, designs)
        for l in lines:
            print(l)
        bad += not ok
    print(f"rules: {'PASS' if not bad else 'FAIL'}: {len(names) - bad} of {len(names)} passed")
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
