"""Tiler: puts built cells on the fixed grid, finds the ports that abut, draws the straps.

Slots: a cell takes ceil(width / grid) x ceil(height / grid) slots. Its prBoundary, turned by
its orientation, has its lower-left corner at the lower-left of its first slot.

Abutment: two cells abut where their slots share an edge. A pin of either cell that touches
its own prBoundary on that edge faces the other cell. Two facing pins on the same metal whose
spans along the edge overlap are joined; the tiler draws each one's metal on, across the
padding of its slot, to the shared edge.

Straps: from the first pin of one port to the first pin of another, on one metal of Metal3 to
TopMetal2: a via stack from the pin's metal to the strap's on a square of the pin, as wide as the
pin's narrower side (or the strap, where wider) and as near the other end as the pin allows
(with land = "pin", on the whole pin box; land may also name each end, [from, to]),
then two legs,
horizontal and vertical ("h") or vertical and horizontal ("v"), between the pins' centres.
A strap must keep the wide-line spacing of its metals (M*.e, TM*.b) from every strap of
another net and from every cell shape that is not on its own landing pins.
"""
import math
from dataclasses import dataclass, field

import klayout.db as db

from tafgrid import kit
from tafgrid.cells import draw

ORIENT_TRANS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
# spacing kept by straps: wide-line rules M1.e, M2.e, M3.e ... (nm)
SPACE = {"Metal1": 220, "Metal2": 240, "Metal3": 240, "Metal4": 240, "Metal5": 240,
         "TopMetal1": 1640, "TopMetal2": 2000}
DEFAULT_WIDTH = {"Metal3": 500, "Metal4": 500, "Metal5": 500, "TopMetal1": 1640, "TopMetal2": 2000}


class TileError(ValueError):
    """A geometric fault of the tile; the compiler turns it into a PlacementError."""

    def __init__(self, msg, entry=None):
        super().__init__(msg)
        self.entry = entry


@dataclass
class Placed:
    inst: str
    cell: object          # tafgrid.cells.draw.Cell (or hbt_rows.Built)
    trans: db.Trans       # cell coordinates -> tile coordinates
    bound: db.Box         # prBoundary in the tile
    slot: db.Box          # its slots in the tile
    nets: dict
    line: int = 0         # line of its entry in the description

    def pins(self, port):
        """Pins of a port in tile coordinates: [(metal, db.Box)]."""
        return [(m, b.transformed(self.trans)) for m, b in pins_of(self.cell, port)]


@dataclass
class Join:
    a: tuple              # (inst, port)
    b: tuple
    metal: str


@dataclass
class Wire:
    """Shapes drawn by the tiler for one net: metal name -> list of db.Box; vias apart."""
    net: str
    owner: str            # "strap #k" or "abutment xa.P-xb.Q"
    layer: str = None     # a strap's metal; None for an abutment
    line: int = 0         # line of its entry in the description
    shapes: dict = field(default_factory=dict)
    lands: list = field(default_factory=list)   # (metal, pin box) it lands on

    def add(self, metal, box):
        self.shapes.setdefault(metal, []).append(box)


def pins_of(cell, port):
    v = cell.ports.get(port)
    if v is None:
        return []
    if isinstance(v, tuple):
        return [v]
    return list(v)


def boundary(cell):
    """The cell's prBoundary box (its own coordinates); the bbox of its shapes if it has none."""
    ly, top = cell.layout, cell.top
    r = db.Region(top.shapes(kit.layer(ly, "prBoundary.boundary")))
    return r.bbox() if not r.is_empty() else top.bbox()


def place(inst, cell, at, orient, grid_nm, nets):
    b = boundary(cell)
    rot = db.Trans(ORIENT_TRANS[orient])
    tb = b.transformed(rot)
    x0, y0 = at[0] * grid_nm, at[1] * grid_nm
    t = db.Trans(x0 - tb.left, y0 - tb.bottom) * rot
    bound = b.transformed(t)
    cols = math.ceil(bound.width() / grid_nm)
    rows = math.ceil(bound.height() / grid_nm)
    slot = db.Box(x0, y0, x0 + cols * grid_nm, y0 + rows * grid_nm)
    return Placed(inst=inst, cell=cell, trans=t, bound=bound, slot=slot, nets=nets)


def overlaps(placed):
    """First pair of placed cells whose slots overlap, or None (checked in both orders)."""
    for i, a in enumerate(placed):
        for b in placed[i + 1:]:
            if (a.slot & b.slot).area() > 0:
                return a, b
    return None


def _edge_pins(p, side):
    """(port, metal, box) of p's pins touching its prBoundary on side L/R/B/T."""
    out = []
    for port in p.cell.ports:
        for metal, box in p.pins(port):
            if ((side == "L" and box.left == p.bound.left) or (side == "R" and box.right == p.bound.right)
                    or (side == "B" and box.bottom == p.bound.bottom) or (side == "T" and box.top == p.bound.top)):
                out.append((port, metal, box))
    return out


def _extend(box, side, slot):
    """The pin's metal carried from the prBoundary to the slot edge on `side`."""
    if side == "R":
        return db.Box(box.right, box.bottom, slot.right, box.top)
    if side == "T":
        return db.Box(box.left, box.top, box.right, slot.top)
    if side == "L":
        return db.Box(slot.left, box.bottom, box.left, box.top)
    return db.Box(box.left, slot.bottom, box.right, box.bottom)


def abutments(placed):
    """Joins of facing pins, and the wires that carry them to the shared slot edge."""
    joins, wires = [], []
    for i, a in enumerate(placed):
        for b in placed[i + 1:]:
            for sa, sb, horizontal in _touching(a.slot, b.slot):
                for pa, ma, ba in _edge_pins(a, sa):
                    for pb, mb, bb in _edge_pins(b, sb):
                        if ma != mb:
                            continue
                        lo, hi = (ba.bottom, ba.top) if horizontal else (ba.left, ba.right)
                        lo2, hi2 = (bb.bottom, bb.top) if horizontal else (bb.left, bb.right)
                        if min(hi, hi2) <= max(lo, lo2):
                            continue
                        na, nb = a.nets[pa], b.nets[pb]
                        if na != nb:
                            raise TileError(f"two joined ports with different nets: {a.inst}.{pa} (net {na}) "
                                            f"abuts {b.inst}.{pb} (net {nb}) on {ma}", entry=f"place {b.inst}")
                        joins.append(Join(a=(a.inst, pa), b=(b.inst, pb), metal=ma))
                        w = Wire(net=na, owner=f"abutment {a.inst}.{pa}-{b.inst}.{pb}", line=b.line)
                        for box, side, slot in ((ba, sa, a.slot), (bb, sb, b.slot)):
                            ext = _extend(box, side, slot)
                            if ext.width() > 0 and ext.height() > 0:
                                w.add(ma, ext)
                        w.lands += [(ma, ba), (mb, bb)]
                        wires.append(w)
    return joins, wires


def _touching(sa, sb):
    """Sides of slot a and slot b that touch, with their shared edge of positive length."""
    out = []
    if sa.right == sb.left and min(sa.top, sb.top) > max(sa.bottom, sb.bottom):
        out.append(("R", "L", True))
    if sb.right == sa.left and min(sa.top, sb.top) > max(sa.bottom, sb.bottom):
        out.append(("L", "R", True))
    if sa.top == sb.bottom and min(sa.right, sb.right) > max(sa.left, sb.left):
        out.append(("T", "B", False))
    if sb.top == sa.bottom and min(sa.right, sb.right) > max(sa.left, sb.left):
        out.append(("B", "T", False))
    return out


def _landing(pin, toward, side):
    """A box of side `side` (or the pin's own width or height, where smaller) inside the pin box,
    as near as it can lie to the point `toward`."""
    sx, sy = min(side, pin.width()), min(side, pin.height())
    x0 = min(max(draw.snap(toward.x - sx // 2), pin.left), pin.right - sx)
    y0 = min(max(draw.snap(toward.y - sy // 2), pin.bottom), pin.top - sy)
    return db.Box(x0, y0, x0 + sx, y0 + sy)


def _land(wire, pin, toward, layer, w, owner, taken=(), whole=False):
    """A via stack from the pin's metal up (or down) to `layer` on a square of the pin, as near
    `toward` as the pin allows (with `whole`, on the whole pin box); returns the square's centre
    on the grid. Where an earlier
    landing of the same size (`taken`, (metal, box)) on the pin overlaps that square or lies
    nearer to it than the metals' spacing, the stack takes the earlier square: a pin too short
    for two squares still carries two straps, and no notch is left between two stacks."""
    metal, box = pin
    lo, hi = sorted((draw.metal_index(metal), draw.metal_index(layer)))
    # a square as wide as the pin's narrower side, for as many cuts as it holds
    side = max([w, min(box.width(), box.height())]
               + [draw.MIN_WIDTH[draw.METALS[k]] for k in range(lo, hi + 1)]
               + [draw.VIAS[k][1] + 2 * max(draw.VIAS[k][3:]) for k in range(lo, hi)])
    side += side % (2 * kit.GRID_NM)
    land = box if whole else _landing(box, toward, side)
    space = max(SPACE[draw.METALS[k]] for k in range(lo, hi + 1))
    for m, t in taken:
        gap = max(t.left - land.right, land.left - t.right, t.bottom - land.top, land.bottom - t.top)
        if m == metal and t != land and gap < space and (t & box) == t \
                and (t.width(), t.height()) == (land.width(), land.height()):
            land = t
            break
    for k in range(lo, hi):
        via, size, _, enc_lo, enc_hi = draw.VIAS[k]
        need = size + 2 * max(enc_lo, enc_hi)
        if land.width() < need or land.height() < need:
            raise TileError(f"{owner}: the pin at {box} on {metal} is too small for "
                            f"{via} ({need} nm a side)", entry=owner)
    for k in range(lo, hi + 1):
        wire.add(draw.METALS[k], land)
    wire.lands.append((metal, land))
    return db.Point(draw.snap(land.center().x), draw.snap(land.center().y))


def _width(width_um, layer):
    return kit.nm(width_um) if width_um is not None else DEFAULT_WIDTH[layer]


def strap_wire(strap, pa, pb, taken=()):
    """The shapes of one strap between pin pa and pin pb, each (metal, box) in the tile; taken:
    the landings drawn before it."""
    layer = strap.layer
    w = _width(strap.width_um, layer)
    owner = f"strap #{strap.index}"
    wire = Wire(net=strap.net, owner=owner, layer=layer, line=strap.line)
    ends = (strap.land, strap.land) if isinstance(strap.land, str) else strap.land
    p = _land(wire, pa, pb[1].center(), layer, w, owner, taken, ends[0] == "pin")
    q = _land(wire, pb, pa[1].center(), layer, w, owner, taken, ends[1] == "pin")
    h = w // 2
    corner = db.Point(q.x, p.y) if strap.first == "h" else db.Point(p.x, q.y)
    for a, b in ((p, corner), (corner, q)):
        wire.add(layer, db.Box(min(a.x, b.x) - h, min(a.y, b.y) - h, max(a.x, b.x) + h, max(a.y, b.y) + h))
    squares = [box for _, box in wire.lands]
    _fill_notches(wire, layer, squares, db.Box(corner.x - h, corner.y - h, corner.x + h, corner.y + h))
    return wire


def _fill_notches(wire, layer, squares, bend):
    """A bend that lies closer to a landing square than the metal's spacing leaves a notch
    between them beside the leg (M3.b and alike); the hull of the two fills it."""
    for square in squares:
        gap = max(bend.left - square.right, square.left - bend.right,
                  bend.bottom - square.top, square.bottom - bend.top)
        if 0 < gap < SPACE[layer]:
            wire.add(layer, square + bend)


def exit_wire(exit, pin, edge, taken=()):
    """The shapes of one exit: a via stack on the pin, then a straight leg to side `exit.side` of
    the box `edge` (the tile's slots). Returns the wire and the port's box at the edge."""
    layer = exit.layer
    w = _width(exit.width_um, layer)
    owner = f"exit #{exit.index}"
    wire = Wire(net=exit.net, owner=owner, layer=layer, line=exit.line)
    c = pin[1].center()
    toward = {"L": db.Point(edge.left, c.y), "R": db.Point(edge.right, c.y),
              "B": db.Point(c.x, edge.bottom), "T": db.Point(c.x, edge.top)}[exit.side]
    p = _land(wire, pin, toward, layer, w, owner, taken, exit.land == "pin")
    h = w // 2
    if exit.side == "L":
        leg, port = db.Box(edge.left, p.y - h, p.x + h, p.y + h), db.Box(edge.left, p.y - h, edge.left + w, p.y + h)
    elif exit.side == "R":
        leg, port = db.Box(p.x - h, p.y - h, edge.right, p.y + h), db.Box(edge.right - w, p.y - h, edge.right, p.y + h)
    elif exit.side == "B":
        leg, port = db.Box(p.x - h, edge.bottom, p.x + h, p.y + h), db.Box(p.x - h, edge.bottom, p.x + h, edge.bottom + w)
    else:
        leg, port = db.Box(p.x - h, p.y - h, p.x + h, edge.top), db.Box(p.x - h, edge.top - w, p.x + h, edge.top)
    if not edge.contains(p):
        raise TileError(f"{owner}: its pin lies outside the tile", entry=owner)
    wire.add(layer, leg)
    return wire, port


def cell_metal(placed, metal):
    """Every shape of every placed cell on one metal, in the tile, merged."""
    r = db.Region()
    for p in placed:
        ly = p.cell.layout
        r.insert(db.Region(p.cell.top.begin_shapes_rec(kit.layer(ly, metal))).transformed(p.trans))
    return r.merged()


def shorts(wires, placed):
    """First fault of spacing between the tiler's wires and other nets, as (wire, text), or None.

    A wire must keep SPACE[metal] from each wire of another net, and from each cell shape on the
    same metal that does not touch one of its own landing pins."""
    metals = sorted({m for w in wires for m in w.shapes}, key=draw.metal_index)
    for metal in metals:
        sp = SPACE[metal]
        cells = cell_metal(placed, metal)
        regs = [(w, db.Region(w.shapes.get(metal, [])).merged()) for w in wires]
        for i, (w, r) in enumerate(regs):
            if r.is_empty():
                continue
            own = db.Region([b for m, b in w.lands if m == metal])
            others = cells - cells.interacting(own) if not own.is_empty() else cells
            near = others.sized(sp) & r
            if not near.is_empty():
                return w, f"{w.owner} (net {w.net}) comes within {sp} nm of a cell's {metal} at {near.bbox()}"
            for w2, r2 in regs[i + 1:]:
                if w2.net == w.net or r2.is_empty():
                    continue
                near = r2.sized(sp) & r
                if not near.is_empty():
                    return w, (f"{w.owner} (net {w.net}) and {w2.owner} (net {w2.net}) come within {sp} nm "
                               f"on {metal} at {near.bbox()}")
    return None


def outside(wires, edge):
    """First wire with a shape past the tile's edge (the union of its slots), as (wire, text), or
    None. A strap wider than the pin it leaves from reaches past the pin's sides."""
    for w in wires:
        for metal, boxes in w.shapes.items():
            for b in boxes:
                if (b & edge) != b:
                    return w, f"{w.owner} (net {w.net}) reaches past the tile's edge {edge} on {metal} at {b}"
    return None


def landings(wires):
    """First pair of strap or exit landings that overlap without being the same square, as
    (wire, text), or None. Their via arrays would overlap off their pitch (V*.a, V*.b)."""
    squares = [(w, m, b) for w in wires if w.layer is not None for m, b in w.lands]
    for i, (w, m, b) in enumerate(squares):
        for w2, m2, b2 in squares[i + 1:]:
            if b != b2 and (b & b2).area() > 0:
                return w, f"{w.owner} and {w2.owner} land on overlapping squares {b} and {b2} ({m}, {m2})"
    return None


def draw_wire(d, wire):
    for metal, boxes in wire.shapes.items():
        for b in boxes:
            d.box(metal, b.left, b.bottom, b.right, b.top)
    if wire.layer is None:
        return
    # via cuts of each landing stack
    for metal, box in wire.lands:
        lo, hi = sorted((draw.metal_index(metal), draw.metal_index(wire.layer)))
        for k in range(lo, hi):
            d.cuts(draw.VIAS[k][0], box.left, box.bottom, box.right, box.top)
