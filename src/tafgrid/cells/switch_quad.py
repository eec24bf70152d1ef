"""switch_quad: the Gilbert switching quad Q3 to Q6, cross-coupled, common centroid.

Nets: Q3/Q5 collectors OUTP, Q4/Q6 collectors OUTN; Q3/Q6 bases LOP, Q4/Q5 bases LON;
Q3/Q4 emitters EA, Q5/Q6 emitters EB. m devices a transistor, m rows (m even):
rows alternate  D Q3 Q4 Q5 Q6 D  and  D Q6 Q5 Q4 Q3 D, so every transistor, and every pair,
has its centroid at the array's centre. D is a dummy npn13G2 with C, B and E on VSS.
Odd rows are mirrored, so collectors of two rows share one channel.
single_row puts all 4 m devices in one row instead, D Q3 Q4 Q5 Q6 Q6 Q5 Q4 Q3 D for m = 2 and
that block twice for m = 4, so each centroid lies on the row's centre line. A bar then needs
three stub slots instead of six, so Nx=1 fits.
Substrate columns (ptap contacts on every shared p+ bar, at most sub_pitch_um apart, Metal1
to the ring) form the substrate grid; a closed ptap ring surrounds the array.
Ports: OUTP OUTN LOP LON EA EB VSS.
track_um and stub_um widen the Metal2 tracks (and their pins) and the Metal1 stubs.
"""
from tafgrid import kit, netlist
from tafgrid.cells import hbt_rows
from tafgrid.cells.hbt_rows import Dev

NAME = "switch_quad"
SUB_GRID = ("sub_pitch_um", "y")   # substrate columns: contacts at most sub_pitch_um apart along y
DEFAULTS = {"nx": 4, "m": 2, "sub_pitch_um": 2.0, "single_row": False, "track_um": 0.7, "stub_um": 0.7}
PORTS = ["OUTP", "OUTN", "LOP", "LON", "EA", "EB", "VSS"]
NETS = {  # transistor: (collector, base, emitter)
    "Q3": ("OUTP", "LOP", "EA"),
    "Q4": ("OUTN", "LON", "EA"),
    "Q5": ("OUTP", "LON", "EB"),
    "Q6": ("OUTN", "LOP", "EB"),
}
ROW_EVEN = ["Q3", "Q4", "Q5", "Q6"]
ROW_ODD = ["Q6", "Q5", "Q4", "Q3"]
# One row has one base channel. Its track next to the row couples to OUTP across the row, 0.185
# fF more than the others at nx=1 in signoff's extraction, so an emitter takes that place and
# LOP and LON sit in the middle (docs/cells.md, switch_quad in one row).
SINGLE_BASE_CHANNEL = ["EA", "LOP", "LON", "EB"]
SIDE = {"OUTP": "L", "LOP": "L", "EA": "L", "OUTN": "R", "LON": "R", "EB": "R"}


def check(nx, m, sub_pitch_um, single_row=False, track_um=0.7, stub_um=0.7):
    hbt_rows.check_nx(nx, "nx")
    hbt_rows.check_count(m, "m", 2, 4)
    if m % 2:
        raise ValueError(f"m={m}: the quad is common centroid only for an even m (2 or 4)")
    hbt_rows.check_sub_pitch(sub_pitch_um)
    if not isinstance(single_row, bool):
        raise ValueError(f"single_row={single_row!r}: must be true or false")
    return hbt_rows.check_widths(track_um, stub_um)


def subckt(nx, m, devices, single_row=False, widths=None):
    wide = hbt_rows.width_text(widths or {})
    s = netlist.Subckt(NAME, PORTS, comment=f"{NAME} nx={nx} m={m}" + (" single_row" if single_row else "") + wide)
    for d in devices:
        s.add(netlist.Instance(d.name, "npn13G2", [d.c, d.b, d.e, "VSS"], {"Nx": nx}))
    return s


def build(nx=DEFAULTS["nx"], m=DEFAULTS["m"], sub_pitch_um=DEFAULTS["sub_pitch_um"],
          single_row=DEFAULTS["single_row"], track_um=DEFAULTS["track_um"], stub_um=DEFAULTS["stub_um"]):
    track, stub = check(nx, m, sub_pitch_um, single_row, track_um, stub_um)
    widths = hbt_rows.width_params(track_um, stub_um)
    if single_row:
        return _build_single_row(nx, m, sub_pitch_um, track, stub, widths)
    rows, nd = [], 0
    for r in range(m):
        row = []
        nd += 1
        row.append(Dev(name=f"QD{nd}", c="VSS", b="VSS", e="VSS", dummy=True))
        for q in (ROW_EVEN if r % 2 == 0 else ROW_ODD):
            c, b, e = NETS[q]
            row.append(Dev(name=f"{q}{'abcd'[r]}", c=c, b=b, e=e))
        nd += 1
        row.append(Dev(name=f"QD{nd}", c="VSS", b="VSS", e="VSS", dummy=True))
        rows.append(row)
    # channel i lies below row i; even channels face bases and emitters, odd ones collectors.
    # Every base channel holds LOP EA EB LON, bottom to top. For m = 2 this gives couplings that
    # are alike under LOP<->LON with EA<->EB: LOP lies next to the ring in channel 0 and next to
    # row 1 in channel 2, LON the other way round, and each transistor has one far and one near
    # base stub (measured on signoff's extraction: docs/cells.md, switch_quad couplings).
    base_ch = ["LOP", "EA", "EB", "LON"]
    channels = [base_ch if i % 2 == 0 else ["OUTP", "OUTN"] for i in range(m + 1)]
    seen = {}
    for nets in channels:
        for n in nets:
            seen[n] = seen.get(n, 0) + 1
    joins = [n for n in ["EA", "LOP", "OUTP", "EB", "LON", "OUTN"] if seen.get(n, 0) > 1]
    built = hbt_rows.build(NAME, rows, channels, nx, kit.nm(sub_pitch_um), SIDE, joins, track, stub)
    built.subckt = subckt(nx, m, built.devices, widths=widths)
    built.params = {"nx": nx, "m": m, "sub_pitch_um": sub_pitch_um, **widths}
    return built


def _device(q, count):
    c, b, e = NETS[q]
    count[q] = count.get(q, 0) + 1
    return Dev(name=f"{q}{'abcd'[count[q] - 1]}", c=c, b=b, e=e)


def _build_single_row(nx, m, sub_pitch_um, track, stub, widths):
    count = {}
    row = [Dev(name="QD1", c="VSS", b="VSS", e="VSS", dummy=True)]
    for _ in range(m // 2):
        row += [_device(q, count) for q in ROW_EVEN + ROW_ODD]
    row.append(Dev(name="QD2", c="VSS", b="VSS", e="VSS", dummy=True))
    channels = [SINGLE_BASE_CHANNEL, ["OUTP", "OUTN"]]
    built = hbt_rows.build(NAME, [row], channels, nx, kit.nm(sub_pitch_um), SIDE, track=track, stub=stub)
    built.subckt = subckt(nx, m, built.devices, single_row=True, widths=widths)
    built.params = {"nx": nx, "m": m, "sub_pitch_um": sub_pitch_um, "single_row": True, **widths}
    return built
