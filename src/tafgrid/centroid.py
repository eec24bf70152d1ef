"""Common-centroid measure of an npn13G2 array, from the GDS alone.

Each npn13G2 instance of the top cell is one device. Its collector, base and emitter nets are
found by tracing Metal1, Via1 and Metal2 from the PCell's terminal pins to the port labels of
the top cell (klayout.db LayoutToNetlist). Its position is the centre of its emitter windows
(EmWind, 33/0). A group of devices (say, all whose base is on LOP) has the mean position of
its members. Two groups are common centroid when their means agree within tol_nm.
"""
from dataclasses import dataclass

import klayout.db as db

from tafgrid import kit


class CentroidError(RuntimeError):
    pass


@dataclass
class Device:
    inst: str      # position index in the top cell, as "dev<N>"
    x: float       # nm
    y: float
    c: str
    b: str
    e: str


def _read(gds, cell):
    return kit.read_gds(gds, cell, CentroidError)


def devices(gds, cell):
    """Every npn13G2 instance of `cell` with its position and the nets of C, B and E."""
    ly, top = _read(gds, cell)
    li = {n: kit.layer(ly, n) for n in ("Metal1", "Via1", "Metal2", "Metal1.text", "Metal2.text",
                                                 "Metal1.pin", "Metal2.pin")}
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    m1 = l2n.make_layer(li["Metal1"], "m1")
    v1 = l2n.make_layer(li["Via1"], "v1")
    m2 = l2n.make_layer(li["Metal2"], "m2")
    t1 = l2n.make_text_layer(li["Metal1.text"], "t1")
    t2 = l2n.make_text_layer(li["Metal2.text"], "t2")
    l2n.connect(m1)
    l2n.connect(m2)
    l2n.connect(m1, v1)
    l2n.connect(v1, m2)
    l2n.connect(m1, t1)
    l2n.connect(m2, t2)
    l2n.extract_netlist()

    def net_at(layer, layer_name, box):
        n = l2n.probe_net(layer, db.DPoint(box.center().x * ly.dbu, box.center().y * ly.dbu))
        if n is None or not n.name:
            raise CentroidError(f"{cell}: no labelled net at {box} on {layer_name}")
        return n.name

    out = []
    for k, inst in enumerate(top.each_inst()):
        sub = inst.cell
        if not sub.name.startswith("npn13G2"):
            continue
        t = inst.cplx_trans
        pins1 = [it.shape().bbox().transformed(it.trans()) for it in sub.begin_shapes_rec(li["Metal1.pin"])]
        pins2 = [it.shape().bbox().transformed(it.trans()) for it in sub.begin_shapes_rec(li["Metal2.pin"])]
        em = db.Region(sub.begin_shapes_rec(kit.layer(ly, "EmWind")))
        if len(pins1) != 2 or len(pins2) != 1 or em.is_empty():
            raise CentroidError(f"{cell}: instance {k} of {sub.name} lacks its pins or emitter windows")
        lo, hi = sorted(pins1, key=lambda b: b.bottom)   # PCell frame: base bar below collector bar
        c_box, b_box, e_box = (b.transformed(t) for b in (hi, lo, pins2[0]))
        centre = em.bbox().transformed(t).center()
        out.append(Device(inst=f"dev{k}", x=centre.x, y=centre.y,
                          c=net_at(m1, "Metal1", c_box), b=net_at(m1, "Metal1", b_box),
                          e=net_at(m2, "Metal2", e_box)))
    if not out:
        raise CentroidError(f"{cell}: no npn13G2 instance")
    return out


def mean(devs):
    if not devs:
        raise CentroidError("an empty group has no centroid")
    return (sum(d.x for d in devs) / len(devs), sum(d.y for d in devs) / len(devs))


def worst_offset(groups):
    """Largest distance (nm) of any group's centroid from the first group's; groups: name -> devices.

    Returns (distance, name of the group that is farthest)."""
    if len(groups) < 2:
        raise CentroidError("at least two groups are compared")
    names = list(groups)
    ref = mean(groups[names[0]])
    worst, who = 0.0, names[0]
    for n in names[1:]:
        cx, cy = mean(groups[n])
        dist = ((cx - ref[0]) ** 2 + (cy - ref[1]) ** 2) ** 0.5
        if dist > worst:
            worst, who = dist, n
    return worst, who


def quad_groups(devs):
    """The groups of the switching quad that must share one centroid."""
    active = [d for d in devs if not (d.c == d.b == d.e == "VSS")]

    def q(c, b, e):
        return [d for d in active if (d.c, d.b, d.e) == (c, b, e)]
    return {
        "Q3": q("OUTP", "LOP", "EA"), "Q4": q("OUTN", "LON", "EA"),
        "Q5": q("OUTP", "LON", "EB"), "Q6": q("OUTN", "LOP", "EB"),
        "Q3+Q6": q("OUTP", "LOP", "EA") + q("OUTN", "LOP", "EB"),
        "Q4+Q5": q("OUTN", "LON", "EA") + q("OUTP", "LON", "EB"),
        "OUTP": [d for d in active if d.c == "OUTP"], "OUTN": [d for d in active if d.c == "OUTN"],
        "EA": [d for d in active if d.e == "EA"], "EB": [d for d in active if d.e == "EB"],
    }


def check_quad(gds, cell="switch_quad", tol_nm=kit.GRID_NM):
    """Failures (strings) of the quad's common-centroid rule; empty when it holds."""
    devs = devices(gds, cell)
    groups = quad_groups(devs)
    fails = [f"{cell}: group {n} has no device" for n, g in groups.items() if not g]
    if fails:
        return fails
    dist, who = worst_offset(groups)
    if dist > tol_nm:
        fails.append(f"{cell}: centroid of {who} is {dist:.0f} nm from that of Q3 (limit {tol_nm} nm)")
    dummies = [d for d in devs if d.c == d.b == d.e == "VSS"]
    rows = sorted({round(d.y) for d in devs})
    for y in rows:
        row = sorted((d for d in devs if round(d.y) == y), key=lambda d: d.x)
        for end in (row[0], row[-1]):
            if end not in dummies:
                fails.append(f"{cell}: row at y={y} nm does not end in a dummy tied to VSS")
    return fails
