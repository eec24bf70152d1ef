"""rf_pad: the RF bond pad with its two ESD diodes; ports PAD VCC VSS.

The pad is the kit's bondpad PCell with no metal stack: TopMetal2, the Passiv opening and the
dfpad marker only. Nothing of the cell lies under the pad, so its capacitance is TopMetal2's own
to the substrate (design-review F2: a Metal1 plate under an 80 um pad adds about 224 fF).
A TopMetal2 exit runs from the pad's right flat edge over the two diodes, and a stack from
TopMetal2 down to Metal1 stands on each diode's contact field:
- dpantenna, p+ in NWell, anode PAD, cathode VCC, in a closed ntap ring (VCC);
- dantenna, n+ on the substrate, cathode PAD, anode VSS, in a closed ptap ring (VSS).
The rings stand one above the other, dpantenna on top, 12 um right of the pad (Pad.d1R asks
11.2 um from a pad to Activ).

Diode size: ESD, not noise. Each diode takes the pad's charge to a supply rail. The kit's
default 0.78 um diodes are about 1 fF together and protect nothing; the plan's budget is 100 to
150 fF of junction in all, and designs/sizes.toml [rf_pad] gives 62.5 fF a diode. The pad's
metal comes on top of it; docs/cells.md gives the budget of both together.

Ports on the right edge: PAD on TopMetal2 (the exit), VCC on a Metal1 run from the ntap
ring, VSS on a Metal1 run from the ptap ring.
"""
import klayout.db as db

from tafgrid import kit, netlist
from tafgrid.cells import guard_ring
from tafgrid.cells.draw import Cell, Drawer, boundary, halo_boundary, length_nm, um_text

NAME = "rf_pad"
PORTS = ["PAD", "VCC", "VSS"]
DEFAULTS = {"pad_um": 80.0, "dn_w_um": 8.13, "dn_l_um": 8.13, "dp_w_um": 11.44, "dp_l_um": 11.44}

PAD_MIN_UM = 30.0           # Pad.aR
PAD_MAX_UM = 150.0          # Pad.a1
DIODE_MIN_UM = 0.78         # the PCells' least side
DIODE_MAX_UM = 100.0
PAD_TO_ACTIV = 12000        # Pad.d1R 11.2 um, and 0.8 um to spare
EXIT_INTO_PAD = 5000        # the exit overlaps the pad's flat edge by this much
RING_W = 600
RING_GAP = 1000             # diode Activ to its ring's inner Activ edge
RINGS_APART = 2000          # ntap ring to ptap ring, outer Activ edges
M1_OVER = 50                # Metal1 past the PCell's, around each diode (M1.c1)
PIN_W = 2000                # TopMetal2 least width (TM2.a); the Metal1 runs match it


def check(pad_um, dn_w_um, dn_l_um, dp_w_um, dp_l_um):
    length_nm("pad_um", pad_um, PAD_MIN_UM, PAD_MAX_UM)
    if kit.nm(pad_um) % (2 * kit.GRID_NM):
        raise ValueError(f"pad_um={pad_um!r}: must be a multiple of 0.01 um, so that the pad's "
                         f"centre lies on the {kit.GRID_NM} nm grid")
    for name, v in (("dn_w_um", dn_w_um), ("dn_l_um", dn_l_um), ("dp_w_um", dp_w_um), ("dp_l_um", dp_l_um)):
        length_nm(name, v, DIODE_MIN_UM, DIODE_MAX_UM)
    # both rings and their gap must fit beside the pad's flat edge, where the exit joins it
    flat = kit.nm(pad_um) * 0.4142
    rings = kit.nm(dn_l_um) + kit.nm(dp_l_um) + 4 * (RING_GAP + RING_W) + RINGS_APART
    if rings > flat:
        raise ValueError(f"dn_l_um={dn_l_um}, dp_l_um={dp_l_um}: the rings stand {rings / 1000:.2f} um tall, "
                         f"more than the {flat / 1000:.2f} um flat edge of a {pad_um} um pad")


def subckt(dn_w, dn_l, dp_w, dp_l):
    s = netlist.Subckt(NAME, PORTS, comment=f"{NAME} dantenna {um_text(dn_w)} x {um_text(dn_l)}, "
                                            f"dpantenna {um_text(dp_w)} x {um_text(dp_l)}")
    s.add(netlist.Instance("DP", "dpantenna", ["PAD", "VCC"], {"w": um_text(dp_w), "l": um_text(dp_l)}))
    s.add(netlist.Instance("DN", "dantenna", ["VSS", "PAD"], {"w": um_text(dn_w), "l": um_text(dn_l)}))
    return s


def _diode(ly, top, d, name, w, l, x0, y0):
    """A diode PCell with its Activ's lower-left corner at (x0, y0); returns its Metal1 box,
    grown by M1_OVER."""
    cell = kit.pcell(ly, name, {"w": um_text(w), "l": um_text(l)})
    act = db.Region(cell.begin_shapes_rec(kit.layer(ly, "Activ"))).bbox()
    if (act.width(), act.height()) != (w, l):
        raise kit.KitError(f"{kit.LIBRARY}.{name} drew a {act.width()} x {act.height()} nm Activ for {w} x {l} nm")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x0 - act.left, y0 - act.bottom)))
    m1 = db.Region(cell.begin_shapes_rec(kit.layer(ly, "Metal1"))).bbox()
    m1 = m1.moved(x0 - act.left, y0 - act.bottom).enlarged(M1_OVER, M1_OVER)
    d.box("Metal1", m1.left, m1.bottom, m1.right, m1.top)
    return m1


def build(pad_um=DEFAULTS["pad_um"], dn_w_um=DEFAULTS["dn_w_um"], dn_l_um=DEFAULTS["dn_l_um"],
          dp_w_um=DEFAULTS["dp_w_um"], dp_l_um=DEFAULTS["dp_l_um"]):
    check(pad_um, dn_w_um, dn_l_um, dp_w_um, dp_l_um)
    dn_w, dn_l, dp_w, dp_l = (kit.nm(v) for v in (dn_w_um, dn_l_um, dp_w_um, dp_l_um))
    ly = kit.new_layout()
    top = ly.create_cell(NAME)
    d = Drawer(ly, top)

    # pad, centred on the origin
    pad = kit.pcell(ly, "bondpad", {"diameter": um_text(kit.nm(pad_um)), "shape": "octagon", "stack": "nil",
                                    "topMetal": "TM2", "padType": "bondpad"})
    top.insert(db.CellInstArray(pad.cell_index(), db.Trans(0, 0)))
    pad_right = pad.bbox().right

    # rings, dpantenna's above dantenna's, centred on the pad's axis
    inset = RING_GAP + RING_W
    ring_x0 = pad_right + PAD_TO_ACTIV
    width = max(dn_w, dp_w) + 2 * inset
    height = dp_l + dn_l + 4 * inset + RINGS_APART
    y_top = height // 2 // kit.GRID_NM * kit.GRID_NM
    p_ring = db.Box(ring_x0, y_top - dp_l - 2 * inset, ring_x0 + width, y_top)
    n_ring = db.Box(ring_x0, p_ring.bottom - RINGS_APART - dn_l - 2 * inset, ring_x0 + width, p_ring.bottom - RINGS_APART)
    guard_ring.draw(d, p_ring, "ntap", RING_W)
    guard_ring.draw(d, n_ring, "ptap", RING_W)

    # diodes, centred in their rings
    cx = p_ring.center().x
    dp_m1 = _diode(ly, top, d, "dpantenna", dp_w, dp_l, _grid(cx - dp_w // 2), p_ring.bottom + inset)
    dn_m1 = _diode(ly, top, d, "dantenna", dn_w, dn_l, _grid(cx - dn_w // 2), n_ring.bottom + inset)

    # stacks to TopMetal2 on each diode
    for m1 in (dp_m1, dn_m1):
        d.stack("Metal1", "TopMetal2", m1.left, m1.bottom, m1.right, m1.top)

    # right edge from the halo of all drawn so far
    edge = halo_boundary(ly, top, {})
    right = edge.right

    # TopMetal2 exit from the pad over both stacks to the right edge
    exit_box = db.Box(pad_right - EXIT_INTO_PAD, dn_m1.bottom, right, dp_m1.top)
    d.box("TopMetal2", exit_box.left, exit_box.bottom, exit_box.right, exit_box.top)

    # pins on the right edge
    pad_pin = db.Box(right - PIN_W, exit_box.bottom, right, exit_box.top)
    vcc_y = _grid(p_ring.center().y - PIN_W // 2)
    vss_y = _grid(n_ring.center().y - PIN_W // 2)
    vcc_pin = db.Box(p_ring.right - RING_W, vcc_y, right, vcc_y + PIN_W)
    vss_pin = db.Box(n_ring.right - RING_W, vss_y, right, vss_y + PIN_W)
    for b in (vcc_pin, vss_pin):
        d.box("Metal1", b.left, b.bottom, b.right, b.top)
    d.pin("TopMetal2", "PAD", pad_pin)
    d.pin("Metal1", "VCC", vcc_pin)
    d.pin("Metal1", "VSS", vss_pin)
    ports = {"PAD": [("TopMetal2", pad_pin)], "VCC": [("Metal1", vcc_pin)], "VSS": [("Metal1", vss_pin)]}
    boundary(d, halo_boundary(ly, top, ports))
    return Cell(layout=ly, top=top, subckt=subckt(dn_w, dn_l, dp_w, dp_l), ports=ports,
                params={"pad_um": pad_um, "dn_w_um": dn_w_um, "dn_l_um": dn_l_um,
                        "dp_w_um": dp_w_um, "dp_l_um": dp_l_um})


def _grid(v):
    return v // kit.GRID_NM * kit.GRID_NM
