"""Drawing on the 5 nm grid: boxes, labels, pins and via stacks, in kit layer names.

The metal stack, bottom to top, with the via under each metal and its rules (nm), from the
kit's DRC manual (drc/docs/main_rules.md) and DRC deck (sg13g2_maximal.drc): size (V*.a,
TV*.a), space (V*.b, TV*.b), space in an array of more than 3 x 3 cuts (V*.b1), and the
enclosure used here on every side by the metal below and above.

Halo: every shape of a cell but its pins' metal keeps HALO[layer] nm inside the cell's
prBoundary, half the layer's space or more, so that two cells side by side keep the rule.
A pin's metal may reach the prBoundary.
"""
from dataclasses import dataclass, field

import klayout.db as db

from tafgrid import kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# via joining METALS[i] and METALS[i+1]: (layer, size, space, enclosure below, enclosure above)
VIAS = [
    ("Via1", 190, 220, 50, 50),       # V1.a V1.b; 0.05 um endcap enclosure on all sides
    ("Via2", 190, 220, 50, 50),       # V2.a V2.b
    ("Via3", 190, 220, 50, 50),       # V3.a V3.b
    ("Via4", 190, 220, 50, 50),       # V4.a V4.b
    ("TopVia1", 420, 420, 100, 420),  # TV1.a TV1.b TV1.c TV1.d
    ("TopVia2", 900, 1060, 500, 500),  # TV2.a TV2.b TV2.c TV2.d
]
# space of cuts in an array of more than 3 x 3 (V1.b1 to V4.b1), in one direction
ARRAY_SPACE = {"Via1": 290, "Via2": 290, "Via3": 290, "Via4": 290}
HALO = {"Activ": 110, "pSD": 160, "nSD": 160, "NWell": 900, "nBuLay": 1600, "GatPoly": 90,
        "Cont": 90, "Metal1": 120, "Metal2": 120, "Metal3": 120, "Metal4": 120, "Metal5": 120,
        "TopMetal1": 820, "TopMetal2": 1000, "MIM": 300}
# least width of each metal (M*.a, TM1.a, TM2.a)
MIN_WIDTH = {"Metal1": 160, "Metal2": 200, "Metal3": 200, "Metal4": 200, "Metal5": 200,
             "TopMetal1": 1640, "TopMetal2": 2000}


@dataclass
class Cell:
    """A built cell: its layout, top cell, netlist, pins and the parameters it was built with.

    ports: port name -> list of pins (metal layer name, db.Box); every pin touches the cell's
    prBoundary."""
    layout: db.Layout
    top: db.Cell
    subckt: object = None
    ports: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)


def um_text(v_nm):
    """nm -> the kit's length text in um, for PCells and netlists: 1500 -> '1.5u', 1005 -> '1.005u'."""
    whole, frac = divmod(v_nm, 1000)
    return (f"{whole}.{frac:03d}".rstrip("0").rstrip(".")) + "u"


def length_nm(name, v, lo, hi):
    """A length parameter in um, checked to lie from lo to hi on the grid; returns nm."""
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ValueError(f"{name}={v!r}: must be a number from {lo} to {hi} um")
    if not lo <= v <= hi:
        raise ValueError(f"{name}={v}: must be from {lo} to {hi} um")
    try:
        return kit.nm(v)
    except kit.KitError as exc:
        raise ValueError(f"{name}={v}: {exc}") from None


def snap(v):
    return v // kit.GRID_NM * kit.GRID_NM


def metal_index(name):
    if name not in METALS:
        raise ValueError(f"'{name}' is not a metal of the stack {METALS}")
    return METALS.index(name)


class Drawer:
    def __init__(self, ly, top):
        self.ly, self.top = ly, top

    def box(self, layer, x0, y0, x1, y1):
        for v in (x0, y0, x1, y1):
            if v % kit.GRID_NM:
                raise kit.KitError(f"{layer}: coordinate {v} nm off the {kit.GRID_NM} nm grid")
        self.top.shapes(kit.layer(self.ly, layer)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y):
        self.top.shapes(kit.layer(self.ly, layer + ".text")).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, layer, name, b):
        """A port: pin shape and label at its centre, on a metal."""
        self.box(layer + ".pin", b.left, b.bottom, b.right, b.top)
        self.label(layer, name, snap(b.center().x), snap(b.center().y))

    def cuts(self, via, x0, y0, x1, y1):
        """Cuts of one via layer filling (x0..x1, y0..y1) within its enclosure."""
        i = [v[0] for v in VIAS].index(via)
        _, size, space, enc_lo, enc_hi = VIAS[i]
        enc = max(enc_lo, enc_hi)
        xs, ys = _cuts(x0, x1, size, space, enc), _cuts(y0, y1, size, space, enc)
        if len(xs) > 3 and len(ys) > 3 and via in ARRAY_SPACE:
            xs = _cuts(x0, x1, size, ARRAY_SPACE[via], enc)
        for x in xs:
            for y in ys:
                self.box(via, x, y, x + size, y + size)

    def via1_array(self, x0, y0, x1, y1):
        """Metal1 and Metal2 over the box, Via1 cuts filling it."""
        self.box("Metal1", x0, y0, x1, y1)
        self.box("Metal2", x0, y0, x1, y1)
        self.cuts("Via1", x0, y0, x1, y1)

    def stack(self, lo, hi, x0, y0, x1, y1):
        """Metal on every layer from lo to hi over the box, joined by via cuts between them."""
        a, b = metal_index(lo), metal_index(hi)
        if a > b:
            a, b = b, a
        for k in range(a, b + 1):
            self.box(METALS[k], x0, y0, x1, y1)
        for k in range(a, b):
            self.cuts(VIAS[k][0], x0, y0, x1, y1)


def _cuts(a0, a1, size, space, enc):
    span = a1 - a0 - 2 * enc
    if span < size:
        raise kit.KitError(f"via landing {a1 - a0} nm is smaller than {size + 2 * enc} nm")
    n = 1 + (span - size) // (size + space)
    used = n * size + (n - 1) * space
    start = a0 + enc + ((span - used) // 2) // kit.GRID_NM * kit.GRID_NM
    return [start + i * (size + space) for i in range(n)]


def boundary(d, box):
    d.box("prBoundary.boundary", box.left, box.bottom, box.right, box.top)


HALO_DEFAULT = 160      # layers not named in HALO (markers, device layers inside kit PCells)
NO_HALO = ("prBoundary", "TEXT")


def _pin_regions(ports):
    """{metal: db.Region of its pins}; a port's pins are a list, or one (metal, box)."""
    pins = {}
    for plist in ports.values():
        for metal, box in (plist if isinstance(plist, list) else [plist]):
            pins.setdefault(metal, db.Region()).insert(box)
    return pins


def halo_boundary(ly, top, ports):
    """The smallest box that holds every pin and keeps every other shape its HALO inside."""
    pins = _pin_regions(ports)
    out = db.Box()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        name = _layer_name(info.layer, info.datatype)
        if name is None or name.split(".")[0] in NO_HALO or "." in name:
            continue
        reg = db.Region(top.begin_shapes_rec(li))
        if name in pins:
            reg -= pins[name]
        if reg.is_empty():
            continue
        out += reg.bbox().enlarged(HALO.get(name, HALO_DEFAULT))
    for reg in pins.values():
        out += reg.bbox()
    return db.Box(snap(out.left), snap(out.bottom), -snap(-out.right), -snap(-out.top))


def _layer_name(layer, datatype):
    """Kit name of a layer: 'Metal1' for 'Metal1.drawing', 'Metal1.pin', or None."""
    if not _NAMES:
        _NAMES.update({v: (k[:-len(".drawing")] if k.endswith(".drawing") else k)
                       for k, v in kit.read_layer_map().items()})
    return _NAMES.get((layer, datatype))


_NAMES = {}


def check_halo(ly, top, ports, bound):
    """Shapes (other than pins) that come nearer the prBoundary than their HALO: text lines."""
    pins = _pin_regions(ports)
    fails = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        name = _layer_name(info.layer, info.datatype)
        if name is None or name.split(".")[0] in NO_HALO or "." in name:
            continue
        reg = db.Region(top.begin_shapes_rec(li)) - pins.get(name, db.Region())
        inner = bound.enlarged(-HALO.get(name, HALO_DEFAULT))
        out = reg - db.Region(inner)
        if not out.is_empty():
            fails.append(f"{top.name}: {name} at {out.bbox()} lies within {HALO.get(name, HALO_DEFAULT)} nm "
                         f"of the prBoundary {bound}")
    return fails
