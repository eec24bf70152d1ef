"""Drawn spans of the mixer's piece tiles against their resistance budgets.

    tafgrid spans [--out build] [--sizes designs/sizes.toml] TILE ...

Each span is solved on the tile's drawn metal and vias (tafgrid.leads, the kit's typical sheet
and via resistances). Four kinds, with the budgets of docs/cells.md ("Span budgets"):

    lead     a Q1/Q2 base, emitter or collector lead, at most 2 ohm
    return   an AC-ground return of the RF loop, at most 2 ohm
    pair     the two halves of a differential path, at most 0.5 ohm apart
    mirror   a mirror emitter resistor's two leads, at most 1 % of its resistance

A span that can't be measured (a missing GDS, a terminal not found, an open span) fails with
its name, as a span past its budget does. Exit 0 when every span of every tile holds.
"""
import math
import os
import sys
import tomllib
from dataclasses import dataclass, field

from tafgrid import leads

LEAD_OHM = 2.0
RETURN_OHM = 2.0
PAIR_OHM = 0.5
MIRROR_SHARE = 0.01
KINDS = ("lead", "return", "pair", "mirror")


class SpanError(RuntimeError):
    """A span could not be found on the drawn shapes."""


@dataclass
class Span:
    """One span's figure against its budget. For a pair, `sides` holds each half's ohm and
    `ohm` their difference; for a mirror, `value` is the resistor's own ohm."""
    tile: str
    name: str
    kind: str
    ohm: float = math.nan
    sides: tuple = ()
    value: float = math.nan
    error: str = ""

    @property
    def budget(self):
        return {"lead": LEAD_OHM, "return": RETURN_OHM, "pair": PAIR_OHM,
                "mirror": MIRROR_SHARE * self.value}[self.kind]

    @property
    def margin(self):
        return self.budget - self.ohm

    @property
    def ok(self):
        return not self.error and math.isfinite(self.ohm) and math.isfinite(self.budget) and self.ohm <= self.budget

    def row(self):
        if self.error:
            return f"  {self.name:14s} {self.kind:7s} FAIL  not measured: {self.error}"
        if self.kind == "pair":
            figure = f"|{self.sides[0]:.3f} - {self.sides[1]:.3f}| = {self.ohm:.3f}"
        elif self.kind == "mirror":
            figure = f"{self.ohm:.3f} ({100 * self.ohm / self.value:.2f} % of {self.value:.2f})"
        else:
            figure = f"{self.ohm:.3f}"
        return (f"  {self.name:14s} {self.kind:7s} {'ok  ' if self.ok else 'FAIL'}  {figure} ohm, "
                f"budget {self.budget:.3f}, margin {self.margin:+.3f}")


def judge(tile, name, kind, parts, value=math.nan):
    """A Span from measured parts: a list of ohm (lead, return, mirror: their sum) or, for a
    pair, two such lists (each half's sum)."""
    if kind not in KINDS:
        raise SpanError(f"{tile} {name}: kind {kind!r} is not one of {', '.join(KINDS)}")
    if kind == "pair":
        if len(parts) != 2:
            raise SpanError(f"{tile} {name}: a pair needs two halves, not {len(parts)}")
        sides = tuple(_sum(tile, name, half) for half in parts)
        return Span(tile, name, kind, abs(sides[0] - sides[1]), sides)
    if kind == "mirror" and not (math.isfinite(value) and value > 0):
        raise SpanError(f"{tile} {name}: a mirror needs its resistor's value, not {value}")
    return Span(tile, name, kind, _sum(tile, name, parts), value=value)


def _sum(tile, name, parts):
    if not parts:
        raise SpanError(f"{tile} {name}: no part measured")
    for ohm in parts:
        if not (isinstance(ohm, (int, float)) and math.isfinite(ohm) and ohm >= 0):
            raise SpanError(f"{tile} {name}: a part of {ohm!r} ohm")
    return float(sum(parts))


def worst(spans):
    """The span with the least margin (a span not measured first); ties keep the name order."""
    if not spans:
        raise SpanError("no span to judge")
    return min(spans, key=lambda s: (0 if s.error else 1, s.margin / s.budget if s.budget else -math.inf, s.name))


# terminals

def _port(c, name):
    found = c.pins(name, own=True)
    if len(found) != 1:
        raise leads.LeadError(f"{len(found)} top-level pins {name}, expected one")
    return found


def _device(terminal):
    return terminal.name.rsplit(" ", 1)[0]


def _expect(found, count, what):
    if len(found) != count:
        raise leads.LeadError(f"{len(found)} {what}, expected {count}")
    return found


def _other_pads(pads, own):
    """The pads of the units in `own` that are not in `own`."""
    names = {_device(t) for t in own}
    return [t for t in pads if _device(t) in names and t not in own]


def _same_devices(terminals, own):
    names = {_device(t) for t in own}
    return [t for t in terminals if _device(t) in names]


def _resistor(c, emitters, far_port, what):
    """(near, far) of an emitter resistor: the transistor's emitters to its pads, its far pads
    to a port."""
    pads = c.rppd()
    near = c.on_net(pads, emitters[0])
    if not near:
        raise leads.LeadError(f"no rppd pad on the net of {what}'s emitters")
    far = _other_pads(pads, near)
    if c.on_net(far, far_port[0]) != far:
        raise leads.LeadError(f"the far pads of {what} are not all on pin {far_port[0].name}")
    return [(emitters, near), (far, far_port)]


# spans of each tile: name -> (kind, [(A, B), ...] or ([(A, B), ...], [(A, B), ...]), value)

def gm_stage(c, sizes):
    rfin, vss = _port(c, "RFIN"), _port(c, "VSS")
    tops, bottoms = c.cmim("top"), c.cmim("bottom")
    cc_top = _expect(c.on_net(tops, rfin[0]), 1, "cmim top plates on RFIN")
    cc_bottom = [t for t in bottoms if (t.box & cc_top[0].box).area() > 0]
    cd_top = [t for t in tops if t != cc_top[0]]
    cd_bottom = _expect(c.on_net(bottoms, vss[0]), 1, "cmim bottom plates on VSS")
    bases, emitters, collectors = c.npn("base"), c.npn("emitter"), c.npn("collector")
    q1 = _expect(c.on_net(bases, cc_bottom[0]), 2, "Q1 base bars on CC's bottom plate")
    q2 = _expect(c.on_net(bases, cd_top[0]), 2, "Q2 base bars on CD's top plate")
    qt_base = _expect(c.on_net(bases, _port(c, "VBT")[0]), 2, "QT base bars on VBT")
    pads = c.rppd()
    e1 = _same_devices(emitters, q1)
    e2 = _same_devices(emitters, q2)
    re1, re2 = c.on_net(pads, e1[0]), c.on_net(pads, e2[0])
    c1 = [(_port(c, "C1"), _same_devices(collectors, q1))]
    c2 = [(_port(c, "C2"), _same_devices(collectors, q2))]
    qt_c = _same_devices(collectors, qt_base)
    tail = c.on_net(pads, qt_c[0])
    tail1, tail2 = _other_pads(pads, re1), _other_pads(pads, re2)
    if sorted(tail1 + tail2) != sorted(tail):
        raise leads.LeadError("the tail pads of Re are not the far pads of its e1 and e2 units")
    rt = _resistor(c, _same_devices(emitters, qt_base), vss, "QT")
    return {
        "q1_base": ("lead", [(rfin, cc_top), (cc_bottom, q1)]),
        "q2_base": ("lead", [(cd_top, q2)]),
        "q1_emitter": ("lead", [(e1, re1)]),
        "q2_emitter": ("lead", [(e2, re2)]),
        "q1_collector": ("lead", c1),
        "q2_collector": ("lead", c2),
        "cd_return": ("return", [(cd_bottom, vss)]),
        "emitters": ("pair", ([(e1, re1)], [(e2, re2)])),
        "collectors": ("pair", (c1, c2)),
        "tail": ("pair", ([(qt_c, tail1)], [(qt_c, tail2)])),
        "rt": ("mirror", rt, sizes["gm_stage"]["rt"]["ohm"]),
    }


def quad_stage(c, sizes):
    bases, emitters, collectors = c.npn("base"), c.npn("emitter"), c.npn("collector")
    halves = {}
    for name, nets, terms in (("emitters", ("C1", "C2"), emitters), ("outputs", ("OUTP", "OUTN"), collectors),
                              ("lo", ("LOP", "LON"), bases)):
        sides = []
        for net in nets:
            pin = _port(c, net)
            found = c.on_net(terms, pin[0])
            if len(found) != 4:
                raise leads.LeadError(f"{len(found)} quad terminals on {net}, expected 4")
            sides.append([(pin, found)])
        halves[name] = ("pair", tuple(sides))
    return halves


def load_filter(c, sizes):
    pads, vcc = c.rppd(), _port(c, "VCC")
    sides = []
    for net in ("OUTP", "OUTN"):
        pin = _port(c, net)
        out = _expect(c.on_net(pads, pin[0]), 2, f"rppd pads on {net}")
        supply = _other_pads(pads, out)
        if c.on_net(supply, vcc[0]) != supply:
            raise leads.LeadError(f"the far pads of {net}'s loads are not all on VCC")
        sides.append([(vcc, supply), (out, pin)])
    return {"loads": ("pair", tuple(sides))}


def level_shifter(c, sizes):
    pads, vcc, vss = c.rppd(), _port(c, "VCC"), _port(c, "VSS")
    emitters, collectors = c.npn("emitter"), c.npn("collector")
    follower, drop, sink = [], [], {}
    for k, net in ((1, "IFP"), (2, "IFN")):
        pin = _port(c, net)
        out = _expect(c.on_net(pads, pin[0]), 1, f"rppd pads on {net}")
        near = _other_pads(pads, out)
        qf_e = _expect(c.on_net(emitters, near[0]), 1, f"follower emitters on RS{k}")
        qs_c = _expect(c.on_net(collectors, pin[0]), 1, f"sink collectors on {net}")
        follower.append([(qf_e, near), (out, pin)])
        qf_c = _same_devices(collectors, qf_e)
        top = _expect(c.on_net(pads, qf_c[0]), 1, f"RC pads on follower {k}'s collector")
        drop.append([(vcc, _other_pads(pads, top)), (top, qf_c)])
        sink[f"re{k}"] = ("mirror", _resistor(c, _same_devices(emitters, qs_c), vss, f"QS{k}"),
                          sizes["level_shifter"]["re"]["ohm"])
    return {"followers": ("pair", tuple(follower)), "drops": ("pair", tuple(drop)), **sink}


def bias_gen(c, sizes):
    qr_e = _expect(c.npn("emitter"), 1, "npn emitters")
    return {"rer": ("mirror", _resistor(c, qr_e, _port(c, "VSS"), "QR"), sizes["bias_gen"]["reref"]["ohm"])}


# the piece tiles of the mixer; pair_tile is the compiler's test tile and holds no mixer path
TILES = {"gm_stage": gm_stage, "quad_stage": quad_stage, "load_filter": load_filter,
         "level_shifter": level_shifter, "bias_gen": bias_gen, "pair_tile": None}
# every span a tile must yield, so that a definition that loses one fails by name
NAMES = {
    "gm_stage": ["q1_base", "q2_base", "q1_emitter", "q2_emitter", "q1_collector", "q2_collector",
                 "cd_return", "emitters", "collectors", "tail", "rt"],
    "quad_stage": ["emitters", "outputs", "lo"],
    "load_filter": ["loads"],
    "level_shifter": ["followers", "drops", "re1", "re2"],
    "bias_gen": ["rer"],
    "pair_tile": [],
}


@dataclass
class Table:
    tile: str
    gds: str
    spans: list = field(default_factory=list)
    note: str = ""

    @property
    def ok(self):
        return all(s.ok for s in self.spans)

    def text(self):
        lines = [f"{self.tile} spans ({self.gds})"]
        if self.note:
            lines.append(f"  {self.note}")
        lines += [s.row() for s in self.spans]
        if self.spans:
            w = worst(self.spans)
            lines.append(f"{self.tile}: {sum(s.ok for s in self.spans)} of {len(self.spans)} spans within budget; "
                         f"least margin {w.name}" + ("" if w.error else f" {w.margin:+.3f} ohm"))
        return "\n".join(lines)


def measure(tile, gds, sizes, conductors=None):
    """The Table of one tile. `conductors` may hand in a leads.Conductors already read."""
    if tile not in TILES:
        raise SpanError(f"{tile}: not a tile with spans ({', '.join(TILES)})")
    table = Table(tile, gds)
    if TILES[tile] is None:
        table.note = "no span: the compiler's test tile, no piece of the mixer"
        return table
    try:
        c = conductors or leads.Conductors(gds, tile)
        found = TILES[tile](c, sizes)
    except (leads.LeadError, KeyError, TypeError) as exc:
        table.spans = [Span(tile, name, "lead", error=str(exc)) for name in NAMES[tile]]
        return table
    for name in NAMES[tile]:
        if name not in found:
            table.spans.append(Span(tile, name, "lead", error="its terminals were not defined"))
            continue
        kind, terms, *value = found[name]
        try:
            if kind == "pair":
                parts = [[c.resistance(a, b).ohm for a, b in half] for half in terms]
            else:
                parts = [c.resistance(a, b).ohm for a, b in terms]
            table.spans.append(judge(tile, name, kind, parts, *value))
        except (leads.LeadError, SpanError) as exc:
            table.spans.append(Span(tile, name, kind, error=str(exc)))
    extra = sorted(set(found) - set(NAMES[tile]))
    if extra:
        table.spans.append(Span(tile, extra[0], "lead", error="a span not listed in spans.NAMES"))
    return table


def load_sizes(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SpanError(f"{path}: {exc}") from exc


def main(tiles, out="build", sizes_path=os.path.join("designs", "sizes.toml")):
    try:
        sizes = load_sizes(sizes_path)
    except SpanError as exc:
        print(f"spans: {exc}", file=sys.stderr)
        return 1
    bad = 0
    for tile in tiles:
        gds = os.path.join(out, "gds", f"{tile}.gds")
        try:
            table = measure(tile, gds, sizes)
        except SpanError as exc:
            print(f"{tile}: FAIL: {exc}")
            bad += 1
            continue
        print(table.text(), flush=True)
        bad += not table.ok
    print(f"spans: {'PASS' if not bad else 'FAIL'}: {len(tiles) - bad} of {len(tiles)} tiles within budget")
    return 0 if not bad else 1
