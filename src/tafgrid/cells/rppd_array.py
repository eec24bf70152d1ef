"""rppd_array: matched rppd poly resistors in one row, dummy ends, one or two groups.

Units: the kit PCell rppd (SG13_dev, KLayout), w x l, b = 0 (one straight stripe, no bends).
The architecture's "bar 0" is the parameter of Magic's rppd generator; this project draws with
the KLayout PCell instead, whose contacts are, at each end of the stripe, one Cont bar (ContBar)
across the poly head: w - 0.14 um long, 0.16 um wide, 0.2 um from the SalBlock (Rppd.c), under
a Metal1 pad w - 0.04 um wide and 0.3 um tall. The PCell draws a bar wherever w - 0.14 um is at
least CntB.a1 (0.34 um), so for every w allowed here. Its foot pad (PLUS, below the body) and
head pad (MINUS, above it) are the unit's two terminals; the substrate (bn) is VSS.

Construction (nm, 5 nm grid):
- One row of vertical units, poly 1.0 um apart (SalBlock 0.6 um apart, Sal.b 0.42), a dummy
  unit at each end whose foot and head pads run on Metal1 to the ring's left or right side.
- Groups: "A" alone, or "A" and "B" interleaved ABBA: k units a group, ABBA blocks for even k
  (both groups share one centroid in x), ABBA... then AB for odd k.
- Join within a group: "parallel" (every unit from X1 to X2) or "series": a snake through the
  group's units from left to right, X1 on the first unit, each link its own net (LX1, LX2,
  ...), X2 on the last unit; each unit turns the other way from the one before it.
- Group B is drawn turned over: where A has X1 on a unit's foot, B has B1 on the head. So A1
  and B1 sit in different channels at the same place, as do A2 and B2.
- Routing: a channel below the row (feet) and one above it (heads) hold horizontal Metal2
  tracks, one net a track, track_um wide at track_um + 0.5 um pitch. A Metal1 stub, as wide as
  the pad, runs from each pad to its track and meets it in a Via1 array. Only tracks are
  Metal2, so Metal2 never crosses Metal2; nothing is drawn on Metal3 or above.
- Track order in each channel, from the ring inwards: X2 ends, X1 ends, links (next to the
  row). End tracks span every active unit; links span the units they join.
- A closed ptap ring (guard_ring.draw, Activ 0.6 um) surrounds everything, 1 um away.
- prBoundary: the port runs, and every other shape its halo inside (draw.halo_boundary).
- Ports: A1 A2 (B1 B2) leave as their Metal2 tracks run 0.5 um past the ring, group A on the
  left edge, group B on the right (Metal2.pin, Metal2.text; a track_um square, or pin_um along the
  track from the edge); VSS is the Metal1 of the ring's bottom side, 0.6 um tall (Metal1.pin,
  Metal1.text), reached by a strap.
Netlist: XR<name> <n1> <n2> VSS rppd w=<w>u l=<l>u, n1 the unit's node nearer X1 (the kit's
resistors_mod.lib: .subckt rppd 1 2 bn); dummies XRD1, XRD2 on VSS VSS VSS.
"""
import klayout.db as db

from tafgrid import kit, netlist
from tafgrid.cells import guard_ring, hbt_rows
from tafgrid.cells.draw import Cell, Drawer, boundary, halo_boundary, length_nm, um_text

NAME = "rppd_array"
DEFAULTS = {"w_um": 1.0, "l_um": 4.0, "units": 2, "groups": 2, "join": "parallel", "track_um": 0.7, "pin_um": 0.0}
W_MIN, W_MAX = 0.5, 10.0      # um; 0.5 is the PCell's Wmin (Rppd.a)
L_MIN, L_MAX = 0.5, 50.0      # um; 0.5 is the PCell's Lmin
UNITS_MAX = 8                 # units a group
JOINS = ("series", "parallel")

POLY_GAP = 1000       # poly to poly in the row: SalBlock 0.2 um past the poly each side
PAD_IN = 20           # the PCell's Metal1 pad starts 20 nm inside the poly's side
PAD_FOOT = (-430, -130)       # foot pad y, from the body's bottom (PCell origin)
PAD_HEAD = (130, 430)         # head pad y, from the body's top
ROW_BELOW = 610       # the PCell reaches 0.61 um below its body (pSD, EXTBlock) ...
ROW_ABOVE = 610       # ... and as far above it
SAL_OVER = 200        # SalBlock past the poly's sides

TRACK_W = hbt_rows.TRACK_W
TRACK_SPACE = hbt_rows.TRACK_SPACE
TRACK_MAX = hbt_rows.TRACK_MAX
CH_MARGIN = hbt_rows.CH_MARGIN
RING_W = hbt_rows.RING_W
RING_GAP = hbt_rows.RING_GAP
EDGE = hbt_rows.EDGE


def check(w_um, l_um, units, groups, join, track_um=0.7):
    length_nm("w_um", w_um, W_MIN, W_MAX)
    length_nm("l_um", l_um, L_MIN, L_MAX)
    hbt_rows.check_count(units, "units", 1, UNITS_MAX)
    hbt_rows.check_count(groups, "groups", 1, 2)
    if join not in JOINS:
        raise ValueError(f"join={join!r}: must be 'series' or 'parallel'")
    return hbt_rows.check_width("track_um", track_um, TRACK_W, TRACK_MAX)


def order(k, groups=2):
    """'A'/'B' sequence of the active units: ABBA blocks, odd k ends with AB; 'A'*k alone."""
    if groups == 1:
        return ["A"] * k
    return list("ABBA" * (k // 2) + ("AB" if k % 2 else ""))


def ports(groups):
    return ["A1", "A2"] + (["B1", "B2"] if groups == 2 else []) + ["VSS"]


def wiring(k, groups, join):
    """[(instance name, group, net 1, net 2)] of the active units, in row order.

    Net 1 and net 2 follow the group from X1 to X2: (X1, X2) for "parallel"; for "series" the
    snake's nodes X1, LX1, ..., LX(k-1), X2, unit i joining node i-1 to node i."""
    seq = order(k, groups)
    seen = {"A": 0, "B": 0}
    out = []
    for g in seq:
        seen[g] += 1
        i = seen[g]
        if join == "parallel":
            n1, n2 = g + "1", g + "2"
        else:
            n1, n2 = (g + "1" if i == 1 else f"L{g}{i - 1}"), (g + "2" if i == k else f"L{g}{i}")
        out.append((f"R{g}{i}", g, n1, n2))
    return out


def pads(k, groups, join):
    """[(instance name, group, foot net, head net)] in row order: where each net is drawn.

    Group A: X1 on the first unit's foot; group B is turned over, X1 on its first unit's head.
    In a snake, each unit turns the other way from the one before it."""
    out = []
    for name, g, n1, n2 in wiring(k, groups, join):
        i = int(name[2:])
        up = (join == "parallel" or i % 2 == 1) != (g == "B")    # n1 on the foot
        out.append((name, g, n1, n2) if up else (name, g, n2, n1))
    return out


def subckt(w_um, l_um, units, groups, join, track_um=0.7):
    w, l = um_text(kit.nm(w_um)), um_text(kit.nm(l_um))
    wide = hbt_rows.width_text(hbt_rows.width_params(track_um))
    s = netlist.Subckt(NAME, ports(groups),
                       comment=f"{NAME} w_um={w_um} l_um={l_um} units={units} groups={groups} join={join}{wide}")
    for name, _, n1, n2 in wiring(units, groups, join):
        s.add(netlist.Instance(name, "rppd", [n1, n2, "VSS"], {"w": w, "l": l}))
    for name in ("RD1", "RD2"):
        s.add(netlist.Instance(name, "rppd", ["VSS", "VSS", "VSS"], {"w": w, "l": l}))
    return s


def channels(k, groups, join):
    """Track nets (bottom channel, top channel), each listed bottom to top.

    From the ring inwards: X2 ends, X1 ends, then links next to the row."""
    gs = ["A", "B"][:groups]
    units = pads(k, groups, join)
    feet = [f for _, _, f, _ in units]
    heads = [h for _, _, _, h in units]
    ends = [g + "2" for g in gs] + [g + "1" for g in gs]

    def inward(nets):
        return [n for n in ends if n in nets] + list(dict.fromkeys(n for n in nets if n not in ends))
    return inward(feet), inward(heads)[::-1]


def _ch_height(n, track):
    return 2 * CH_MARGIN + n * (track + TRACK_SPACE) - TRACK_SPACE


def build(w_um=DEFAULTS["w_um"], l_um=DEFAULTS["l_um"], units=DEFAULTS["units"],
          groups=DEFAULTS["groups"], join=DEFAULTS["join"], track_um=DEFAULTS["track_um"], pin_um=DEFAULTS["pin_um"]):
    track = check(w_um, l_um, units, groups, join, track_um)
    pin = hbt_rows.check_pin(pin_um, track)
    pin = track if pin is None else pin
    w, l = kit.nm(w_um), kit.nm(l_um)
    ly = kit.new_layout()
    top = ly.create_cell(NAME)
    unit = kit.pcell(ly, "rppd", {"w": um_text(w), "l": um_text(l), "b": 0})
    d = Drawer(ly, top)

    act = pads(units, groups, join)
    row = [("RD1", None, "VSS", "VSS")] + act + [("RD2", None, "VSS", "VSS")]
    bottom, upper = channels(units, groups, join)
    pitch = w + POLY_GAP

    # x: ring side, gap, the row (SalBlock to SalBlock), gap, ring side
    x0 = RING_W + RING_GAP + SAL_OVER                 # poly left of the first dummy
    xs = [x0 + i * pitch for i in range(len(row))]
    ring_r = xs[-1] + w + SAL_OVER + RING_GAP + RING_W
    # y: ring side, gap, bottom channel, row, top channel, gap, ring side
    ch0 = (RING_W + RING_GAP, RING_W + RING_GAP + _ch_height(len(bottom), track))
    y0 = ch0[1] + ROW_BELOW                           # body bottom (PCell origin)
    ch1 = (y0 + l + ROW_ABOVE, y0 + l + ROW_ABOVE + _ch_height(len(upper), track))
    ring = db.Box(0, 0, ring_r, ch1[1] + RING_GAP + RING_W)

    tracks = {}
    for (c0, _), nets in ((ch0, bottom), (ch1, upper)):
        for i, net in enumerate(nets):
            a = c0 + CH_MARGIN + i * (track + TRACK_SPACE)
            tracks[net] = (a, a + track)

    foot_y = (y0 + PAD_FOOT[0], y0 + PAD_FOOT[1])
    head_y = (y0 + l + PAD_HEAD[0], y0 + l + PAD_HEAD[1])
    span = {}       # net -> (x0, x1) of its stubs
    for x, (_, g, foot, head) in zip(xs, row):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, False, x, y0)))
        sx0, sx1 = x + PAD_IN, x + w - PAD_IN
        if g is None:   # dummy: both pads on Metal1 to the ring's nearer side
            rx = RING_W // 2 if x == xs[0] else ring_r - RING_W // 2
            for pa, pb in (foot_y, head_y):
                d.box("Metal1", rx, pa, sx0 + PAD_IN if x == xs[0] else sx1 - PAD_IN, pb)
            continue
        ta, tb = tracks[foot]
        d.box("Metal1", sx0, ta, sx1, foot_y[1])
        d.via1_array(sx0, ta, sx1, tb)
        ta, tb = tracks[head]
        d.box("Metal1", sx0, head_y[0], sx1, tb)
        d.via1_array(sx0, ta, sx1, tb)
        for n in (foot, head):
            a, b = span.get(n, (sx0, sx1))
            span[n] = (min(a, sx0), max(b, sx1))

    # tracks: ends span every active unit and run out past the ring; links join their units
    first, last = xs[1] + PAD_IN, xs[-2] + w - PAD_IN
    if pin > min(last + EDGE, ring_r + EDGE - first):
        raise ValueError(f"pin_um={pin_um}: longer than its track, {min(last + EDGE, ring_r + EDGE - first) / 1000} um")
    ports_out = {}
    for net, (a, b) in tracks.items():
        tx0, tx1 = span[net]
        if net[0] == "L":
            d.box("Metal2", tx0, a, tx1, b)
            continue
        if net[0] == "A":
            d.box("Metal2", -EDGE, a, last, b)
            pb = db.Box(-EDGE, a, -EDGE + pin, b)
        else:
            d.box("Metal2", first, a, ring_r + EDGE, b)
            pb = db.Box(ring_r + EDGE - pin, a, ring_r + EDGE, b)
        d.pin("Metal2", net, pb)
        ports_out[net] = [("Metal2", pb)]

    guard_ring.draw(d, ring, "ptap", RING_W)
    vb = db.Box(ring.left, ring.bottom, ring.right, ring.bottom + RING_W)
    d.pin("Metal1", "VSS", vb)
    ports_out["VSS"] = [("Metal1", vb)]
    boundary(d, halo_boundary(ly, top, ports_out))

    ports_sorted = {p: ports_out[p] for p in ports(groups)}
    return Cell(layout=ly, top=top, subckt=subckt(w_um, l_um, units, groups, join, track_um),
                ports=ports_sorted,
                params={"w_um": w_um, "l_um": l_um, "units": units, "groups": groups, "join": join,
                        **hbt_rows.width_params(track_um), **({"pin_um": pin_um} if pin_um else {})})
