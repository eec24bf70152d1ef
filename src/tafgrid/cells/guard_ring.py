"""guard_ring: a closed tap ring around a given box.

kind "ptap": Activ under pSD on the substrate, tied to VSS.
kind "ntap": Activ in an NWell that covers the ring and all it surrounds, tied to VCC.
Each side: Activ ring_w wide, Metal1 over it, one row of Cont at 0.52 um pitch.
The standalone cell surrounds an empty box of inner_w_um x inner_h_um; the port (VSS or VCC)
is the Metal1 of the bottom side, labelled in the top cell. Other generators call draw().

The standalone cell is also marked as the kit's tap device (mark_tie), so that the kit's KLayout
LVS deck sees one ptap1 (or ntap1) and has a circuit to compare. draw() adds no marking: a ring
inside another cell stays a plain tap on that cell's VSS or VCC.
"""
from decimal import Decimal

import klayout.db as db

from tafgrid import kit, netlist
from tafgrid.cells.draw import Cell, Drawer, boundary, halo_boundary, snap

NAME = "guard_ring"
ONE_NET = True   # tafgrid.rules checks that taps and metals are one net
DEFAULTS = {"inner_w_um": 10.0, "inner_h_um": 10.0, "kind": "ptap", "ring_w_um": 0.6}
KINDS = {"ptap": "VSS", "ntap": "VCC"}
PSD_OVER = 100        # pSD past the ring's Activ (pSD.c1 0.03)
NWELL_OVER = 310      # NWell past the ntap ring's Activ
# The kit's tap devices: model, the other terminal's net, the label the deck looks for
TIES = {"ptap": ("ptap1", "sub", "sub!"), "ntap": ("ntap1", "well", "well")}
CNT = kit.nm(kit.RULES["Cnt.a"])
CNT_STEP = CNT + 2 * kit.nm(kit.RULES["Cnt.b"])   # 0.52 um
CNT_END = 300         # first Cont from a side's end


def sides(ring, w):
    """The four sides of a ring whose outer box is `ring`: bottom, top, left, right."""
    return [
        db.Box(ring.left, ring.bottom, ring.right, ring.bottom + w),
        db.Box(ring.left, ring.top - w, ring.right, ring.top),
        db.Box(ring.left, ring.bottom, ring.left + w, ring.top),
        db.Box(ring.right - w, ring.bottom, ring.right, ring.top),
    ]


def draw_side(d, s, kind, horizontal, w):
    """One side: Activ, implant (ptap), Metal1 and its row of Cont."""
    d.box("Activ", s.left, s.bottom, s.right, s.top)
    if kind == "ptap":
        d.box("pSD", s.left - PSD_OVER, s.bottom - PSD_OVER, s.right + PSD_OVER, s.top + PSD_OVER)
    d.box("Metal1", s.left, s.bottom, s.right, s.top)
    c0 = (w - CNT) // 2
    if horizontal:
        x = s.left + CNT_END
        while x + CNT <= s.right - CNT_END:
            d.box("Cont", x, s.bottom + c0, x + CNT, s.bottom + c0 + CNT)
            x += CNT_STEP
    else:
        y = s.bottom + w + CNT_END
        while y + CNT <= s.top - w - CNT_END:
            d.box("Cont", s.left + c0, y, s.left + c0 + CNT, y + CNT)
            y += CNT_STEP


def draw(d, ring, kind="ptap", w=600):
    """A closed ring of `kind` whose outer Activ box is `ring` (nm), sides w wide."""
    if kind not in KINDS:
        raise ValueError(f"kind={kind!r}: must be one of {', '.join(KINDS)}")
    for i, s in enumerate(sides(ring, w)):
        draw_side(d, s, kind, i < 2, w)
    if kind == "ntap":
        # One NWell over the ring and all it surrounds, NWELL_OVER past the n+ Activ: NW.e asks
        # 0.24 um of an n+ tie in NWell (the kit's maximal deck; ntap1 draws 0.24). No nBuLay:
        # both kit decks pass the ring without it, the pmos PCells draw none, and the kit's LVS
        # deck ties NWell to n+ Activ without it; ntap1 draws one, hence its NBL.a 1 um limit.
        d.box("NWell", ring.left - NWELL_OVER, ring.bottom - NWELL_OVER,
              ring.right + NWELL_OVER, ring.top + NWELL_OVER)


def mark_tie(d, activ, kind, at):
    """Mark the tap Activ `activ` (a db.Region) as one kit tap device, as the kit's ptap1 and
    ntap1 PCells do: for ptap a Substrate box over each Activ shape and a "sub!" text, for ntap
    a "well" text in the NWell; the text at `at` (a point on the Activ). The kit's deck then
    extracts the tap from its Activ to the substrate (or the NWell). Returns the card's
    parameters A and P (area and perimeter of the Activ, SI units with suffixes)."""
    model, _, text = TIES[kind]
    if kind == "ptap":
        for b in activ.each():
            box = b.bbox()
            if not b.is_box():
                raise kit.KitError(f"{model} marking: Activ shape {b} is not a box")
            d.box("Substrate", box.left, box.bottom, box.right, box.top)
    d.top.shapes(kit.layer(d.ly, "TEXT")).insert(db.Text(text, db.Trans(at)))
    merged = activ.merged()
    return {"A": f"{Decimal(merged.area()) / Decimal(10**6)}p", "P": f"{Decimal(merged.perimeter()) / Decimal(1000)}u"}


def check(inner_w_um, inner_h_um, kind, ring_w_um):
    for name, v, lo in (("inner_w_um", inner_w_um, 1.0), ("inner_h_um", inner_h_um, 1.0), ("ring_w_um", ring_w_um, 0.6)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not lo <= v <= 1000.0:
            raise ValueError(f"{name}={v!r}: must be a number from {lo} to 1000 um")
        try:
            kit.nm(v)
        except kit.KitError as exc:
            raise ValueError(f"{name}={v!r}: {exc}") from None
    if (kit.nm(ring_w_um) - CNT) % (2 * kit.GRID_NM):
        raise ValueError(f"ring_w_um={ring_w_um!r}: must be a multiple of 0.01 um, so that the "
                         f"Cont row lies centred on the {kit.GRID_NM} nm grid")
    if not isinstance(kind, str) or kind not in KINDS:
        raise ValueError(f"kind={kind!r}: must be one of {', '.join(KINDS)}")


def build(inner_w_um=DEFAULTS["inner_w_um"], inner_h_um=DEFAULTS["inner_h_um"],
          kind=DEFAULTS["kind"], ring_w_um=DEFAULTS["ring_w_um"]):
    """The standalone ring. prBoundary holds every shape with its halo (draw.halo_boundary:
    pSD 0.16 um, NWell 0.9 um inside it); the bottom side's Metal1 runs down to that edge and is
    the pin."""
    check(inner_w_um, inner_h_um, kind, ring_w_um)
    ly = kit.new_layout()
    top = ly.create_cell(NAME)
    d = Drawer(ly, top)
    w = kit.nm(ring_w_um)
    ring = db.Box(0, 0, kit.nm(inner_w_um) + 2 * w, kit.nm(inner_h_um) + 2 * w)
    draw(d, ring, kind, w)
    edge = halo_boundary(ly, top, {})
    activ = db.Region([s for s in sides(ring, w)])
    tie = mark_tie(d, activ, kind, db.Point(snap(ring.center().x), snap(ring.bottom + w // 2)))
    port = KINDS[kind]
    pin = db.Box(ring.left, edge.bottom, ring.right, ring.bottom + w)
    d.box("Metal1", pin.left, pin.bottom, pin.right, pin.top)
    d.pin("Metal1", port, pin)
    boundary(d, edge)
    s = netlist.Subckt(NAME, [port], comment=f"{NAME} {kind} ring around {inner_w_um} x {inner_h_um} um")
    model, other, _ = TIES[kind]
    s.add(netlist.Instance("R1", model, [port, other], tie))
    return Cell(layout=ly, top=top, subckt=s, ports={port: [("Metal1", pin)]},
                params={"inner_w_um": inner_w_um, "inner_h_um": inner_h_um, "kind": kind, "ring_w_um": ring_w_um})
