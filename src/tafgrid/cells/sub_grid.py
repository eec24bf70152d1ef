"""sub_grid: a ptap substrate-contact grid at a stated pitch, under a Metal1 mesh.

Construction (nm, on the 5 nm grid), for cols x rows contacts at pitch p = pitch_um:
- The cell is cols*p wide and rows*p high (prBoundary). Contact centres lie at
  (c0 + i*p, c0 + j*p), i < cols, j < rows, with c0 = p/2 rounded down to the grid: contacts are
  exactly p apart in x and in y, and two sub_grids side by side (or one above the other) keep
  the pitch p across the seam.
- One p+ plate: Activ, one rectangle, PLATE_IN inside the boundary; pSD over it, PSD_IN inside
  the boundary. Both keep their halo (draw.HALO) inside the prBoundary, so a neighbour that keeps
  its own halo is clean: two abutted sub_grids have pSD 0.32 um apart (pSD.b 0.31) and Activ
  0.38 um apart (Act.b 0.21).
- Cont 0.16 um at every grid point.
- Metal1 mesh: a line MESH_W wide along every row and every column of contacts, joined at the
  crossings; every line runs to the boundary at both ends. Each line end is a VSS pin
  (Metal1.pin, MESH_W x MESH_W, touching the edge, labelled VSS on Metal1.text): two sub_grids
  of equal rows (or cols) and pitch join by abutment.
- The plate is marked as one kit ptap1 (guard_ring.mark_tie: Substrate over the plate, "sub!"
  on TEXT), so that the kit's KLayout LVS deck has a device to compare: R1 from VSS to the
  substrate, with the plate's area and perimeter.
Port: VSS. Own checks (tafgrid.rules): grid pitch (SUB_GRID names the parameter and the axes it
holds along) and one net (ONE_NET): the taps and metals are one net, since signoff's LVS reads
ptap1 as a wire and compares no device here.
"""
import klayout.db as db

from tafgrid import kit, netlist
from tafgrid.cells import guard_ring
from tafgrid.cells.draw import HALO, Cell, Drawer, boundary, snap

NAME = "sub_grid"
SUB_GRID = ("pitch_um", "xy")    # contacts exactly pitch_um apart along x and along y
ONE_NET = True   # tafgrid.rules checks that taps and metals are one net
DEFAULTS = {"cols": 5, "rows": 5, "pitch_um": 2.0}
PORT = "VSS"
COUNT_MIN, COUNT_MAX = 1, 100
PITCH_MIN_UM, PITCH_MAX_UM = 0.68, 20.0  # 0.68: c0 >= PLATE_IN + Cnt.c + Cont/2; 20: LU.b
CNT = kit.nm(kit.RULES["Cnt.a"])         # 160
CNT_ENC = kit.nm(kit.RULES["Cnt.c"])     # 70, Activ enclosure of Cont
PSD_IN = HALO["pSD"]                     # 160: boundary to the pSD edge
PLATE_IN = PSD_IN + kit.nm(kit.RULES["pSD.c1"])   # 190: boundary to the plate's Activ edge
MESH_W = 300           # Metal1 line width: Cont + 2 x 0.07; not wider than 0.3 um (no M1.e)


def _count(v, name):
    if isinstance(v, bool) or not isinstance(v, int):
        raise ValueError(f"{name}={v!r}: must be a whole number from {COUNT_MIN} to {COUNT_MAX}")
    if not COUNT_MIN <= v <= COUNT_MAX:
        raise ValueError(f"{name}={v}: must be from {COUNT_MIN} to {COUNT_MAX}")


def check(cols, rows, pitch_um):
    _count(cols, "cols")
    _count(rows, "rows")
    if isinstance(pitch_um, bool) or not isinstance(pitch_um, (int, float)) \
            or not PITCH_MIN_UM <= pitch_um <= PITCH_MAX_UM:
        raise ValueError(f"pitch_um={pitch_um!r}: must be a number from {PITCH_MIN_UM} to {PITCH_MAX_UM} um")
    try:
        kit.nm(pitch_um)
    except kit.KitError as exc:
        raise ValueError(f"pitch_um={pitch_um!r}: {exc}") from None


def centres(cols, rows, pitch):
    """Contact centres (nm), row by row from the bottom left."""
    c0 = snap(pitch // 2)
    return [(c0 + i * pitch, c0 + j * pitch) for j in range(rows) for i in range(cols)]


def build(cols=DEFAULTS["cols"], rows=DEFAULTS["rows"], pitch_um=DEFAULTS["pitch_um"]):
    check(cols, rows, pitch_um)
    p = kit.nm(pitch_um)
    w, h = cols * p, rows * p
    c0 = snap(p // 2)
    if c0 - CNT // 2 - PLATE_IN < CNT_ENC or p - MESH_W < kit.nm(kit.RULES["M1.b"]):
        raise kit.KitError(f"pitch_um={pitch_um}: no room for Cnt.c or M1.b; check() should have stopped it")
    ly = kit.new_layout()
    top = ly.create_cell(NAME)
    d = Drawer(ly, top)
    cell = db.Box(0, 0, w, h)

    d.box("pSD", PSD_IN, PSD_IN, w - PSD_IN, h - PSD_IN)
    plate = db.Box(PLATE_IN, PLATE_IN, w - PLATE_IN, h - PLATE_IN)
    d.box("Activ", plate.left, plate.bottom, plate.right, plate.top)
    tie = guard_ring.mark_tie(d, db.Region(plate), "ptap", db.Point(snap(plate.center().x), snap(plate.center().y)))
    for x, y in centres(cols, rows, p):
        d.box("Cont", x - CNT // 2, y - CNT // 2, x + CNT // 2, y + CNT // 2)

    half = MESH_W // 2
    pins = []
    for j in range(rows):                       # row lines, left edge to right edge
        y = c0 + j * p
        d.box("Metal1", 0, y - half, w, y + half)
        pins += [db.Box(0, y - half, MESH_W, y + half), db.Box(w - MESH_W, y - half, w, y + half)]
    for i in range(cols):                       # column lines, bottom edge to top edge
        x = c0 + i * p
        d.box("Metal1", x - half, 0, x + half, h)
        pins += [db.Box(x - half, 0, x + half, MESH_W), db.Box(x - half, h - MESH_W, x + half, h)]
    for b in pins:
        d.pin("Metal1", PORT, b)
    boundary(d, cell)

    s = netlist.Subckt(NAME, [PORT], comment=(
        f"{NAME} cols={cols} rows={rows} pitch_um={pitch_um}: ptap contacts and Metal1 mesh, "
        "one net; the plate is one ptap1 to the substrate (a wire in signoff's LVS)"))
    s.add(netlist.Instance("R1", "ptap1", [PORT, "sub"], tie))
    return Cell(layout=ly, top=top, subckt=s, ports={PORT: [("Metal1", b) for b in pins]},
                params={"cols": cols, "rows": rows, "pitch_um": pitch_um})
