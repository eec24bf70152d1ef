"""rf_pad: the RF bond pad with the kit's two ESD diodes; ports PAD VCC VSS.

The pad is the kit's bondpad PCell with no metal stack: TopMetal2, the Passiv opening and the
dfpad marker only. Nothing of the cell lies under the pad, so its capacitance is TopMetal2's own
to the substrate (design-review F2: a Metal1 plate under an 80 um pad adds about 224 fF).

Diodes: the kit's `esd` PCell, diodevdd (p+ in NWell: PAD to VCC) and diodevss (n+ on the
substrate: VSS to PAD), each with its own two guard rings, in the 2 kV class by default.
Why this class. The plan asks for 2 kV HBM at the RF pad (architecture section 4); the 2 kV
pair holds 35 um2 of junction a diode (the models' DEV_A) with 8.3 and 5.7 ohm of series
resistance (diodevdd_mod rs = 289.6, diodevss_mod rs = 200, divided by the area), and the
4 kV pair doubles the junction for no row that asks for it. The antenna diodes drawn before
are modelled for reverse bias only and carry 3.3 kOhm (design-review U3); they are no ESD
diodes. The kit's ESD cells have one size, so `count` sets how many of each stand side by side.

Floor plan, left to right: the pad, 12 um (Pad.d1R asks 11.2 um from a pad to Activ), then
`count` columns. A column holds a diodevdd turned R90 above a diodevss turned R270, so that both
PAD pins (Metal2) face each other on the pad's axis and one Metal2 strap joins them; a stack
from Metal2 to TopMetal2 stands on the strap, under the TopMetal2 exit that runs from the pad's
flat edge over every column to the right edge. Each column stands in a closed ptap ring (VSS);
neighbouring rings share their side.
- VCC: diodevdd's VDD pin (Metal2, top of the column) runs in a bar, Metal2 to Metal5, to the
  right edge; a Metal2 column at the left end of each column takes the bar down to diodevss's
  NWell ring (its VDD) through Via1.
- VSS: diodevss's VSS pin (Metal2, bottom of the column) runs in a bar, Metal2 to Metal5, to the
  right edge, with Via1 down to the ring's bottom side; diodevdd's outer ptap ring (its VSS)
  reaches the ring's right side through a Metal1 bridge, and that side has Metal2 and Via1 down
  to the bar.

Ports on the right edge: PAD on TopMetal2 (the exit), VCC and VSS on Metal2 (the bars).
"""
import klayout.db as db

from tafgrid import kit, netlist
from tafgrid.cells import guard_ring
from tafgrid.cells.draw import Cell, Drawer, boundary, halo_boundary, length_nm, um_text

NAME = "rf_pad"
PORTS = ["PAD", "VCC", "VSS"]
CLASSES = ("2kv", "4kv")
DEFAULTS = {"pad_um": 80.0, "esd": "2kv", "count": 1}

PAD_MIN_UM = 30.0           # Pad.aR
PAD_MAX_UM = 150.0          # Pad.a1
COUNT_MAX = 4
PAD_TO_ACTIV = 12000        # Pad.d1R 11.2 um, and 0.8 um to spare
EXIT_INTO_PAD = 5000        # the exit overlaps the pad's flat edge by this much
RING_W = 600
RING_GAP = 1500             # ESD cell's outline to the ring: its Metal2 pins stand up to 1.26 um past it
CELL_GAP = 2000             # diodevdd's outline to diodevss's outline, across the PAD strap
VCC_COLUMN = 1350           # Metal2 at a column's left end, over diodevss's Metal1 ring side
BAR_SPACE = 300             # VCC column above the VSS bar (M2.b 0.21 um)
BRIDGE_H = 5000             # Metal1 from diodevdd's ring end to the ptap ring
PIN_W = 2000                # the last 2 um of each run is its pin


def models(esd):
    """(VCC-side model, VSS-side model) of a class."""
    return f"diodevdd_{esd}", f"diodevss_{esd}"


def check(pad_um, esd, count):
    length_nm("pad_um", pad_um, PAD_MIN_UM, PAD_MAX_UM)
    if kit.nm(pad_um) % (2 * kit.GRID_NM):
        raise ValueError(f"pad_um={pad_um!r}: must be a multiple of 0.01 um, so that the pad's "
                         f"centre lies on the {kit.GRID_NM} nm grid")
    if not isinstance(esd, str) or esd not in CLASSES:
        raise ValueError(f"esd={esd!r}: must be one of {', '.join(CLASSES)}")
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= COUNT_MAX:
        raise ValueError(f"count={count!r}: must be a whole number from 1 to {COUNT_MAX}")


def subckt(esd, count):
    vdd, vss = models(esd)
    s = netlist.Subckt(NAME, PORTS, comment=f"{NAME} {count} x {vdd}, {count} x {vss}")
    # the kit's ESD subcircuits take VDD PAD VSS
    for k in range(count):
        s.add(netlist.Instance(f"DP{k + 1}" if count > 1 else "DP", vdd, ["VCC", "PAD", "VSS"], {}))
    for k in range(count):
        s.add(netlist.Instance(f"DN{k + 1}" if count > 1 else "DN", vss, ["VCC", "PAD", "VSS"], {}))
    return s


class Esd:
    """One ESD PCell variant: its outline and pins, read from its shapes, in its own frame."""

    def __init__(self, ly, model):
        self.cell = kit.pcell(ly, "esd", {"model": model})
        self.model = model
        self.outline = db.Region(self.cell.begin_shapes_rec(kit.layer(ly, "Recog.esd"))).bbox()
        if self.outline.empty() or self.outline.left != 0 or self.outline.bottom != 0:
            raise kit.KitError(f"{kit.LIBRARY}.esd {model}: no Recog.esd outline at the origin")
        texts = {}
        for s in self.cell.shapes(kit.layer(ly, "TEXT")).each():
            if s.is_text():
                texts[s.text.string] = db.Point(s.text.x, s.text.y)
        self.pins = {}
        # the Metal2 pins, named by the label within 0.4 um; the Metal1 ring's label is not read
        # (diodevdd_4kv labels its VSS ring at the end its Metal1 pin is not)
        for poly in db.Region(self.cell.begin_shapes_rec(kit.layer(ly, "Metal2.pin"))).merged().each():
            box = poly.bbox()
            for name, at in texts.items():
                if box.enlarged(400, 400).contains(at):
                    self.pins[name] = box
        for name in ("PAD", "VDD" if "vdd" in model else "VSS"):
            if name not in self.pins:
                raise kit.KitError(f"{kit.LIBRARY}.esd {model}: no Metal2 pin labelled {name}")


def _grid(v):
    return v // kit.GRID_NM * kit.GRID_NM


def _place(top, esd, rot, x, y):
    """Insert esd turned by rot (db.Trans.R90 or R270) with its outline's lower-left at (x, y);
    returns the transformation."""
    t = db.Trans(rot)
    b = esd.outline.transformed(t)
    t = db.Trans(x - b.left, y - b.bottom) * db.Trans(rot)
    top.insert(db.CellInstArray(esd.cell.cell_index(), t))
    return t


def build(pad_um=DEFAULTS["pad_um"], esd=DEFAULTS["esd"], count=DEFAULTS["count"]):
    check(pad_um, esd, count)
    ly = kit.new_layout()
    top = ly.create_cell(NAME)
    d = Drawer(ly, top)
    dvdd, dvss = (Esd(ly, m) for m in models(esd))

    # pad, centred on the origin
    pad = kit.pcell(ly, "bondpad", {"diameter": um_text(kit.nm(pad_um)), "shape": "octagon", "stack": "nil",
                                    "topMetal": "TM2", "padType": "bondpad"})
    top.insert(db.CellInstArray(pad.cell_index(), db.Trans(0, 0)))
    pad_right = pad.bbox().right

    # a column's height: diodevdd above diodevss, CELL_GAP apart, on the pad's axis
    long_side, short_side = dvdd.outline.height(), dvdd.outline.width()
    if (dvss.outline.height(), dvss.outline.width()) != (long_side, short_side):
        raise kit.KitError(f"{kit.LIBRARY}.esd: {dvdd.model} and {dvss.model} differ in outline")
    y_up = _grid(CELL_GAP // 2)                    # diodevdd's outline bottom
    y_dn = y_up - CELL_GAP                          # diodevss's outline top
    inset = RING_GAP + RING_W
    pitch = long_side + 2 * RING_GAP + RING_W       # neighbouring rings share a side
    ring_x0 = pad_right + PAD_TO_ACTIV
    ring_y0, ring_y1 = y_dn - short_side - inset, y_up + short_side + inset
    ring = db.Box(ring_x0, ring_y0, ring_x0 + (count - 1) * pitch + long_side + 2 * inset, ring_y1)

    # rings: the outer box and a shared side between neighbouring columns
    for s in guard_ring.sides(ring, RING_W):
        guard_ring.draw_side(d, s, "ptap", s.width() > s.height(), RING_W)
    for k in range(1, count):
        x = ring_x0 + k * pitch
        guard_ring.draw_side(d, db.Box(x, ring_y0, x + RING_W, ring_y1), "ptap", False, RING_W)

    pad_pins, vdd_pins, vss_pins = [], [], []
    for k in range(count):
        x0 = ring_x0 + k * pitch + inset
        tu = _place(top, dvdd, db.Trans.R90, x0, y_up)
        tl = _place(top, dvss, db.Trans.R270, x0, y_dn - short_side)
        pad_pins += [dvdd.pins["PAD"].transformed(tu), dvss.pins["PAD"].transformed(tl)]
        vdd_pins.append(dvdd.pins["VDD"].transformed(tu))
        vss_pins.append(dvss.pins["VSS"].transformed(tl))

        # VCC column: diodevss's NWell ring at the column's left end, up to the VCC bar; it starts
        # above the VSS bar, which runs under every column's left end but the first
        x1, y1 = x0 + VCC_COLUMN, vss_pins[-1].top + BAR_SPACE
        d.box("Metal2", x0, y1, x1, vdd_pins[-1].top)
        d.cuts("Via1", x0, y1, x1, y_dn)
        # VSS bridge: diodevdd's outer ring end (Metal1) to the ring's right side
        xr = x0 + long_side
        d.box("Metal1", xr - VCC_COLUMN, y_up + (short_side - BRIDGE_H) // 2 // kit.GRID_NM * kit.GRID_NM,
              xr + RING_GAP + RING_W, y_up + (short_side + BRIDGE_H) // 2 // kit.GRID_NM * kit.GRID_NM)

    # PAD strap over both PAD pins of each column, and a stack to TopMetal2 on it
    strap = db.Box()
    for b in pad_pins:
        strap += b
    for k in range(count):
        a, b = pad_pins[2 * k], pad_pins[2 * k + 1]
        s = db.Box(min(a.left, b.left), min(a.bottom, b.bottom), max(a.right, b.right), max(a.top, b.top))
        d.stack("Metal2", "TopMetal2", s.left, s.bottom, s.right, s.top)

    # right edge from the halo of all drawn so far, with the bars' run past the ring
    edge = halo_boundary(ly, top, {})
    right = edge.right + PIN_W

    # rails, Metal2 to Metal5, from the first column's pin to the right edge
    vcc = db.Box(vdd_pins[0].left, vdd_pins[0].bottom, right, vdd_pins[0].top)
    vss = db.Box(vss_pins[0].left, ring_y0, right, vss_pins[0].top)
    # the pins' last PIN_W are Metal2 alone
    for b in (vcc, vss):
        d.stack("Metal2", "Metal5", b.left, b.bottom, b.right - PIN_W, b.top)
        d.box("Metal2", b.left, b.bottom, b.right, b.top)
    d.box("Metal2", ring_x0 + inset, vcc.bottom, vcc.left, vcc.top)
    d.cuts("Via1", vss.left, ring_y0, ring.right, ring_y0 + RING_W)
    # each ring side right of a column, Metal2 and Via1 from the VSS bar up to below the VCC
    # bar, so that diodevdd's outer ring reaches VSS through its bridge and this side
    for k in range(1, count + 1):
        x = ring_x0 + k * pitch
        d.box("Metal2", x, ring_y0, x + RING_W, vcc.bottom - BAR_SPACE)
        d.cuts("Via1", x, ring_y0 + RING_W, x + RING_W, vcc.bottom - BAR_SPACE)

    # TopMetal2 exit from the pad over every strap to the right edge
    exit_box = db.Box(pad_right - EXIT_INTO_PAD, strap.bottom, right, strap.top)
    d.box("TopMetal2", exit_box.left, exit_box.bottom, exit_box.right, exit_box.top)

    # pins on the right edge
    pad_pin = db.Box(right - PIN_W, exit_box.bottom, right, exit_box.top)
    vcc_pin = db.Box(right - PIN_W, vcc.bottom, right, vcc.top)
    vss_pin = db.Box(right - PIN_W, vss.bottom, right, vss.top)
    d.pin("TopMetal2", "PAD", pad_pin)
    d.pin("Metal2", "VCC", vcc_pin)
    d.pin("Metal2", "VSS", vss_pin)
    ports = {"PAD": [("TopMetal2", pad_pin)], "VCC": [("Metal2", vcc_pin)], "VSS": [("Metal2", vss_pin)]}
    boundary(d, halo_boundary(ly, top, ports))
    return Cell(layout=ly, top=top, subckt=subckt(esd, count), ports=ports,
                params={"pad_um": pad_um, "esd": esd, "count": count})
