"""hbt_pair: two npn13G2 transistors A and B, m separate devices a side, one row.

Order in the row: ABBA blocks for even m (common centroid in x); odd m ends with AB.
Emitters split (ports EA, EB) or shared (port E). A closed ptap ring surrounds the row.
Ports: CA CB BA BB EA EB VSS (split) or CA CB BA BB E VSS (shared).
track_um and stub_um widen the Metal2 tracks (and their pins) and the Metal1 stubs for low lead
resistance. emitter_pin "device" puts a Metal3 pad over each emitter (hbt_rows' emitter pads)
as the first pin of EA, EB or E, ahead of the track's pin at the edge; pin_um runs each port pin
that far along its track, for a strap's via stack.
"""
from tafgrid import kit, netlist
from tafgrid.cells import hbt_rows
from tafgrid.cells.hbt_rows import Dev

NAME = "hbt_pair"
SUB_GRID = ("sub_pitch_um", "y")   # substrate columns: contacts at most sub_pitch_um apart along y
DEFAULTS = {"nx": 10, "m": 2, "emitters": "split", "sub_pitch_um": 2.0, "track_um": 0.7, "stub_um": 0.7,
            "emitter_pin": "edge", "pin_um": 0.0}
EMITTER_PINS = ("edge", "device")
M_MAX = 4


def order(m):
    """'A'/'B' sequence of the row for m devices a side."""
    seq = "ABBA" * (m // 2) + ("AB" if m % 2 else "")
    return list(seq)


def ports(emitters):
    return ["CA", "CB", "BA", "BB"] + (["EA", "EB"] if emitters == "split" else ["E"]) + ["VSS"]


def check(nx, m, emitters, sub_pitch_um, track_um=0.7, stub_um=0.7, emitter_pin="edge"):
    if emitter_pin not in EMITTER_PINS:
        raise ValueError(f"emitter_pin={emitter_pin!r}: must be one of {', '.join(EMITTER_PINS)}")
    hbt_rows.check_nx(nx, "nx")
    hbt_rows.check_count(m, "m", 1, M_MAX)
    if emitters not in ("split", "shared"):
        raise ValueError(f"emitters={emitters!r}: must be 'split' or 'shared'")
    hbt_rows.check_sub_pitch(sub_pitch_um)
    return hbt_rows.check_widths(track_um, stub_um)


def subckt(nx, m, emitters, devices, widths=None):
    wide = hbt_rows.width_text(widths or {})
    s = netlist.Subckt(NAME, ports(emitters), comment=f"{NAME} nx={nx} m={m} emitters={emitters}{wide}")
    for d in devices:
        s.add(netlist.Instance(d.name, "npn13G2", [d.c, d.b, d.e, "VSS"], {"Nx": nx}))
    return s


def build(nx=DEFAULTS["nx"], m=DEFAULTS["m"], emitters=DEFAULTS["emitters"],
          sub_pitch_um=DEFAULTS["sub_pitch_um"], track_um=DEFAULTS["track_um"], stub_um=DEFAULTS["stub_um"],
          emitter_pin=DEFAULTS["emitter_pin"], pin_um=DEFAULTS["pin_um"]):
    track, stub = check(nx, m, emitters, sub_pitch_um, track_um, stub_um, emitter_pin)
    pin = hbt_rows.check_pin(pin_um, track)
    count = {"A": 0, "B": 0}
    row = []
    for side in order(m):
        count[side] += 1
        e = ("E" + side) if emitters == "split" else "E"
        row.append(Dev(name=f"Q{side}{count[side]}", c="C" + side, b="B" + side, e=e))
    emit = ["EA", "EB"] if emitters == "split" else ["E"]
    # bottom to top BA EA EB BB: C(BA,EA) = C(BB,EB) and C(BA,EB) = C(BB,EA) (adjacent and
    # second-neighbour tracks); BA, the RF input, lies next to the ring
    channels = [["BA"] + emit + ["BB"], ["CA", "CB"]]
    side = {"CA": "L", "BA": "L", "EA": "L", "E": "L", "CB": "R", "BB": "R", "EB": "R"}
    built = hbt_rows.build(NAME, [row], channels, nx, kit.nm(sub_pitch_um), side, track=track, stub=stub,
                           emitter_pads=emitter_pin == "device", pin=pin)
    widths = hbt_rows.width_params(track_um, stub_um)
    built.subckt = subckt(nx, m, emitters, built.devices, widths)
    built.params = {"nx": nx, "m": m, "emitters": emitters, "sub_pitch_um": sub_pitch_um, **widths}
    if emitter_pin != DEFAULTS["emitter_pin"]:
        built.params["emitter_pin"] = emitter_pin
    if pin is not None:
        built.params["pin_um"] = pin_um
    return built
