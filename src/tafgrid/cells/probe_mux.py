"""probe_mux: two sg13_hv transmission gates and an inverter that put IFP or IFN on PROBE."""
from dataclasses import dataclass

import klayout.db as db

from tafgrid import kit, netlist
from tafgrid.cells import guard_ring
from tafgrid.cells.draw import Cell, Drawer, boundary, halo_boundary, length_nm, um_text

NAME = "probe_mux"
DEFAULTS = {"tg_n_w_um": 2.0, "tg_p_w_um": 4.0, "l_um": 0.45, "inv_n_w_um": 1.0, "inv_p_w_um": 2.0}
PORTS = ["IFP", "IFN", "PROBE", "SEL", "VCC", "VSS"]

# Select sense, named once: SEL = 0 puts SEL_LOW on PROBE, SEL = 1 puts SEL_HIGH.
# The gate nets of the layout and of the netlist both come from it (gate_net).
SEL_LOW = "IFP"
SEL_HIGH = "IFN"

W_MIN, W_MAX = 0.3, 10.0      # um, one finger: Wmin and maxW of nmosHV and pmosHV
L_MIN, L_MAX = 0.45, 10.0     # um: Gat.a3 (3.3 V NFET; the PFET's 0.40 is smaller), maxL
MODELS = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}

RING_W = 600          # tap ring Activ
RING_GAP = 1000       # device Activ to the ring's inner edge
COL_GAP = 1000        # Activ to Activ between columns
LINE_W = 210          # Metal2 line: Via1 0.19 um and 0.01 um each side (V1.c)
M1_MIN_LEN = 430      # a strip's Metal1 at LINE_W keeps M1.d (0.09 um2) on a short finger
VIA = 190
VIA_SP = 220
VIA_SIDE = 10         # Via1 to the side of its line
VIA_END = 50          # endcap enclosure of Via1 (V1.c1)
CONT = 160
TRACK_W = 500         # channel tracks (Metal1), and the pins at their ends
TRACK_PITCH = 800     # M1.e 0.22 um between tracks wider than 0.3 um
CH_MARGIN = 500       # ring to the first and last track
PIN_LEN = 500
# ThickGateOx past the Activ, as the PCells draw it: nmosHV TGO.a across and Gat.c + TGO.c
# along the gate, pmosHV its NWell box (NW.c1) both ways
TGO_OVER = {"nmosHV": (270, 520), "pmosHV": (620, 620)}

# Gate contact, from the Activ edge outwards: poly pad, Cont 0.14 um off the Activ (Cnt.e),
# Metal1 pad with Via1 beyond the Cont
POLY_PAD = 370
CONT_IN, CONT_OUT = 140, 300
GM1_IN, GM1_OUT = 90, 590
GVIA_IN = 350
GLINE_IN = 300

# Channel between the rings, bottom to top. SELB has a track on each side of SEL: a gate stub
# from the NMOS row lands on its net's lowest track and one from the PMOS row on its highest,
# so the two stubs of one column never meet whichever gate carries SEL. SEL sits in the middle
# so that the stubs beside IFP and beside IFN leave gaps of one length.
SLOTS = ["SELB", "IF", "SEL", "PROBE", "SELB"]


@dataclass
class Mos:
    name: str
    pcell: str
    column: str        # "left", "centre", "right"
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float


def gate_net(kind, selected):
    """Gate net of a transmission gate's device: on at SEL = 0 when it passes SEL_LOW."""
    return "SELB" if (kind == "nmosHV") == (selected == SEL_LOW) else "SEL"


def devices(tg_n_w_um, tg_p_w_um, inv_n_w_um, inv_p_w_um):
    """The six devices in the reference's order; gate P passes IFP, gate N passes IFN."""
    out = []
    for tag, inp, column in (("P", "IFP", "left"), ("N", "IFN", "right")):
        out.append(Mos(f"MN{tag}", "nmosHV", column, "PROBE", gate_net("nmosHV", inp), inp, "VSS", tg_n_w_um))
        out.append(Mos(f"MP{tag}", "pmosHV", column, "PROBE", gate_net("pmosHV", inp), inp, "VCC", tg_p_w_um))
    out.append(Mos("MNI", "nmosHV", "centre", "SELB", "SEL", "VSS", "VSS", inv_n_w_um))
    out.append(Mos("MPI", "pmosHV", "centre", "SELB", "SEL", "VCC", "VCC", inv_p_w_um))
    return out


def check(tg_n_w_um, tg_p_w_um, l_um, inv_n_w_um, inv_p_w_um):
    for name, v in (("tg_n_w_um", tg_n_w_um), ("tg_p_w_um", tg_p_w_um),
                    ("inv_n_w_um", inv_n_w_um), ("inv_p_w_um", inv_p_w_um)):
        length_nm(name, v, W_MIN, W_MAX)
    length_nm("l_um", l_um, L_MIN, L_MAX)


def subckt(tg_n_w_um, tg_p_w_um, l_um, inv_n_w_um, inv_p_w_um):
    s = netlist.Subckt(NAME, PORTS, comment=(
        f"{NAME} tg_n_w_um={tg_n_w_um} tg_p_w_um={tg_p_w_um} l_um={l_um} "
        f"inv_n_w_um={inv_n_w_um} inv_p_w_um={inv_p_w_um}\n"
        f"SEL = 0 puts {SEL_LOW} on PROBE, SEL = 1 puts {SEL_HIGH}"))
    for m in devices(tg_n_w_um, tg_p_w_um, inv_n_w_um, inv_p_w_um):
        s.add(netlist.Instance(m.name, MODELS[m.pcell], [m.drain, m.gate, m.source, m.bulk],
                               {"w": um_text(kit.nm(m.w_um)), "l": um_text(kit.nm(l_um))}))
    return s


def _boxes(ly, cell, layer):
    return sorted((p.bbox() for p in db.Region(cell.begin_shapes_rec(kit.layer(ly, layer))).merged().each()),
                  key=lambda b: (b.left, b.bottom))


@dataclass
class Placed:
    mos: Mos
    act: db.Box
    gate: db.Box       # the finger's GatPoly
    source: db.Box     # Metal1 strips
    drain: db.Box


def _place(top, ly, mos, variant, x, y, mirror):
    """Instance of the variant with its Activ's lower-left corner at (x, y), mirrored in x if asked."""
    act = _boxes(ly, variant, "Activ")[0]
    gate = _boxes(ly, variant, "GatPoly")[0]
    source, drain = _boxes(ly, variant, "Metal1")
    if mirror:
        t = db.Trans(db.Trans.M90, x + act.right, y - act.bottom)
    else:
        t = db.Trans(0, False, x - act.left, y - act.bottom)
    top.insert(db.CellInstArray(variant.cell_index(), t))
    return Placed(mos, act.transformed(t), gate.transformed(t), source.transformed(t), drain.transformed(t))


def _via_column(d, x0, y0, y1):
    """Via1 cuts up a Metal2 line at x0 (LINE_W wide) between y0 and y1."""
    n = max(1, (y1 - y0 - 2 * VIA_END + VIA_SP) // (VIA + VIA_SP))
    used = n * VIA + (n - 1) * VIA_SP
    y = y0 + (y1 - y0 - used) // 2 // kit.GRID_NM * kit.GRID_NM
    for i in range(n):
        d.box("Via1", x0 + VIA_SIDE, y + i * (VIA + VIA_SP), x0 + LINE_W - VIA_SIDE, y + i * (VIA + VIA_SP) + VIA)


def _strip_line(p, strip):
    """x span of a strip's Metal2 line: flush with the strip's side away from the gate.

    A line centred on the 0.16 um strip would lie 0.205 um from the gate's line at l = 0.45 um,
    under M2.b (0.21 um); flush with the outer side it lies 0.23 um away."""
    if strip.center().x < p.gate.center().x:
        return strip.right - LINE_W, strip.right
    return strip.left, strip.left + LINE_W


def _gate_contact(d, p, upward):
    """Poly pad, Cont, Metal1 pad and Via1 beyond the Activ's top (upward) or bottom edge.
    Returns the gate line's x span and the y where its Metal2 starts."""
    cx = p.gate.center().x // kit.GRID_NM * kit.GRID_NM
    x0, x1 = cx - LINE_W // 2, cx + LINE_W // 2
    edge = p.act.top if upward else p.act.bottom

    def span(a, b):
        return (edge + a, edge + b) if upward else (edge - b, edge - a)

    y0, y1 = span(0, POLY_PAD)
    d.box("GatPoly", p.gate.left, y0, p.gate.right, y1)
    y0, y1 = span(CONT_IN, CONT_OUT)
    d.box("Cont", cx - CONT // 2, y0, cx + CONT // 2, y1)
    y0, y1 = span(GM1_IN, GM1_OUT)
    d.box("Metal1", x0, y0, x1, y1)
    y0, y1 = span(GVIA_IN, GVIA_IN + VIA)
    d.box("Via1", x0 + VIA_SIDE, y0, x1 - VIA_SIDE, y1)
    return (x0, x1), (edge + GLINE_IN if upward else edge - GLINE_IN)


def build(tg_n_w_um=DEFAULTS["tg_n_w_um"], tg_p_w_um=DEFAULTS["tg_p_w_um"], l_um=DEFAULTS["l_um"],
          inv_n_w_um=DEFAULTS["inv_n_w_um"], inv_p_w_um=DEFAULTS["inv_p_w_um"]):
    check(tg_n_w_um, tg_p_w_um, l_um, inv_n_w_um, inv_p_w_um)
    ly = kit.new_layout()
    top = ly.create_cell(NAME)
    d = Drawer(ly, top)
    l = um_text(kit.nm(l_um))
    mos = devices(tg_n_w_um, tg_p_w_um, inv_n_w_um, inv_p_w_um)
    variants = {}
    for m in mos:
        key = (m.pcell, kit.nm(m.w_um))
        if key not in variants:
            variants[key] = kit.pcell(ly, m.pcell, {"w": um_text(key[1]), "l": l, "ng": 1})

    # columns left, centre, right; the right column is the left one mirrored
    act_w = max(_boxes(ly, v, "Activ")[0].width() for v in variants.values())
    xs = {"left": RING_W + RING_GAP}
    xs["centre"] = xs["left"] + act_w + COL_GAP
    xs["right"] = xs["centre"] + act_w + COL_GAP
    ring_right = xs["right"] + act_w + RING_GAP + RING_W

    # rows: NMOS tops aligned under the channel, PMOS bottoms aligned over it
    n_w = max(kit.nm(m.w_um) for m in mos if m.pcell == "nmosHV")
    p_w = max(kit.nm(m.w_um) for m in mos if m.pcell == "pmosHV")
    n_top = RING_W + RING_GAP + n_w
    ptap = db.Box(0, 0, ring_right, n_top + RING_GAP + RING_W)
    track_y = [ptap.top + CH_MARGIN + i * TRACK_PITCH for i in range(len(SLOTS))]
    ntap_bottom = track_y[-1] + TRACK_W + CH_MARGIN
    p_bottom = ntap_bottom + RING_W + RING_GAP
    ntap = db.Box(0, ntap_bottom, ring_right, p_bottom + p_w + RING_GAP + RING_W)

    placed = []
    for m in mos:
        v = variants[(m.pcell, kit.nm(m.w_um))]
        w = kit.nm(m.w_um)
        y = n_top - w if m.pcell == "nmosHV" else p_bottom
        placed.append(_place(top, ly, m, v, xs[m.column], y, m.column == "right"))
    by = {(p.mos.pcell, p.mos.column): p for p in placed}

    # one ThickGateOx a row, so the PCells' markers merge (TGO.e 0.86 um)
    for pcell, (x_over, y_over) in TGO_OVER.items():
        row = [p for p in placed if p.mos.pcell == pcell]
        d.box("ThickGateOx", min(p.act.left for p in row) - x_over, min(p.act.bottom for p in row) - y_over,
              max(p.act.right for p in row) + x_over, max(p.act.top for p in row) + y_over)

    # Metal2 lines, each (net, x0, x1, y0, y1)
    lines = []
    for column in ("left", "centre", "right"):
        n, p = by[("nmosHV", column)], by[("pmosHV", column)]
        for strip_n, strip_p, net_n, net_p in ((n.source, p.source, n.mos.source, p.mos.source),
                                               (n.drain, p.drain, n.mos.drain, p.mos.drain)):
            if net_n == net_p:
                x0, x1 = _strip_line(n, strip_n)
                for strip in (strip_n, strip_p):
                    grow = max(0, -(-(M1_MIN_LEN - strip.height()) // (2 * kit.GRID_NM))) * kit.GRID_NM
                    d.box("Metal1", x0, strip.bottom - grow, x1, strip.top + grow)
                    _via_column(d, x0, strip.bottom, strip.top)
                lines.append((net_n, x0, x1, strip_n.bottom, strip_p.top))
                continue
            # rails: the inverter's sources run on Metal1 to their ring's outer side
            d.box("Metal1", strip_n.left, RING_W, strip_n.right, strip_n.bottom)
            d.box("Metal1", strip_p.left, strip_p.top, strip_p.right, ntap.top - RING_W)
        (gx0, gx1), gn = _gate_contact(d, n, True)
        _, gp = _gate_contact(d, p, False)
        if n.mos.gate == p.mos.gate:
            lines.append((n.mos.gate, gx0, gx1, gn, gp))
            continue
        low = SLOTS.index(n.mos.gate)
        high = len(SLOTS) - 1 - SLOTS[::-1].index(p.mos.gate)
        lines.append((n.mos.gate, gx0, gx1, gn, track_y[low] + TRACK_W))
        lines.append((p.mos.gate, gx0, gx1, track_y[high], gp))
    for net, x0, x1, y0, y1 in lines:
        d.box("Metal2", x0, y0, x1, y1)

    # tracks: SELB spans its vias; PROBE and SEL run to both edges once the edges are known
    reach = {}
    for i, net in enumerate(SLOTS):
        vy = track_y[i] + (TRACK_W - VIA) // 2
        for lnet, x0, x1, y0, y1 in lines:
            if lnet == net and y0 <= track_y[i] and y1 >= track_y[i] + TRACK_W:
                d.box("Via1", x0 + VIA_SIDE, vy, x1 - VIA_SIDE, vy + VIA)
                a, b = reach.get(i, (x0, x1))
                reach[i] = (min(a, x0), max(b, x1))
    end = VIA_END - VIA_SIDE
    for i, (a, b) in reach.items():
        if SLOTS[i] == "SELB":
            d.box("Metal1", a - end, track_y[i], b + end, track_y[i] + TRACK_W)

    guard_ring.draw(d, ptap, "ptap", RING_W)
    guard_ring.draw(d, ntap, "ntap", RING_W)
    edge = halo_boundary(ly, top, {})

    ports = {}
    for net in ("PROBE", "SEL"):
        ty = track_y[SLOTS.index(net)]
        d.box("Metal1", edge.left, ty, edge.right, ty + TRACK_W)
        ports[net] = [("Metal1", db.Box(edge.left, ty, edge.left + PIN_LEN, ty + TRACK_W)),
                      ("Metal1", db.Box(edge.right - PIN_LEN, ty, edge.right, ty + TRACK_W))]
    ty = track_y[SLOTS.index("IF")]
    for net, x0, x1, *_ in lines:
        if net == "IFP":
            d.box("Metal2", edge.left, ty, x1, ty + TRACK_W)
            ports[net] = [("Metal2", db.Box(edge.left, ty, edge.left + PIN_LEN, ty + TRACK_W))]
        elif net == "IFN":
            d.box("Metal2", x0, ty, edge.right, ty + TRACK_W)
            ports[net] = [("Metal2", db.Box(edge.right - PIN_LEN, ty, edge.right, ty + TRACK_W))]
    vss = db.Box(ptap.left, edge.bottom, ptap.right, ptap.bottom + RING_W)
    vcc = db.Box(ntap.left, ntap.top - RING_W, ntap.right, edge.top)
    d.box("Metal1", vss.left, vss.bottom, vss.right, vss.top)
    d.box("Metal1", vcc.left, vcc.bottom, vcc.right, vcc.top)
    ports["VSS"] = [("Metal1", vss)]
    ports["VCC"] = [("Metal1", vcc)]
    for net, pins in ports.items():
        for metal, b in pins:
            d.pin(metal, net, b)
    boundary(d, halo_boundary(ly, top, ports))

    params = {"tg_n_w_um": tg_n_w_um, "tg_p_w_um": tg_p_w_um, "l_um": l_um,
              "inv_n_w_um": inv_n_w_um, "inv_p_w_um": inv_p_w_um}
    return Cell(layout=ly, top=top, subckt=subckt(**params), ports={p: ports[p] for p in PORTS},
                params=params)
