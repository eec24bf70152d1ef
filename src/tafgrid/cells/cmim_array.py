"""cmim_array: nx x ny cap_cmim units with shared plates; ports TOP BOT.

Use in the mixer: RF coupling capacitor at Q1's base and AC-ground decoupling of Q2's base.

Units: the kit PCell cmim (SG13_dev), MIM w_um x l_um (w along x, l along y), drawn as one
variant and placed nx columns by ny rows; the MIM boxes are MIM_SPACE (MIM.b 0.6 um) apart.
Each unit: MIM between Metal5 (bottom plate, BOT, MIM.c 0.6 um past the MIM) and TopMetal1
(top plate, TOP, on Vmim cuts).

Shared plates:
- BOT: one Metal5 rectangle under every unit (the units' own Metal5 lies inside it).
- TOP: one TopMetal1 rectangle over the bounding box of the units' TopMetal1 plates; it
  bridges the 0.6 um gaps between units over the plates' full width. Its outer edges are the
  outer units' own plate edges, so it meets the MIM edges as the PCell does (MIM.e).
  TopMetal1, not TopMetal2 with TopVia2: the join's series resistance is a few mohm either way
  (TopMetal1 0.018 ohm/sq, TopMetal2 0.011 ohm/sq in the kit's sg13g2_typ.itf; at 2.4 GHz the
  skin depth, from those figures and thicknesses, is about 1.9 um, so neither metal carries its
  current through its full thickness), against the cap_cmim model's own 55 mohm a unit
  (capacitors_mod.lib, R1). TopMetal2 would add a TopVia2 level at 1.1 ohm a cut and take the
  layer the tiler's straps use. The cell draws nothing on TopMetal2.

Ports, one pin each, PIN_W (2.0 um) wide, touching the cell's edge:
- TOP on TopMetal1 at the left edge, joined to the top plate by a TopMetal1 strip.
  Below it, down to Metal3, the cell draws nothing; the bottom plate's Metal5 lies PIN_M5_SPACE
  (0.6 um, M5.f) to its right.
- BOT on Metal5 at the right edge, joined to the bottom plate by a Metal5 strip.
  Above it, up to TopMetal2, the cell draws nothing; the top plate's TopMetal1 lies at least
  TM1_SPACE (1.64 um, TM1.b) and every MIM at least MIM_TM1_SPACE (0.6 um, MIM.e) to its left.
- Both pins span the same rows: from 0.6 um (MIM.e) above the lowest MIM edge to 0.6 um below
  the highest; at ny = 1 and l_um = 3.2 that is 2.0 um.
- top_pin_um widens the TOP pin (and the cell) to the right, so that a landing over the whole pin
  holds more than one column of TopVia1 cuts: one column on 2.0 um, four on 3.8 um (TV1.a 0.42,
  TV1.b 0.42, 0.42 um of TopMetal1 around each cut). A 5 um unit's 3.8 um tall pin holds 4 cuts
  at the default and 16 at 3.8 um. The BOT pin keeps PIN_W.
So a strap on Metal3 or on TopMetal2 lands on either pin by a via stack over the pin box:
TOP from Metal3 through Metal4 and Metal5 (Via3 Via4 TopVia1), or from TopMetal2 (TopVia2);
BOT from Metal3 (Via3 Via4), or from TopMetal2 through TopMetal1 (TopVia1 TopVia2).
Nothing lies below Metal5. There is no substrate port: cap_cmim has two terminals.
Halo (tafgrid.cells.draw.HALO): above and below the array the prBoundary lies at least 0.12 um
past the Metal5 plate and 0.82 um past the TopMetal1 sheet; only the pins' metal reaches it.
The series resistance of a landing is its cuts': from TopMetal2 onto BOT, one TopVia1 and one
TopVia2 cut in a 2 x 2 um landing are 3.3 ohm; the whole pin box holds cuts for about 0.3 ohm
at the defaults.

Parameters: nx, ny whole numbers 1 to N_MAX; w_um, l_um from SIDE_MIN_UM to SIDE_MAX_UM on
the 5 nm grid; top_pin_um from 2.0 to TOP_PIN_MAX_UM on the 10 nm grid, so the pin's centre
stays on the 5 nm grid. Below 2.4 um the PCell draws one Vmim row and a 1.26 um TopMetal1 plate
(TM1.a 1.64 um); below 3.2 um a one-row pin would be under 2 um tall. At 70 um a unit is
7.36 pF, under the PCell's Cmax of 8 pF and MIM.g's 5625 um2. The array's MIM area stays
under MIM.gR (174800 um2 a chip).

Netlist: `XC<k> TOP BOT cap_cmim w=<w>u l=<l>u`, the top plate first, k = 1 + column + nx * row
from the lower-left unit.
"""
import klayout.db as db

from tafgrid import kit, netlist
from tafgrid.cells.draw import HALO, Cell, Drawer, boundary, um_text

NAME = "cmim_array"
DEFAULTS = {"nx": 2, "ny": 2, "w_um": 6.99, "l_um": 6.99, "top_pin_um": 2.0}
PORTS = ["TOP", "BOT"]
DEVICE = "cap_cmim"
PCELL = "cmim"

N_MAX = 10
SIDE_MIN_UM = 3.2
SIDE_MAX_UM = 70.0
CMAX_FF = 8000.0           # PCell parameter Cmax (cmim_maxC 8p)
MIM_AREA_MAX_UM2 = 174800.0   # MIM.gR, recommended total MIM area a chip
# cap_cmim model (capacitors_mod.lib, cmim_core): CJ = cap_carea = 1.5e-15 (cornerCAP.lib,
# typical), CJSW = 40e-18, with w and l in um as numbers
CAREA_FF_UM2 = 1.5
CPERIM_FF_UM = 0.04

MIM_SPACE = 600            # MIM.b
MIM_M5_ENC = 600           # MIM.c, as the PCell draws it
MIM_TM1_SPACE = 600        # MIM.e, TopMetal1 outside a MIM to it
TM1_SPACE = 1640           # TM1.b
PIN_M5_SPACE = 600         # M5.f (wide-line space; M5.e 0.24 for a short run)
PIN_W = 2000               # TM2.a 2.0 um: a TopMetal2 landing fits; TopVia2 0.9 + 2 x 0.5 (TV2.a, TV2.c)
PIN_H_MIN = 2000
TOP_PIN_MAX_UM = 10.0


def _check_count(v, name):
    if isinstance(v, bool) or not isinstance(v, int):
        raise ValueError(f"{name}={v!r}: must be a whole number from 1 to {N_MAX}")
    if not 1 <= v <= N_MAX:
        raise ValueError(f"{name}={v}: must be from 1 to {N_MAX}")


def _check_side(v, name):
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ValueError(f"{name}={v!r}: must be a number of um from {SIDE_MIN_UM} to {SIDE_MAX_UM}")
    if not SIDE_MIN_UM <= v <= SIDE_MAX_UM:
        raise ValueError(f"{name}={v!r}: must be from {SIDE_MIN_UM} to {SIDE_MAX_UM} um")
    try:
        kit.nm(v)
    except kit.KitError:
        raise ValueError(f"{name}={v!r}: off the {kit.GRID_NM} nm grid") from None


def check_top_pin(top_pin_um):
    """The TOP pin's width in nm."""
    if isinstance(top_pin_um, bool) or not isinstance(top_pin_um, (int, float)):
        raise ValueError(f"top_pin_um={top_pin_um!r}: must be a number of um from {PIN_W / 1000} to {TOP_PIN_MAX_UM}")
    if not PIN_W / 1000 <= top_pin_um <= TOP_PIN_MAX_UM:
        raise ValueError(f"top_pin_um={top_pin_um!r}: must be from {PIN_W / 1000} to {TOP_PIN_MAX_UM} um")
    try:
        w = kit.nm(top_pin_um)
    except kit.KitError:
        raise ValueError(f"top_pin_um={top_pin_um!r}: off the {kit.GRID_NM} nm grid") from None
    if w % (2 * kit.GRID_NM):
        raise ValueError(f"top_pin_um={top_pin_um!r}: must be a multiple of {2 * kit.GRID_NM / 1000} um")
    return w


def unit_cap_ff(w_um, l_um):
    """One unit's capacitance by the cap_cmim model: area and perimeter terms, fF."""
    return CAREA_FF_UM2 * w_um * l_um + CPERIM_FF_UM * 2 * (w_um + l_um)


def check(nx, ny, w_um, l_um):
    _check_count(nx, "nx")
    _check_count(ny, "ny")
    _check_side(w_um, "w_um")
    _check_side(l_um, "l_um")
    c = unit_cap_ff(w_um, l_um)
    if c > CMAX_FF:
        raise ValueError(f"w_um={w_um}, l_um={l_um}: a unit of {c:.0f} fF is over the PCell's Cmax {CMAX_FF:.0f} fF")
    area = nx * ny * w_um * l_um
    if area > MIM_AREA_MAX_UM2:
        raise ValueError(f"nx={nx}, ny={ny}, w_um={w_um}, l_um={l_um}: {area:.0f} um2 of MIM is over "
                         f"MIM.gR {MIM_AREA_MAX_UM2:.0f} um2 a chip")


def subckt(nx, ny, w_nm, l_nm, top_pin_nm=PIN_W):
    wide = f" top_pin_um={um_text(top_pin_nm)}" if top_pin_nm != PIN_W else ""
    s = netlist.Subckt(NAME, PORTS, comment=f"{NAME} nx={nx} ny={ny} w={um_text(w_nm)} l={um_text(l_nm)}{wide}")
    for k in range(nx * ny):
        s.add(netlist.Instance(f"C{k + 1}", DEVICE, ["TOP", "BOT"], {"w": um_text(w_nm), "l": um_text(l_nm)}))
    return s


def _unit_boxes(ly, unit):
    """MIM, Metal5 and TopMetal1 boxes of the PCell variant, in its own coordinates."""
    out = {}
    for name in ("MIM", "Metal5", "TopMetal1"):
        bb = db.Region(unit.begin_shapes_rec(kit.layer(ly, name))).bbox()
        if bb.empty():
            raise kit.KitError(f"{kit.LIBRARY}.{PCELL} drew no {name}")
        out[name] = bb
    return out


def _margin(sheet_inset):
    """Space from the outer MIM edge to the prBoundary above or below the array (draw.HALO), for a
    TopMetal1 plate whose edge lies sheet_inset nm inside the MIM edge (negative: outside)."""
    return _up(max(MIM_M5_ENC + HALO["Metal5"], HALO["TopMetal1"] - sheet_inset, HALO["MIM"]))


def _up(v):
    return -(-v // kit.GRID_NM) * kit.GRID_NM


def build(nx=DEFAULTS["nx"], ny=DEFAULTS["ny"], w_um=DEFAULTS["w_um"], l_um=DEFAULTS["l_um"],
          top_pin_um=DEFAULTS["top_pin_um"]):
    check(nx, ny, w_um, l_um)
    top_w = check_top_pin(top_pin_um)
    w, l = kit.nm(w_um), kit.nm(l_um)
    ly = kit.new_layout()
    top = ly.create_cell(NAME)
    d = Drawer(ly, top)
    unit = kit.pcell(ly, PCELL, {"w": um_text(w), "l": um_text(l)})
    u = _unit_boxes(ly, unit)
    mim = u["MIM"]
    if (mim.width(), mim.height()) != (w, l):
        raise kit.KitError(f"{kit.LIBRARY}.{PCELL} drew a {mim.width()} x {mim.height()} nm MIM for {w} x {l} nm")

    tm1 = u["TopMetal1"]
    px, py = w + MIM_SPACE, l + MIM_SPACE
    # lower-left MIM corner of unit (0, 0): left of it the TOP pin, its M5 space and the plate's
    # MIM.c; below it the plate's MIM.c and the halo of Metal5, TopMetal1 (sheet) and MIM
    x0 = top_w + PIN_M5_SPACE + MIM_M5_ENC
    y0 = _margin(tm1.bottom - mim.bottom)
    for j in range(ny):
        for i in range(nx):
            t = db.Trans(x0 + i * px - mim.left, y0 + j * py - mim.bottom)
            top.insert(db.CellInstArray(unit.cell_index(), t))

    mim_all = db.Box(x0, y0, x0 + (nx - 1) * px + w, y0 + (ny - 1) * py + l)
    plate = mim_all.enlarged(MIM_M5_ENC, MIM_M5_ENC)
    sheet = db.Box(x0 + tm1.left - mim.left, y0 + tm1.bottom - mim.bottom,
                   mim_all.right - mim.right + tm1.right, mim_all.top - mim.top + tm1.top)
    pin_y0, pin_y1 = mim_all.bottom + MIM_TM1_SPACE, mim_all.top - MIM_TM1_SPACE
    if pin_y1 - pin_y0 < PIN_H_MIN:
        raise ValueError(f"ny={ny}, l_um={l_um}: pins would be {pin_y1 - pin_y0} nm tall, under {PIN_H_MIN} nm")
    xb = _up(max(sheet.right + TM1_SPACE, mim_all.right + MIM_TM1_SPACE, plate.right))
    right = xb + PIN_W

    d.box("Metal5", plate.left, plate.bottom, plate.right, plate.top)
    d.box("Metal5", plate.left, pin_y0, right, pin_y1)           # strip to the BOT pin
    d.box("TopMetal1", sheet.left, sheet.bottom, sheet.right, sheet.top)
    d.box("TopMetal1", 0, pin_y0, sheet.right, pin_y1)           # strip from the TOP pin

    top_pin = db.Box(0, pin_y0, top_w, pin_y1)
    bot_pin = db.Box(xb, pin_y0, right, pin_y1)
    d.pin("TopMetal1", "TOP", top_pin)
    d.pin("Metal5", "BOT", bot_pin)
    boundary(d, db.Box(0, 0, right, mim_all.top + _margin(mim.top - tm1.top)))
    params = {"nx": nx, "ny": ny, "w_um": w_um, "l_um": l_um}
    if top_w != PIN_W:
        params["top_pin_um"] = top_pin_um
    return Cell(layout=ly, top=top, subckt=subckt(nx, ny, w, l, top_w),
                ports={"TOP": [("TopMetal1", top_pin)], "BOT": [("Metal5", bot_pin)]}, params=params)
