"""hbt_single: one npn13G2 transistor of m parallel devices Q1 to Qm in one row, closed ptap ring."""
from tafgrid import kit, netlist
from tafgrid.cells import hbt_rows
from tafgrid.cells.hbt_rows import Dev

NAME = "hbt_single"
SUB_GRID = ("sub_pitch_um", "y")   # substrate columns: contacts at most sub_pitch_um apart along y
DEFAULTS = {"nx": 10, "m": 2, "sub_pitch_um": 2.0, "track_um": 0.7, "stub_um": 0.7, "collector_pin": "left",
            "emitter_escape": "via1", "pin_um": 0.0}
PORTS = ["C", "B", "E", "VSS"]
M_MAX = 4

# B lies next to the ring and E next to the row, as BA and EA do in hbt_pair
CHANNELS = [["B", "E"], ["C"]]
SIDE = {"C": "L", "B": "L", "E": "R"}
# "middle": C's pin at the middle of its track, so that a strap from above feeds both ends alike
COLLECTOR_PINS = {"left": "L", "middle": "M"}
# "metal2": the emitter runs on Metal2 onto E's track, which lies next to the row, and skips the
# escape's Via1 down and the track's Via1 up (one or two cuts at small nx)
EMITTER_ESCAPES = ("via1", "metal2")


def check(nx, m, sub_pitch_um, track_um=0.7, stub_um=0.7, collector_pin="left", emitter_escape="via1"):
    if collector_pin not in COLLECTOR_PINS:
        raise ValueError(f"collector_pin={collector_pin!r}: must be one of {', '.join(COLLECTOR_PINS)}")
    if emitter_escape not in EMITTER_ESCAPES:
        raise ValueError(f"emitter_escape={emitter_escape!r}: must be one of {', '.join(EMITTER_ESCAPES)}")
    hbt_rows.check_nx(nx, "nx")
    hbt_rows.check_count(m, "m", 1, M_MAX)
    hbt_rows.check_sub_pitch(sub_pitch_um)
    return hbt_rows.check_widths(track_um, stub_um)


def subckt(nx, m, devices, widths=None):
    wide = hbt_rows.width_text(widths or {})
    s = netlist.Subckt(NAME, PORTS, comment=f"{NAME} nx={nx} m={m}{wide}")
    for d in devices:
        s.add(netlist.Instance(d.name, "npn13G2", [d.c, d.b, d.e, "VSS"], {"Nx": nx}))
    return s


def build(nx=DEFAULTS["nx"], m=DEFAULTS["m"], sub_pitch_um=DEFAULTS["sub_pitch_um"],
          track_um=DEFAULTS["track_um"], stub_um=DEFAULTS["stub_um"], collector_pin=DEFAULTS["collector_pin"],
          emitter_escape=DEFAULTS["emitter_escape"], pin_um=DEFAULTS["pin_um"]):
    track, stub = check(nx, m, sub_pitch_um, track_um, stub_um, collector_pin, emitter_escape)
    pin = hbt_rows.check_pin(pin_um, track)
    row = [Dev(name=f"Q{k}", c="C", b="B", e="E") for k in range(1, m + 1)]
    side = dict(SIDE, C=COLLECTOR_PINS[collector_pin])
    built = hbt_rows.build(NAME, [row], CHANNELS, nx, kit.nm(sub_pitch_um), side, track=track, stub=stub,
                           emitter_metal2=emitter_escape == "metal2", pin=pin)
    widths = hbt_rows.width_params(track_um, stub_um)
    built.subckt = subckt(nx, m, built.devices, widths)
    built.params = {"nx": nx, "m": m, "sub_pitch_um": sub_pitch_um, **widths}
    if collector_pin != DEFAULTS["collector_pin"]:
        built.params["collector_pin"] = collector_pin
    if emitter_escape != DEFAULTS["emitter_escape"]:
        built.params["emitter_escape"] = emitter_escape
    if pin is not None:
        built.params["pin_um"] = pin_um
    return built
