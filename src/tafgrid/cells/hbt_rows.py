"""Rows of npn13G2 devices with routing channels, shared by hbt_pair and switch_quad.

Construction (all lengths in nm on the 5 nm grid):
- Devices of one row share the 0.5 um p+ Activ bar of the kit PCell's substrate frame with
  their neighbours (pitch = frame width - 0.5 um); the kit's DRC deck passes this sharing.
- Rows are R0 (base bar down, collector bar up) or MX (mirrored).
- A channel lies above or below each row. It holds horizontal Metal2 tracks, one a net,
  `track` wide at `track` + 0.5 um pitch.
- Stubs are Metal1 verticals from a device bar to its track, joined to it by a Via1 array
  over their whole overlap; a stub is as wide as its slot along the bar, at most `stub`.
  An emitter leaves its Metal2 strip on Metal2 over its own base or collector bar and drops
  to Metal1 through a Via1 array before its channel, so Metal2 never crosses Metal2. With
  `emitter_metal2`, where the emitter's track is the one next to the row, the strip runs on
  Metal2, as wide as the strip, straight onto the track instead (no Via1 on the way).
- Substrate columns: Metal1 over each shared p+ bar, with one Cont every `sub_pitch`, run
  from the outer ptap ring's bottom side to its top side.
- Side verticals (Metal1) join copies of a net's track in two channels.
- The outer ptap ring (Activ, pSD, Cont, Metal1) is closed and surrounds everything.
- Ports: each named track runs on Metal2 over the ring to the cell's left or right edge and is
  labelled there on a track x track square (Metal2.pin and Metal2.text), or on a longer pin
  running inwards along the track; VSS is labelled on the ring's Metal1.
- Emitter pads (emitter_pads): a Metal3 pad over each device's emitter strip on a Via2 array,
  labelled as its emitter's port and put first among that port's pins, so that a strap on
  Metal3 lands on the emitters without the escape's Via1 and the track. Metal3 is then no
  longer free over the row.
"""
from dataclasses import dataclass, field

import klayout.db as db

from tafgrid import kit
from tafgrid.cells import guard_ring
from tafgrid.cells import draw
from tafgrid.cells.draw import Drawer

NX_MIN, NX_MAX = 1, 10

TRACK_W = 700          # Metal2 track width, default
TRACK_PITCH = 1200     # track width + 0.5 um space (M2.e 0.24)
TRACK_SPACE = TRACK_PITCH - TRACK_W
TRACK_MAX = 4000       # under M2.f's 10 um, so M2.e's 0.24 um is the space to keep
CH_MARGIN = 600        # channel edge to first track edge
STUB_W = 700           # widest Metal1 stub, default
STUB_MAX = 8000        # under M1.f's 10 um
PIN_MAX = 200000       # a port pin's length along its track; the array's length limits it first
WIDTH_STEP = 10        # widths on 10 nm, so a centred label or cut stays on the 5 nm grid
STUB_SPACE = 500       # Metal1 stub to stub / bar (M1.e 0.22)
STUB_SPACE_MIN = 250   # base stub beside the emitter escape (M1.e 0.22)
VIA = kit.nm(kit.RULES["V1.a"])          # Via1 size
VIA_SP = kit.nm(kit.RULES["V1.b"])       # Via1 space
VIA_ENC = kit.nm(kit.RULES["V1.c1"])     # metal enclosure of Via1, on every side here
BAR_W = 500            # the PCell's p+ frame width (Activ)
CNT = kit.nm(kit.RULES["Cnt.a"])         # Cont size
RING_W = 600           # outer ptap ring Activ width
RING_GAP = 1000        # space inside the outer ring to anything else
SIDE_W = 700           # side vertical width (Metal1)
EDGE = 500             # Metal2 port run past the ring's outer edge


def check_nx(nx, what="Nx"):
    if isinstance(nx, bool) or not isinstance(nx, int):
        raise ValueError(f"{what}={nx!r}: must be a whole number from {NX_MIN} to {NX_MAX}")
    if not NX_MIN <= nx <= NX_MAX:
        raise ValueError(f"{what}={nx}: npn13G2 takes {NX_MIN} to {NX_MAX} emitters")
    return nx


def check_width(name, v, lo_nm, hi_nm):
    """A track or stub width in um, from lo to hi on the 10 nm grid; returns nm."""
    w = draw.length_nm(name, v, lo_nm / 1000, hi_nm / 1000)
    if w % WIDTH_STEP:
        raise ValueError(f"{name}={v}: must be a multiple of {WIDTH_STEP / 1000} um")
    return w


def check_widths(track_um, stub_um):
    """(track, stub) in nm from the cells' track_um and stub_um."""
    return (check_width("track_um", track_um, TRACK_W, TRACK_MAX),
            check_width("stub_um", stub_um, STUB_W, STUB_MAX))


def check_pin(pin_um, track):
    """A port pin's length along its track in um, 0 for a track x track square (None), else
    from the track's width up to PIN_MAX on the 10 nm grid; returns nm or None."""
    if not isinstance(pin_um, bool) and pin_um == 0:
        return None
    pin = check_width("pin_um", pin_um, WIDTH_STEP, PIN_MAX)
    if pin < track:
        raise ValueError(f"pin_um={pin_um}: must be 0 or at least the track's {track / 1000} um")
    return pin


def width_params(track_um, stub_um=None):
    """track_um and stub_um (if given) where they differ from the defaults, for params and
    comments."""
    out = {}
    if kit.nm(track_um) != TRACK_W:
        out["track_um"] = track_um
    if stub_um is not None and kit.nm(stub_um) != STUB_W:
        out["stub_um"] = stub_um
    return out


def check_sub_pitch(sub_pitch_um):
    """The substrate columns' largest contact distance, 1.0 to 10.0 um on the grid; returns nm."""
    return draw.length_nm("sub_pitch_um", sub_pitch_um, 1.0, 10.0)


def width_text(widths):
    """' track_um=3.0 stub_um=4.0' for a netlist comment; '' at the defaults."""
    return "".join(f" {k}={v}" for k, v in widths.items())


def check_count(v, what, lo, hi):
    if isinstance(v, bool) or not isinstance(v, int):
        raise ValueError(f"{what}={v!r}: must be a whole number from {lo} to {hi}")
    if not lo <= v <= hi:
        raise ValueError(f"{what}={v}: must be from {lo} to {hi}")
    return v


@dataclass
class Dev:
    name: str          # instance name in the netlist, e.g. QA1
    c: str
    b: str
    e: str
    dummy: bool = False
    # filled by the builder
    x: int = 0         # PCell origin (first emitter centre)
    y: int = 0
    mirror: bool = False


@dataclass
class PcellGeom:
    frame: db.Box      # outer box of the p+ Activ frame
    cbar: db.Box       # collector Metal1 bar
    bbar: db.Box       # base Metal1 bar
    ebox: db.Box       # emitter Metal2 (pin) strip


@dataclass
class Built:
    layout: db.Layout
    top: db.Cell
    devices: list
    ports: dict = field(default_factory=dict)     # net -> (layer name, db.Box), or a list of them
    sub_contacts: list = field(default_factory=list)  # centres of substrate-column contacts
    ring: db.Box = None                           # outer box of the outer ring's Activ


def pcell_geom(ly, cell):
    def boxes(name):
        return [it.shape().bbox().transformed(it.trans())
                for it in cell.begin_shapes_rec(kit.layer(ly, name))]
    m1 = sorted(boxes("Metal1.pin"), key=lambda b: b.bottom)
    m2 = boxes("Metal2.pin")
    act = db.Region(cell.begin_shapes_rec(kit.layer(ly, "Activ"))).bbox()
    if len(m1) != 2 or len(m2) != 1:
        raise kit.KitError("npn13G2 PCell: expected two Metal1 pins and one Metal2 pin")
    return PcellGeom(frame=act, cbar=m1[1], bbar=m1[0], ebox=m2[0])


_snap = draw.snap


def build(name, rows, channels, nx, sub_pitch, port_side, joins=(), track=TRACK_W, stub=STUB_W,
          emitter_pads=False, emitter_metal2=False, pin=None):
    """Draw the cell.

    rows:      list (bottom to top) of lists of Dev, left to right; odd rows are mirrored (MX).
    channels:  list of len(rows)+1 net lists, bottom to top; channel i lies below row i.
    nx:        emitters a device (one PCell variant for every device).
    sub_pitch: largest distance (nm) between substrate-column contacts.
    port_side: net -> 'L' or 'R': the edge its port leaves on (first channel holding the net),
               or 'M': its pin sits at the middle of that track, for a strap from above.
    joins:     nets whose tracks in several channels are joined by a side vertical.
    track:     Metal2 track width (nm); the port pins are track x track squares.
    stub:      widest Metal1 stub (nm).
    emitter_pads: a Metal3 pad on Via2 over each emitter strip, its port's first pin.
    emitter_metal2: each emitter runs on Metal2 straight onto its track, which must be the
               track of its channel next to the row.
    pin:       length of each port pin along its track (nm), from the edge inwards or about
               the middle; None for a track x track square.
    """
    ly = kit.new_layout()
    top = ly.create_cell(name)
    npn = kit.pcell(ly, "npn13G2", {"Nx": nx})
    g = pcell_geom(ly, npn)
    d = Drawer(ly, top)

    frame_w = g.frame.width()
    pitch = frame_w - BAR_W
    ncols = max(len(r) for r in rows)
    if any(len(r) != ncols for r in rows):
        raise ValueError(f"{name}: every row must hold {ncols} devices")

    # vertical stack: channel 0, row 0, channel 1, row 1, ...
    pitch_t = track + TRACK_SPACE
    ch_h = [2 * CH_MARGIN + max(1, len(nets)) * pitch_t - TRACK_SPACE for nets in channels]
    y = 0
    ch_y = []
    row_y = []   # frame bottom of each row
    for i, h in enumerate(ch_h):
        ch_y.append((y, y + h))
        y += h
        if i < len(rows):
            row_y.append(y)
            y += g.frame.height()
    height_inner = y

    # side verticals: one column of SIDE_W each, left of the array for 'L' nets, right for 'R'
    if any(port_side[n] not in ("L", "R") for n in joins):
        raise ValueError(f"{name}: a net joined by a side vertical leaves on 'L' or 'R'")
    left_j = [n for n in joins if port_side[n] == "L"]
    right_j = [n for n in joins if port_side[n] == "R"]
    x_arr0 = RING_W + RING_GAP + len(left_j) * (SIDE_W + STUB_SPACE)
    x_arr1 = x_arr0 + (ncols - 1) * pitch + frame_w
    width_inner = x_arr1 + len(right_j) * (SIDE_W + STUB_SPACE) + RING_GAP + RING_W

    # shift so that the ring's outer box starts at (0, 0)
    y_off = RING_W + RING_GAP
    ch_y = [(a + y_off, b + y_off) for a, b in ch_y]
    row_y = [a + y_off for a in row_y]
    ring = db.Box(0, 0, width_inner, height_inner + 2 * (RING_W + RING_GAP))

    # tracks: net -> list of (channel index, y0, y1)
    tracks = {}
    for ci, nets in enumerate(channels):
        y0 = ch_y[ci][0] + CH_MARGIN
        for k, net in enumerate(nets):
            tracks.setdefault(net, []).append((ci, y0 + k * pitch_t, y0 + k * pitch_t + track))

    def track_at(net, ci):
        for c, a, b in tracks[net]:
            if c == ci:
                return a, b
        raise ValueError(f"{name}: net {net} has no track in channel {ci}")

    # place devices
    devices = []
    pads = {}
    for ri, row in enumerate(rows):
        mirror = ri % 2 == 1
        for ci, dev in enumerate(row):
            fx0 = x_arr0 + ci * pitch
            ox = fx0 - g.frame.left
            if mirror:
                oy = row_y[ri] + g.frame.top
                t = db.Trans(db.Trans.M0, ox, oy)
            else:
                oy = row_y[ri] - g.frame.bottom
                t = db.Trans(0, False, ox, oy)
            top.insert(db.CellInstArray(npn.cell_index(), t))
            dev.x, dev.y, dev.mirror = ox, oy, mirror
            devices.append(dev)

            cbar, bbar, ebox, frame = (b.transformed(t) for b in (g.cbar, g.bbar, g.ebox, g.frame))
            # channel each bar faces: R0 -> base below (channel ri), collector above (ri+1)
            ch_b, ch_c = (ri, ri + 1) if not mirror else (ri + 1, ri)
            if dev.dummy:
                _tie_dummy(d, cbar, bbar, ebox, fx0, ci == 0, frame_w)
                continue
            # stub slots: K equal slots along a bar; rows sharing a channel use different slots
            k = 3 if len(rows) == 1 else 6
            ends, mid = ((0, k - 1), k // 2) if ri % 2 == 0 else ((1, k - 2), k // 2 - 1)
            cs, bs = _slots(cbar, k, stub), _slots(bbar, k, stub)
            _bar_stubs(d, cbar, track_at(dev.c, ch_c), [cs[i] for i in ends])
            if emitter_metal2:
                _emitter_run(d, ebox, mirror, track_at(dev.e, ch_b), [track_at(n, ch_b) for n in channels[ch_b]])
            else:
                _emitter_escape(d, ebox, bbar, frame, mirror, track_at(dev.e, ch_b), bs[mid])
            _bar_stubs(d, bbar, track_at(dev.b, ch_b), [bs[i] for i in ends])
            if emitter_pads:
                d.box("Metal3", ebox.left, ebox.bottom, ebox.right, ebox.top)
                d.cuts("Via2", ebox.left, ebox.bottom, ebox.right, ebox.top)
                pads.setdefault(dev.e, []).append(ebox)

    # substrate columns over every shared p+ bar, ring bottom to ring top
    sub = []
    for k in range(ncols + 1):
        bx0 = x_arr0 + k * pitch
        d.box("Metal1", bx0, RING_W // 2, bx0 + BAR_W, ring.top - RING_W // 2)
        for ri in range(len(rows)):
            fy0, fy1 = row_y[ri], row_y[ri] + g.frame.height()
            n = max(1, -(-(fy1 - fy0 - BAR_W) // sub_pitch))
            step = _snap((fy1 - fy0 - BAR_W) // n)
            for j in range(n + 1):
                cy = fy0 + BAR_W // 2 + j * step
                d.box("Cont", bx0 + (BAR_W - CNT) // 2, cy - CNT // 2, bx0 + (BAR_W + CNT) // 2, cy + CNT // 2)
                sub.append((bx0 + BAR_W // 2, cy))

    # side verticals and track runs
    xl_side = RING_W + RING_GAP
    for net in tracks:
        side = port_side[net]
        if net in joins:
            idx = (left_j if side == "L" else right_j).index(net)
            if side == "L":
                vx0 = xl_side + idx * (SIDE_W + STUB_SPACE)
            else:
                # mirror of the left side: the first 'R' net lies outermost, as the first 'L' net does
                vx0 = x_arr1 + STUB_SPACE + (len(right_j) - 1 - idx) * (SIDE_W + STUB_SPACE)
            ys = [(a, b) for _, a, b in tracks[net]]
            d.box("Metal1", vx0, min(a for a, _ in ys), vx0 + SIDE_W, max(b for _, b in ys))
            for a, b in ys:
                d.via1_array(vx0, a, vx0 + SIDE_W, b)
        # each track spans the array; the first channel's copy runs out to the port edge
        first = min(c for c, _, _ in tracks[net])
        for c, a, b in tracks[net]:
            x0, x1 = x_arr0, x_arr1
            if net in joins:
                x0, x1 = min(x0, vx0), max(x1, vx0 + SIDE_W)
            if c == first and side != "M":
                if side == "L":
                    x0 = -EDGE
                else:
                    x1 = ring.right + EDGE
            d.box("Metal2", x0, a, x1, b)

    # outer ptap ring
    guard_ring.draw(d, ring, "ptap", RING_W)

    # ports
    pin = track if pin is None else pin
    if pin > x_arr1 - x_arr0:
        raise ValueError(f"{name}: a pin of {pin} nm is longer than the {x_arr1 - x_arr0} nm array")
    ports = {}
    for net in tracks:
        first = min(c for c, _, _ in tracks[net])
        a, b = track_at(net, first)
        if port_side[net] == "L":
            pb = db.Box(-EDGE, a, -EDGE + pin, b)
        elif port_side[net] == "M":
            mx = _snap((x_arr0 + x_arr1 - pin) // 2)
            pb = db.Box(mx, a, mx + pin, b)
        else:
            pb = db.Box(ring.right + EDGE - pin, a, ring.right + EDGE, b)
        d.box("Metal2.pin", pb.left, pb.bottom, pb.right, pb.top)
        d.label("Metal2", net, pb.center().x, pb.center().y)
        ports[net] = ("Metal2", pb)
    for net, boxes in pads.items():
        for box in boxes:
            d.pin("Metal3", net, box)
        ports[net] = [("Metal3", box) for box in boxes] + [ports[net]]
    vb = db.Box(0, 0, ring.right, RING_W)
    d.box("Metal1.pin", vb.left, vb.bottom, vb.right, vb.top)
    d.label("Metal1", "VSS", vb.center().x, vb.center().y)
    ports["VSS"] = ("Metal1", vb)

    bound = draw.halo_boundary(ly, top, ports)
    d.box("prBoundary.boundary", bound.left, bound.bottom, bound.right, bound.top)
    return Built(layout=ly, top=top, devices=devices, ports=ports, sub_contacts=sub, ring=ring)


def _slots(bar, k, stub=STUB_W):
    """k equal stub slots (x0, x1) along a bar, STUB_SPACE_MIN apart, at most stub wide."""
    w = _snap((bar.width() - (k - 1) * STUB_SPACE_MIN) // k)
    if w < VIA + 2 * VIA_ENC:
        raise ValueError(f"a bar of {bar.width()} nm is too short for {k} stubs: use a larger nx")
    pitch = w + STUB_SPACE_MIN
    sw = min(w, stub)
    return [(_snap(bar.left + i * pitch + (w - sw) // 2), _snap(bar.left + i * pitch + (w - sw) // 2) + sw)
            for i in range(k)]


def _bar_stubs(d, bar, trk, slots):
    """Metal1 stubs from a bar to its track, one a slot, joined to the track by Via1."""
    ta, tb = trk
    below = tb <= bar.bottom
    for x0, x1 in slots:
        if below:
            d.box("Metal1", x0, ta, x1, bar.top)
        else:
            d.box("Metal1", x0, bar.bottom, x1, tb)
        d.via1_array(x0, ta, x1, tb)


def _emitter_escape(d, ebox, bbar, frame, mirror, trk, slot):
    """Metal2 from the emitter strip over the base bar, Via1 down, Metal1 on to the track."""
    ta, tb = trk
    x0, x1 = slot
    pad = max(x1 - x0, VIA + 2 * VIA_ENC)
    # A wide pad stops at the frame's edge. Its Metal2 is the emitter's, so it must keep
    # CH_MARGIN from the channel's nearest track, which may be another net.
    room = bbar.bottom - STUB_SPACE - frame.bottom if not mirror else frame.top - bbar.top - STUB_SPACE
    pad_h = min(pad, room)
    if not mirror:     # base bar below the emitter, channel below
        vy1 = bbar.bottom - STUB_SPACE
        vy0 = vy1 - pad_h
        d.box("Metal2", x0, vy0, x1, ebox.bottom + 10)
        d.via1_array(x0, vy0, x1, vy1)
        d.box("Metal1", x0, ta, x1, vy1)
    else:              # mirrored: base bar above, channel above
        vy0 = bbar.top + STUB_SPACE
        vy1 = vy0 + pad_h
        d.box("Metal2", x0, ebox.top - 10, x1, vy1)
        d.via1_array(x0, vy0, x1, vy1)
        d.box("Metal1", x0, vy0, x1, tb)
    d.via1_array(x0, ta, x1, tb)


def _emitter_run(d, ebox, mirror, trk, channel):
    """Metal2 from the emitter strip, as wide as it, straight onto its track. No other track may
    lie between, since Metal2 never crosses Metal2."""
    ta, tb = trk
    nearest = max(channel) if not mirror else min(channel)
    if trk != nearest:
        raise ValueError("emitter_metal2: the emitter's track is not the one next to the row")
    if not mirror:
        d.box("Metal2", ebox.left, ta, ebox.right, ebox.bottom + 10)
    else:
        d.box("Metal2", ebox.left, ebox.top - 10, ebox.right, tb)


def _tie_dummy(d, cbar, bbar, ebox, fx0, left_end, frame_w):
    """Collector, base and emitter of a dummy joined to the substrate column at the row's end."""
    if left_end:
        bx0, bx1 = fx0, fx0 + BAR_W
        d.box("Metal1", bx0, cbar.bottom, cbar.left + 10, cbar.top)
        d.box("Metal1", bx0, bbar.bottom, bbar.left + 10, bbar.top)
        d.box("Metal2", bx0, ebox.bottom, ebox.left + 10, ebox.top)
    else:
        bx0, bx1 = fx0 + frame_w - BAR_W, fx0 + frame_w
        d.box("Metal1", cbar.right - 10, cbar.bottom, bx1, cbar.top)
        d.box("Metal1", bbar.right - 10, bbar.bottom, bx1, bbar.top)
        d.box("Metal2", ebox.right - 10, ebox.bottom, bx1, ebox.top)
    # Via1 from the emitter run onto the column's Metal1 (the column is BAR_W wide)
    ey0 = _snap(ebox.center().y) - 150
    d.box("Metal1", bx0, ey0 - VIA_ENC, bx1, ey0 + VIA + VIA_ENC)
    xs = bx0 + (BAR_W - VIA) // 2 // kit.GRID_NM * kit.GRID_NM
    d.box("Via1", xs, ey0, xs + VIA, ey0 + VIA)
