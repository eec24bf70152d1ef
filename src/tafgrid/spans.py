"""Drawn spans of the mixer's piece tiles against their resistance budgets.

    tafgrid spans [--out build] [--sizes designs/sizes.toml] TILE ...

Each span is solved on the tile's drawn metal and vias (tafgrid.leads) at both interconnect
corners: typ (the kit's ITF) and high (the high-end variant of the kit's Magic extraction
rules). Five kinds:

    lead     a Q1/Q2 base, emitter or collector lead, at most 2 ohm
    return   an AC-ground return of the RF loop, at most 2 ohm
    pair     the two halves of a differential path, at most 0.5 ohm apart
    mirror   a mirror emitter resistor's two leads, at most 1 % of its resistance
    series   a capacitor on a signal or AC-ground node, plate to plate through the ports or
             device terminals it serves, at most 2 ohm

The budgets and their derivation are in docs/cells.md ("Span budgets"). A span that can't be
measured (a missing GDS, a terminal not found, an open span) fails with its name, as a span past
its budget does. Exit 0 when every span of every tile holds.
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
SERIES_OHM = 2.0
KINDS = ("lead", "return", "pair", "mirror", "series")
CORNERS = ("typ", "high")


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
                "mirror": MIRROR_SHARE * self.value, "series": SERIES_OHM}[self.kind]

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
    """The span with the least margin as a share of its budget (a span not measured first);
    ties go to the first name in alphabetical order."""
    if not spans:
        raise SpanError("no span to judge")
    return min(spans, key=lambda s: (0 if s.error else 1, s.margin / s.budget if s.budget else -math.inf, s.name))


# terminals

def port(c, name):
    found = c.pins(name, own=True)
    if len(found) != 1:
        raise leads.LeadError(f"{len(found)} top-level pins {name}, expected one")
    return found


def device(terminal):
    return terminal.name.rsplit(" ", 1)[0]


def expect(found, count, what):
    if len(found) != count:
        raise leads.LeadError(f"{len(found)} {what}, expected {count}")
    return found


def other_pads(pads, own):
    """The pads of the units in `own` that are not in `own`."""
    names = {device(t) for t in own}
    return [t for t in pads if device(t) in names and t not in own]


def same_devices(terminals, own):
    names = {device(t) for t in own}
    return [t for t in terminals if device(t) in names]


def resistor(c, emitters, far_port, what):
    """(near, far) of an emitter resistor: the transistor's emitters to its pads, its far pads
    to a port."""
    pads = c.rppd()
    near = c.on_net(pads, emitters[0])
    if not near:
        raise leads.LeadError(f"no rppd pad on the net of {what}'s emitters")
    far = other_pads(pads, near)
    if c.on_net(far, far_port[0]) != far:
        raise leads.LeadError(f"the far pads of {what} are not all on pin {far_port[0].name}")
    return [(emitters, near), (far, far_port)]


def capacitor(c, top_side, bottom_side, what):
    """The series path of the one cmim whose top plate lies on the net of top_side and whose
    bottom plate lies on the net of bottom_side: [(top_side, top plate), (bottom plate, bottom_side)]."""
    tops = c.on_net(c.cmim("top"), top_side[0])
    pairs = [(t, b) for t in tops for b in c.cmim("bottom") if (t.box & b.box).area() > 0]
    pairs = [(t, b) for t, b in pairs if c.on_net([b], bottom_side[0])]
    expect(pairs, 1, f"cmim {what}")
    top, bottom = pairs[0]
    return [(top_side, [top]), ([bottom], bottom_side)]


def capacitors(c, served):
    """{span: finder} of a tile's capacitors served by ports: {name: (top port, bottom port)}."""
    return {name: (lambda f, a=a, b=b, name=name: capacitor(c, port(c, a), port(c, b), f"{name.upper()} ({a} to {b})"))
            for name, (a, b) in served.items()}


class Found:
    """Terminal sets of a tile, each found on first use by its finder (a function of this
    object); a finder that fails raises again at every use, so that only the spans using it fail."""

    def __init__(self, **finders):
        self._finders, self._done = finders, {}

    def __getattr__(self, name):
        if name.startswith("_") or name not in self._finders:
            raise AttributeError(name)
        if name not in self._done:
            try:
                self._done[name] = (self._finders[name](self), None)
            except leads.LeadError as exc:
                self._done[name] = (None, str(exc))
        value, error = self._done[name]
        if error:
            raise leads.LeadError(error)
        return value


# spans of each tile: name -> (kind, a function giving [(A, B), ...], or for a pair the two
# halves ([(A, B), ...], [(A, B), ...]), and a mirror's resistor value)

def gm_stage(c, sizes):
    def caps(f):
        """(CC's top plate, CD's), told apart by size, so that neither hangs on a port's label."""
        cc, cd = sizes["gm_stage"]["cc"]["side_um"], sizes["gm_stage"]["cd"]["side_um"]
        if cc == cd:
            raise leads.LeadError("CC and CD have one size and can't be told apart")
        small, large = sorted(expect(f.tops, 2, "cmim top plates (CC and CD)"), key=lambda t: t.box.area())
        return ([small], [large]) if cc < cd else ([large], [small])

    def tail(f):
        pads = f.pads
        on_tail = c.on_net(pads, f.qt_c[0])
        halves = other_pads(pads, f.re1), other_pads(pads, f.re2)
        if not on_tail or sorted(halves[0] + halves[1]) != sorted(on_tail):
            raise leads.LeadError("the rppd pads on QT's collector are not the far pads of Re's e1 and e2 units")
        return halves

    f = Found(
        rfin=lambda f: port(c, "RFIN"), vss=lambda f: port(c, "VSS"), vbt=lambda f: port(c, "VBT"),
        tops=lambda f: c.cmim("top"), bottoms=lambda f: c.cmim("bottom"), pads=lambda f: c.rppd(),
        bases=lambda f: c.npn("base"), emitters=lambda f: c.npn("emitter"), collectors=lambda f: c.npn("collector"),
        cc_top=lambda f: f.caps[0], cd_top=lambda f: f.caps[1], caps=caps,
        cc_bottom=lambda f: expect([t for t in f.bottoms if (t.box & f.cc_top[0].box).area() > 0], 1,
                                    "cmim bottom plates under CC's top plate"),
        cd_bottom=lambda f: expect([t for t in f.bottoms if (t.box & f.cd_top[0].box).area() > 0], 1,
                                    "cmim bottom plates under CD's top plate"),
        q1=lambda f: expect(c.on_net(f.bases, f.cc_bottom[0]), 2, "Q1 base bars on CC's bottom plate"),
        q2=lambda f: expect(c.on_net(f.bases, f.cd_top[0]), 2, "Q2 base bars on CD's top plate"),
        qt=lambda f: expect(c.on_net(f.bases, f.vbt[0]), 2, "QT base bars on VBT"),
        e1=lambda f: same_devices(f.emitters, f.q1), e2=lambda f: same_devices(f.emitters, f.q2),
        re1=lambda f: expect(c.on_net(f.pads, f.e1[0]), 4, "rppd pads on Q1's emitters"),
        re2=lambda f: expect(c.on_net(f.pads, f.e2[0]), 4, "rppd pads on Q2's emitters"),
        c1=lambda f: [(port(c, "C1"), same_devices(f.collectors, f.q1))],
        c2=lambda f: [(port(c, "C2"), same_devices(f.collectors, f.q2))],
        qt_c=lambda f: same_devices(f.collectors, f.qt), tail=tail,
        rt=lambda f: resistor(c, same_devices(f.emitters, f.qt), f.vss, "QT"))
    return {
        "q1_base": ("lead", lambda: [(f.rfin, f.cc_top), (f.cc_bottom, f.q1)]),
        "q2_base": ("lead", lambda: [(f.cd_top, f.q2)]),
        "q1_emitter": ("lead", lambda: [(f.e1, f.re1)]),
        "q2_emitter": ("lead", lambda: [(f.e2, f.re2)]),
        "q1_collector": ("lead", lambda: f.c1),
        "q2_collector": ("lead", lambda: f.c2),
        "cd_return": ("return", lambda: [(f.cd_bottom, f.vss)]),
        "emitters": ("pair", lambda: ([(f.e1, f.re1)], [(f.e2, f.re2)])),
        "collectors": ("pair", lambda: (f.c1, f.c2)),
        "tail": ("pair", lambda: ([(f.qt_c, f.tail[0])], [(f.qt_c, f.tail[1])])),
        "rt": ("mirror", lambda: f.rt, lambda: sizes["gm_stage"]["rt"]["ohm"]),
        "cc": ("series", lambda: [(f.rfin, f.cc_top), (f.cc_bottom, f.q1)]),
        "cd": ("series", lambda: [(f.q2, f.cd_top), (f.cd_bottom, f.vss)]),
    }


def quad_stage(c, sizes):
    def half(net, kind):
        def find(f):
            pin = port(c, net)
            found = c.on_net(c.npn(kind), pin[0])
            if len(found) != 4:
                raise leads.LeadError(f"{len(found)} quad {kind} terminals on {net}, expected 4")
            return [(pin, found)]
        return find

    def clo(f):
        """CLO from the LO bias node vlo (every rppd pad on its top plate's net) to VSS."""
        top = expect(c.cmim("top"), 1, "cmim top plates (CLO)")
        bottom = expect([b for b in c.cmim("bottom") if (b.box & top[0].box).area() > 0], 1,
                        "cmim bottom plates under CLO")
        served = c.on_net(c.rppd(), top[0])
        if not served:
            raise leads.LeadError("no rppd pad on CLO's top plate")
        return [(served, top), (bottom, port(c, "VSS"))]

    f = Found(c1=half("C1", "emitter"), c2=half("C2", "emitter"), outp=half("OUTP", "collector"),
              outn=half("OUTN", "collector"), lop=half("LOP", "base"), lon=half("LON", "base"), clo=clo)
    return {"emitters": ("pair", lambda: (f.c1, f.c2)), "outputs": ("pair", lambda: (f.outp, f.outn)),
            "lo": ("pair", lambda: (f.lop, f.lon)), "clo": ("series", lambda: f.clo)}


def load_filter(c, sizes):
    def load(net):
        def find(f):
            pads, vcc, pin = c.rppd(), port(c, "VCC"), port(c, net)
            out = expect(c.on_net(pads, pin[0]), 2, f"rppd pads on {net}")
            supply = other_pads(pads, out)
            if not supply or c.on_net(supply, vcc[0]) != supply:
                raise leads.LeadError(f"the far pads of {net}'s loads are not all on VCC")
            return [(vcc, supply), (out, pin)]
        return find

    f = Found(outp=load("OUTP"), outn=load("OUTN"),
              **capacitors(c, {"cf1": ("OUTP", "OUTN"), "cf2": ("OUTN", "OUTP"), "cm1": ("OUTP", "VCC"),
                               "cm2": ("OUTN", "VCC")}))
    return {"loads": ("pair", lambda: (f.outp, f.outn)), "cf1": ("series", lambda: f.cf1),
            "cf2": ("series", lambda: f.cf2), "cm1": ("series", lambda: f.cm1), "cm2": ("series", lambda: f.cm2)}


def rs_and_rk(c, k, net):
    """level_shifter's (RS pad, RK pad) on IF port `net`, told apart by what their far pads
    reach: a follower's emitter beyond RS, a sink's collector beyond RK. Either one tells the two
    apart, so an open far end fails only its own side's spans."""
    pads = c.rppd()
    on_pin = expect(c.on_net(pads, port(c, net)[0]), 2, f"rppd pads on {net} (RS{k} and RK{k})")
    beyond = {kind: [t for t in on_pin if c.on_net(c.npn(kind), other_pads(pads, [t])[0])]
              for kind in ("emitter", "collector")}
    rs, rk = beyond["emitter"], beyond["collector"]
    if len(rs) > 1 or len(rk) > 1 or any(t in rk for t in rs) or not (rs or rk):
        raise leads.LeadError(f"RS{k} and RK{k} can't be told apart on {net}: far pads on "
                              f"{len(rs)} follower emitters and {len(rk)} sink collectors")
    rs = rs or [t for t in on_pin if t not in rk]
    return rs, [t for t in on_pin if t not in rs]


def level_shifter(c, sizes):
    def follower(k, net):
        def find(f):
            pads, collectors = c.rppd(), c.npn("collector")
            out = getattr(f, f"{net.lower()}_ends")[0]
            near = other_pads(pads, out)
            qf_e = expect(c.on_net(c.npn("emitter"), near[0]), 1, f"follower emitters on RS{k}")
            qf_c = same_devices(collectors, qf_e)
            top = expect(c.on_net(pads, qf_c[0]), 1, f"RC pads on follower {k}'s collector")
            return {"follower": [(qf_e, near), (out, port(c, net))],
                    "drop": [(port(c, "VCC"), other_pads(pads, top)), (top, qf_c)]}
        return find

    def sink(k, net):
        """The sink's collector, found through RK from the IF pin, and RE's leads."""
        def find(f):
            own = getattr(f, f"{net.lower()}_ends")[1]
            far = other_pads(c.rppd(), own)
            if not far:
                raise leads.LeadError(f"no far pad of RK{k}")
            qs_c = expect(c.on_net(c.npn("collector"), far[0]), 1, f"sink collectors on RK{k}'s far pad")
            return {"drop": [(port(c, net), own), (far, qs_c)],
                    "sink": resistor(c, same_devices(c.npn("emitter"), qs_c), port(c, "VSS"), f"QS{k}")}
        return find

    f = Found(ifp_ends=lambda f: rs_and_rk(c, 1, "IFP"), ifn_ends=lambda f: rs_and_rk(c, 2, "IFN"),
              ifp=follower(1, "IFP"), ifn=follower(2, "IFN"), ifp_sink=sink(1, "IFP"), ifn_sink=sink(2, "IFN"),
              **capacitors(c, {"cp1": ("IFP", "IFN"), "cp2": ("IFN", "IFP")}))
    re = lambda: sizes["level_shifter"]["re"]["ohm"]  # noqa: E731
    return {"followers": ("pair", lambda: (f.ifp["follower"], f.ifn["follower"])),
            "drops": ("pair", lambda: (f.ifp["drop"], f.ifn["drop"])),
            "sink_drops": ("pair", lambda: (f.ifp_sink["drop"], f.ifn_sink["drop"])),
            "re1": ("mirror", lambda: f.ifp_sink["sink"], re), "re2": ("mirror", lambda: f.ifn_sink["sink"], re),
            "cp1": ("series", lambda: f.cp1), "cp2": ("series", lambda: f.cp2)}


def bias_gen(c, sizes):
    f = Found(rer=lambda f: resistor(c, expect(c.npn("emitter"), 1, "npn emitters"), port(c, "VSS"), "QR"),
              **capacitors(c, {"cvbrf": ("VBRF", "VSS"), "cvbt": ("VBT", "VSS"), "cvbs": ("VBS", "VSS")}))
    return {"rer": ("mirror", lambda: f.rer, lambda: sizes["bias_gen"]["reref"]["ohm"]),
            "cvbrf": ("series", lambda: f.cvbrf), "cvbt": ("series", lambda: f.cvbt), "cvbs": ("series", lambda: f.cvbs)}


# the piece tiles of the mixer; pair_tile is the compiler's test tile and holds no mixer path
TILES = {"gm_stage": gm_stage, "quad_stage": quad_stage, "load_filter": load_filter,
         "level_shifter": level_shifter, "bias_gen": bias_gen, "pair_tile": None}
# every span a tile must yield, with its kind, so that a definition that loses one fails by name
NAMES = {
    "gm_stage": {"q1_base": "lead", "q2_base": "lead", "q1_emitter": "lead", "q2_emitter": "lead",
                 "q1_collector": "lead", "q2_collector": "lead", "cd_return": "return", "emitters": "pair",
                 "collectors": "pair", "tail": "pair", "rt": "mirror", "cc": "series", "cd": "series"},
    "quad_stage": {"emitters": "pair", "outputs": "pair", "lo": "pair", "clo": "series"},
    "load_filter": {"loads": "pair", "cf1": "series", "cf2": "series", "cm1": "series", "cm2": "series"},
    "level_shifter": {"followers": "pair", "drops": "pair", "sink_drops": "pair", "re1": "mirror", "re2": "mirror",
                      "cp1": "series", "cp2": "series"},
    "bias_gen": {"rer": "mirror", "cvbrf": "series", "cvbt": "series", "cvbs": "series"},
    "pair_tile": {},
}


def terminals(tile, conductors, sizes):
    """{span: (kind, parts[, value])} of a piece tile, found on its shapes: parts are [(A, B), ...]
    of terminal sets, or for a pair the two halves. A span that can't be found raises
    leads.LeadError, with its name."""
    out = {}
    for name, (kind, terms, *value) in TILES[tile](conductors, sizes).items():
        try:
            out[name] = (kind, terms(), *[v() for v in value])
        except leads.LeadError as exc:
            raise leads.LeadError(f"{tile} {name}: {exc}") from None
    return out


@dataclass
class Table:
    tile: str
    gds: str
    spans: list = field(default_factory=list)
    note: str = ""
    wires: str = "typ"

    @property
    def ok(self):
        return all(s.ok for s in self.spans)

    def text(self):
        lines = [f"{self.tile} spans at {self.wires} interconnect ({self.gds})"]
        if self.note:
            lines.append(f"  {self.note}")
        lines += [s.row() for s in self.spans]
        if self.spans:
            w = worst(self.spans)
            least = "" if w.error else f" {w.margin:+.3f} ohm, {100 * w.margin / w.budget:.0f} % of its budget"
            lines.append(f"{self.tile} at {self.wires}: {sum(s.ok for s in self.spans)} of {len(self.spans)} spans within budget; "
                         f"least margin {w.name}{least}")
        return "\n".join(lines)


def measure(tile, gds, sizes, conductors=None, wires="typ"):
    """The Table of one tile at an interconnect corner. `conductors` may hand in a
    leads.Conductors already read."""
    if tile not in TILES:
        raise SpanError(f"{tile}: not a tile with spans ({', '.join(TILES)})")
    table = Table(tile, gds, wires=wires)
    if TILES[tile] is None:
        table.note = "no span: the compiler's test tile, no piece of the mixer"
        return table
    try:
        c = conductors or leads.Conductors(gds, tile, leads.read_sheet(wires))
    except leads.LeadError as exc:
        table.spans = [Span(tile, name, kind, error=str(exc)) for name, kind in NAMES[tile].items()]
        return table
    found = TILES[tile](c, sizes)
    for name, want in NAMES[tile].items():
        if name not in found or found[name][0] != want:
            table.spans.append(Span(tile, name, want, error="its terminals were not defined as a " + want))
            continue
        kind, terms, *value = found[name]
        try:
            value = [v() for v in value]
            if kind == "pair":
                parts = [[c.resistance(a, b).ohm for a, b in half] for half in terms()]
            else:
                parts = [c.resistance(a, b).ohm for a, b in terms()]
            table.spans.append(judge(tile, name, kind, parts, *value))
        except (leads.LeadError, SpanError, KeyError, TypeError) as exc:
            text = f"sizes have no {exc}" if isinstance(exc, KeyError) else str(exc)
            table.spans.append(Span(tile, name, kind, error=text))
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


def main(tiles, out="build", sizes_path=os.path.join("designs", "sizes.toml"), corners=CORNERS):
    try:
        sizes = load_sizes(sizes_path)
        sheets = {w: leads.read_sheet(w) for w in corners}
    except (SpanError, leads.LeadError) as exc:
        print(f"spans: {exc}", file=sys.stderr)
        return 1
    if not corners:
        print("spans: no interconnect corner asked for", file=sys.stderr)
        return 1
    bad = 0
    for tile in tiles:
        gds = os.path.join(out, "gds", f"{tile}.gds")
        for wires in corners:
            try:
                c = None if TILES.get(tile) is None else leads.Conductors(gds, tile, sheets[wires])
            except leads.LeadError as exc:
                c = None
                table = Table(tile, gds, wires=wires)
                table.spans = [Span(tile, name, kind, error=str(exc)) for name, kind in NAMES.get(tile, {}).items()]
            else:
                try:
                    table = measure(tile, gds, sizes, c, wires)
                except SpanError as exc:
                    print(f"{tile}: FAIL: {exc}")
                    bad += 1
                    continue
            print(table.text(), flush=True)
            bad += not table.ok
    total = len(tiles) * len(corners)
    print(f"spans: {'PASS' if not bad else 'FAIL'}: {total - bad} of {total} tables within budget "
          f"({len(tiles)} tiles at {' and '.join(corners)} interconnect)")
    return 0 if not bad else 1
