"""Series resistance of a lead, from the drawn metal and vias between two sets of terminals.

We take the conductors Metal1 to TopMetal2 and the vias between them, flattened, and keep the
polygons joined to the terminals. Each polygon gets a rectilinear grid whose lines run along
its edges, its via cuts and its terminals, and each cut is a lumped resistor between the cells
under it and over it. Sheet and via resistances come from the kit's ITF file. The terminals of
one set are shorted, the two sets are held 1 V apart, and R is 1 V over the current.
"""
import math
import os
import re
from dataclasses import dataclass, field
from typing import NamedTuple

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from tafgrid import kit
from tafgrid.cells import draw, hbt_rows

METALS = draw.METALS
VIAS = [v[0] for v in draw.VIAS]          # VIAS[i] joins METALS[i] and METALS[i + 1]
ITF = os.path.join("libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
STEP_NM = 100                              # largest grid cell side
CARRYING = 1e-3                            # a cut with more of the lead's current carries it
TESS_AREA_UM2 = 0.01                       # largest triangle of the tesselation check


class LeadError(RuntimeError):
    """The lead can't be measured: a missing or garbled input, or an open lead."""


class Terminal(NamedTuple):
    layer: str
    box: db.Box
    name: str = ""

    def label(self):
        return self.name or f"{self.layer} {self.box}"


# ITF reading

@dataclass
class Sheet:
    path: str
    rpsq: dict = field(default_factory=dict)     # conductor -> ohm a square, None if not given
    vias: dict = field(default_factory=dict)     # via -> {FROM, TO, RPV, AREA}

    def ohm_square(self, metal):
        if metal not in self.rpsq:
            raise LeadError(f"{self.path}: no CONDUCTOR {metal}")
        value = self.rpsq[metal]
        if value is None or value <= 0:
            raise LeadError(f"{self.path}: CONDUCTOR {metal} has no positive RPSQ")
        return value

    def cut(self, via):
        """(ohm a cut, cut area in um2) of a via layer, checked against the stack."""
        if via not in self.vias:
            raise LeadError(f"{self.path}: no VIA {via}")
        v = self.vias[via]
        i = VIAS.index(via)
        if (v.get("FROM"), v.get("TO")) != (METALS[i], METALS[i + 1]):
            raise LeadError(f"{self.path}: VIA {via} joins {v.get('FROM')} and {v.get('TO')}, "
                            f"not {METALS[i]} and {METALS[i + 1]}")
        for key in ("RPV", "AREA"):
            if not isinstance(v.get(key), float) or v[key] <= 0:
                raise LeadError(f"{self.path}: VIA {via} has no positive {key}")
        return v["RPV"], v["AREA"]


_TECH = re.compile(r"^TECHNOLOGY\s*=\s*(\S+)$")
_ENTRY = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}$")
_PAIR = re.compile(r"(\w+)\s*=\s*([^\s=]+)")
_WORDS = ("FROM", "TO", "LAYER_TYPE")


def itf_path():
    return os.path.join(kit.kit_root(), ITF)


def read_itf(path=None):
    """Sheet and via resistances of an ITF file (the kit's typical one by default)."""
    path = path or itf_path()
    try:
        with open(path) as f:
            text = f.read()
    except OSError as exc:
        raise LeadError(f"{path}: not readable: {exc}") from exc
    sheet = Sheet(path)
    tech = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("$"):
            continue
        where = f"{path}:{number}"
        m = _TECH.match(line)
        if m:
            tech = m.group(1)
            continue
        m = _ENTRY.match(line)
        if not m or _PAIR.sub("", m.group(3)).strip():
            raise LeadError(f"{where}: unparsed line: {line}")
        kind, name, body = m.groups()
        values = {}
        for key, value in _PAIR.findall(body):
            if key in _WORDS:
                values[key] = value
                continue
            try:
                values[key] = float(value)
            except ValueError:
                raise LeadError(f"{where}: {key}={value} is not a number") from None
        if kind == "CONDUCTOR":
            if name in sheet.rpsq and sheet.rpsq[name] != values.get("RPSQ"):
                raise LeadError(f"{where}: CONDUCTOR {name} given twice with different RPSQ")
            sheet.rpsq[name] = values.get("RPSQ")
        elif kind == "VIA":
            if name in sheet.vias and sheet.vias[name] != values:
                raise LeadError(f"{where}: VIA {name} given twice with different values")
            sheet.vias[name] = values
    if tech != kit.TECHNOLOGY:
        raise LeadError(f"{path}: TECHNOLOGY is {tech}, not {kit.TECHNOLOGY}")
    return sheet


# the kit's Magic extraction rules: the interconnect corners

MAGIC = os.path.join("libs.tech", "magic")
MAGIC_TECH = "ihp-sg13g2.tech"               # aliases and LEF names of Magic's types
MAGIC_EXTRACT = "ihp-sg13g2-extract.tech"    # resist and contact values of each style variant
# interconnect corner -> Magic's style variant ("" the nominal one); typ reads the ITF
WIRES = {"typ": "", "high": "hrhc"}

_SECTION = re.compile(r"^(\w+)\s*$")
_VARIANTS = re.compile(r"^variants\s+(\*|\([\w]*\)(?:\s*,\s*\([\w]*\))*)\s*$")
_RESIST = re.compile(r"^resist\s+\(?([\w*,]+)\)?(?:/(\w+))?\s+(\d+(?:\.\d+)?|None)(?:\s+[\d.]+)?$")
_CONTACT = re.compile(r"^contact\s+([\w*,]+)\s+(\d+(?:\.\d+)?)$")


def magic_path(name, pdk_root=None):
    return os.path.join(kit.kit_root(pdk_root), MAGIC, name)


def _sections(path):
    """{section: [(line number, stripped line)]} of a Magic tech file; comments left out."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as exc:
        raise LeadError(f"{path}: not readable: {exc}") from exc
    out, name = {}, None
    for number, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if name is None:
            m = _SECTION.match(line)
            if m and m.group(1) != "end":
                name = m.group(1)
                out.setdefault(name, [])
            continue
        if line == "end":
            name = None
            continue
        out[name].append((number, line))
    return out


def magic_layers(path=None):
    """{Magic alias or type: kit layer} of the metals and vias: the LEF section's `routing mN
    LAYER` and `cut viaN LAYER`, and each `allmN` alias through its first member."""
    path = path or magic_path(MAGIC_TECH)
    sections = _sections(path)
    for name in ("lef", "aliases"):
        if name not in sections:
            raise LeadError(f"{path}: no {name} section")
    out = {}
    for number, line in sections["lef"]:
        words = line.split()
        if words[0] in ("routing", "cut") and len(words) == 3 and words[2] in METALS + VIAS:
            out[words[1]] = words[2]
    for number, line in sections["aliases"]:
        words = line.split()
        if len(words) == 2:
            first = words[1].split(",")[0].lstrip("*")
            if first in out and out[first] in METALS:
                out[words[0]] = out[first]
    missing = [x for x in METALS + VIAS if x not in out.values()]
    if missing:
        raise LeadError(f"{path}: no Magic type for {', '.join(missing)}")
    return out


def read_magic_corner(variant, path=None, tech=None, itf=None):
    """A Sheet of the metals' and vias' resistances of one style variant of the kit's Magic
    extraction rules (milliohms a square and a cut in the file). Cut areas, FROM and TO come
    from the ITF: a cut's size is drawn, not a corner."""
    path = path or magic_path(MAGIC_EXTRACT)
    names = magic_layers(tech)
    sections = _sections(path)
    if "extract" not in sections:
        raise LeadError(f"{path}: no extract section")
    base = itf if isinstance(itf, Sheet) else read_itf(itf)
    rpsq, rpv, chosen, own, seen = {}, {}, False, False, False
    for number, line in sections["extract"]:
        where = f"{path}:{number}"
        if line.startswith("variants"):
            m = _VARIANTS.match(line)
            if not m:
                raise LeadError(f"{where}: unparsed line: {line}")
            chosen = m.group(1) == "*" or variant in re.findall(r"\((\w*)\)", m.group(1))
            own = chosen and m.group(1) != "*"
            continue
        if not chosen or not line.startswith(("resist", "contact")):
            continue
        seen = seen or own
        m = _RESIST.match(line) if line.startswith("resist") else _CONTACT.match(line)
        if not m:
            raise LeadError(f"{where}: unparsed line: {line}")
        types = m.group(1).split(",")
        layer = names.get(types[0]) if len(types) == 1 else None
        if layer is None:
            continue
        if m.groups()[-1] == "None":
            raise LeadError(f"{where}: {layer} has no resistance")
        table = rpsq if layer in METALS else rpv
        ohm = float(m.groups()[-1]) / 1000
        if layer in table and table[layer] != ohm:
            raise LeadError(f"{where}: {layer} given twice with different values")
        table[layer] = ohm
    if not seen:
        raise LeadError(f"{path}: no variants block ({variant}) with resistances in the extract section")
    missing = [x for x in METALS if x not in rpsq] + [x for x in VIAS if x not in rpv]
    if missing:
        raise LeadError(f"{path}: variant ({variant}) gives no resistance for {', '.join(missing)}")
    sheet = Sheet(f"{path} ({variant})", dict(rpsq))
    for via in VIAS:
        if via not in base.vias:
            raise LeadError(f"{base.path}: no VIA {via}")
        sheet.vias[via] = dict(base.vias[via], RPV=rpv[via])
    return sheet


def read_sheet(wires):
    """The Sheet of an interconnect corner: typ from the kit's ITF, high from its Magic
    extraction rules' high-end variant."""
    if wires not in WIRES:
        raise LeadError(f"interconnect corner {wires!r}: must be one of {', '.join(WIRES)}")
    if wires == "typ":
        return read_itf()
    return read_magic_corner(WIRES[wires])


# terminals of kit devices

def _open(layout, top):
    if isinstance(layout, (str, os.PathLike)):
        if top is None:
            raise LeadError(f"{layout}: a GDS needs the name of its top cell")
        return kit.read_gds(str(layout), top, LeadError)
    if isinstance(top, db.Cell):
        return layout, top
    cell = layout.top_cell() if top is None else layout.cell(top)
    if cell is None:
        raise LeadError(f"the layout has no cell {top}")
    return layout, cell


def _instances(top, pcell):
    """(cell, transformation to top) of every instance of a kit PCell under top."""
    it = top.begin_instances_rec()
    while not it.at_end():
        cell = it.inst_cell()
        if cell.basic_name().split("$")[0] == pcell:
            yield cell, it.trans() * it.inst_trans()
        it.next()


def _device_name(pcell, trans):
    origin = trans * db.Point(0, 0)
    return f"{pcell} at ({origin.x / 1000:.3f}, {origin.y / 1000:.3f})"


def _boxes(ly, cell, layer):
    return [it.shape().bbox().transformed(it.trans()) for it in cell.begin_shapes_rec(kit.layer(ly, layer))]


def npn_terminals(layout, kind, top=None):
    """Base bars, collector bars or emitter strips of every npn13G2, in top coordinates.

    The base bar is the PCell's lower Metal1 pin in its own coordinates, so a mirrored
    instance keeps its base bar on the base."""
    where = {"base": ("Metal1", "bbar"), "collector": ("Metal1", "cbar"), "emitter": ("Metal2", "ebox")}
    if kind not in where:
        raise LeadError(f"npn13G2 terminal {kind!r}: must be one of {', '.join(where)}")
    ly, top = _open(layout, top)
    metal, attribute = where[kind]
    out, geometry = [], {}
    for cell, trans in _instances(top, "npn13G2"):
        if cell.cell_index() not in geometry:
            geometry[cell.cell_index()] = hbt_rows.pcell_geom(ly, cell)
        box = getattr(geometry[cell.cell_index()], attribute).transformed(trans)
        out.append(Terminal(metal, box, f"{_device_name('npn13G2', trans)} {kind}"))
    return out


def rppd_pads(layout, top=None):
    """The two Metal1 pads of every rppd, foot (lower in the PCell) first."""
    ly, top = _open(layout, top)
    out = []
    for cell, trans in _instances(top, "rppd"):
        pads = sorted(_boxes(ly, cell, "Metal1"), key=lambda b: b.bottom)
        if len(pads) != 2:
            raise LeadError(f"{_device_name('rppd', trans)}: {len(pads)} Metal1 shapes, not two pads")
        for end, pad in zip(("foot", "head"), pads):
            out.append(Terminal("Metal1", pad.transformed(trans), f"{_device_name('rppd', trans)} {end}"))
    return out


def cmim_plates(layout, kind, top=None):
    """The Metal5 bottom plates or the TopMetal1 top plates of every cmim."""
    metals = {"bottom": "Metal5", "top": "TopMetal1"}
    if kind not in metals:
        raise LeadError(f"cmim plate {kind!r}: must be 'bottom' or 'top'")
    ly, top = _open(layout, top)
    out = []
    for cell, trans in _instances(top, "cmim"):
        plates = _boxes(ly, cell, metals[kind])
        if len(plates) != 1:
            raise LeadError(f"{_device_name('cmim', trans)}: {len(plates)} {metals[kind]} shapes, not one plate")
        out.append(Terminal(metals[kind], plates[0].transformed(trans), f"{_device_name('cmim', trans)} {kind} plate"))
    return out


# the kit's ESD cells: outline width (nm) -> class; every class is 37.05 um long
ESD_CLASSES = {9720: "2kv", 14320: "4kv"}
ESD_LENGTH = 37050


def _boxes_of(region):
    """A merged Manhattan region as boxes."""
    return [p.bbox() for p in region.decompose_trapezoids_to_region().each()]


def esd_terminals(layout, top=None):
    """[(model, name, [(role, [Terminal])])] of every kit ESD cell, roles in the models' order
    VDD PAD VSS. A role's terminal is the cell's own metal of that net: the two Metal2 combs
    (PAD, and the rail named by its label) and the outer Metal1 ring (the other rail), whose
    wiring inside the cell the model holds."""
    ly, top = _open(layout, top)
    out, seen = [], {}
    for cell, trans in _instances(top, "esd"):
        name = _device_name("esd", trans)
        if cell.cell_index() not in seen:
            seen[cell.cell_index()] = _esd_geometry(ly, cell, name)
        model, roles = seen[cell.cell_index()]
        out.append((model, name, [(role, [Terminal(metal, b.transformed(trans), f"{name} {role}") for b in boxes])
                                  for role, metal, boxes in roles]))
    return out


def _esd_geometry(ly, cell, name):
    outline = db.Region(cell.begin_shapes_rec(kit.layer(ly, "Recog.esd"))).bbox()
    if outline.empty() or outline.height() != ESD_LENGTH or outline.width() not in ESD_CLASSES:
        raise LeadError(f"{name}: outline {outline} is no kit ESD diode's")
    texts = {}
    for s in cell.shapes(kit.layer(ly, "TEXT")).each():
        if s.is_text():
            texts[s.text.string] = db.Point(s.text.x, s.text.y)
    combs = {}
    for poly in db.Region(cell.begin_shapes_rec(kit.layer(ly, "Metal2"))).merged().each():
        on = [t for t, at in texts.items() if t in ("PAD", "VDD", "VSS") and poly.inside(at)]
        if len(on) != 1:
            raise LeadError(f"{name}: a Metal2 shape holds the labels {on}, not one of PAD, VDD, VSS")
        combs[on[0]] = db.Region(poly)
    rails = [t for t in combs if t != "PAD"]
    if "PAD" not in combs or len(rails) != 1:
        raise LeadError(f"{name}: Metal2 combs {sorted(combs)}, not PAD and one rail")
    ring = [p for p in db.Region(cell.begin_shapes_rec(kit.layer(ly, "Metal1"))).merged().each()
            if p.bbox() == outline and p.holes() > 0]
    if len(ring) != 1:
        raise LeadError(f"{name}: {len(ring)} Metal1 rings along the outline, not one")
    rail = rails[0]
    other = "VSS" if rail == "VDD" else "VDD"
    model = f"diode{rail.lower()}_{ESD_CLASSES[outline.width()]}"
    metal = {"PAD": ("Metal2", combs["PAD"]), rail: ("Metal2", combs[rail]), other: ("Metal1", db.Region(ring[0]))}
    return model, [(role, metal[role][0], _boxes_of(metal[role][1])) for role in ("VDD", "PAD", "VSS")]


def pins(layout, text, top=None, own=False):
    """The pin shapes under every label `text` (on any metal), in top coordinates; with own, only
    the labels drawn in the top cell itself (a tile's ports, not its subcells' pins), on the top
    cell's own pin shape where one lies under the label."""
    ly, top = _open(layout, top)
    out = []
    for metal in METALS:
        ln, dt = kit.layer_numbers(metal + ".text")
        li = ly.find_layer(ln, dt)
        if li is None:
            continue
        it = top.begin_shapes_rec(li)
        if own:
            it.max_depth = 0
        while not it.at_end():
            shape = it.shape()
            if shape.is_text() and shape.text_string == text:
                point = shape.text.transformed(it.trans()).position()
                # a tile's port: its own pin shape, where the top cell draws one under the label
                found = [b for b in _pin_boxes(ly, top, metal, own) if b.contains(point)]
                if own and not found:
                    found = [b for b in _pin_boxes(ly, top, metal) if b.contains(point)]
                if not found:
                    raise LeadError(f"label {text} at {point} has no {metal}.pin shape under it")
                for box in found:
                    terminal = Terminal(metal, box, f"pin {text}")
                    if terminal not in out:
                        out.append(terminal)
            it.next()
    if not out:
        raise LeadError(f"no label {text} on any metal")
    return out


def _pin_boxes(ly, top, metal, own=False):
    ln, dt = kit.layer_numbers(metal + ".pin")
    li = ly.find_layer(ln, dt)
    if li is None:
        return []
    if own:
        return [s.bbox() for s in top.shapes(li).each()]
    return [it.shape().bbox().transformed(it.trans()) for it in top.begin_shapes_rec(li)]


# conductors

def _metal_name(layer):
    name = layer[:-len(".drawing")] if layer.endswith(".drawing") else layer
    name = name[:-len(".pin")] if name.endswith(".pin") else name
    if name not in METALS:
        raise LeadError(f"terminal layer {layer}: not one of {', '.join(METALS)}")
    return name


def _neighbours(i):
    """(metal index, via) of the metals below and above METALS[i]."""
    return [(j, VIAS[min(i, j)]) for j in (i - 1, i + 1) if 0 <= j < len(METALS)]


def _terminals(items, side):
    out = []
    for item in items:
        if not isinstance(item, Terminal):
            layer, box = item[0], item[1]
            item = Terminal(layer, box, item[2] if len(item) > 2 else "")
        if not isinstance(item.box, db.Box) or item.box.empty() or item.box.area() == 0:
            raise LeadError(f"{side} terminal {item.label()}: needs a db.Box with an area")
        out.append(item._replace(layer=_metal_name(item.layer)))
    if not out:
        raise LeadError(f"terminal set {side} is empty")
    return out


@dataclass
class Lead:
    ohm: float
    parts: dict            # metal or via layer -> its share of ohm (the shares add up to ohm)
    cuts: dict             # via layer -> (cuts carrying current, cuts on the net)
    shares: dict           # terminal -> share of the current through it (A positive, B negative)
    cells: int
    step_nm: int
    method: str
    notes: list = field(default_factory=list)

    def text(self):
        lines = [f"R = {self.ohm:.4g} ohm ({self.method}, {self.cells} nodes, step {self.step_nm} nm)"]
        for name, ohm in self.parts.items():
            extra = ""
            if name in self.cuts:
                extra = f", {self.cuts[name][0]} of {self.cuts[name][1]} cuts carrying"
            lines.append(f"  {name:9s} {ohm:8.4f} ohm{extra}")
        for name, share in self.shares.items():
            lines.append(f"  {share:+7.3f} of the current: {name}")
        lines += [f"  note: {note}" for note in self.notes]
        return "\n".join(lines)


class Conductors:
    """The flattened metal and via shapes of one top cell, with the ITF's resistances."""

    def __init__(self, layout, top=None, itf=None, stair_nm=None):
        self.layout, self.top = _open(layout, top)
        self.sheet = itf if isinstance(itf, Sheet) else read_itf(itf)
        self.metal = {m: self._region(m) for m in METALS}
        # with stair_nm, a polygon with slanted edges (a bond pad's octagon) becomes the
        # staircase inside it, in bands at most stair_nm tall; the area left out is kept
        self.staired = {}
        if stair_nm:
            for m in METALS:
                if any(not p.is_rectilinear() for p in self.metal[m].each()):
                    inner = staircase(self.metal[m], stair_nm)
                    self.staired[m] = (self.metal[m].area() - inner.area()) * 1e-6
                    self.metal[m] = inner
        self.cut = {v: self._region(v) for v in VIAS}
        # TopVia1 over a MIM is the capacitor's own via, as in the kit's LVS deck
        self.cut["TopVia1"] = self.cut["TopVia1"].not_overlapping(self._region("MIM"))

    def _region(self, name):
        ln, dt = kit.layer_numbers(name)
        li = self.layout.find_layer(ln, dt)
        if li is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(li)).merged()

    def net(self, seeds):
        """{metal: db.Region} of the conductors joined to the seed terminals by metal and vias."""
        chosen = {m: db.Region() for m in METALS}
        front = {}
        for t in seeds:
            front.setdefault(t.layer, db.Region())
            front[t.layer] += self.metal[t.layer].overlapping(db.Region(t.box))
        while front:
            for m, region in front.items():
                chosen[m] = (chosen[m] + region).merged()
            found = {}
            for m, region in front.items():
                for j, via in _neighbours(METALS.index(m)):
                    cuts = self.cut[via].overlapping(region)
                    if cuts.is_empty():
                        continue
                    other = METALS[j]
                    new = self.metal[other].overlapping(cuts).not_overlapping(chosen[other])
                    if not new.is_empty():
                        found.setdefault(other, db.Region())
                        found[other] += new
            front = {m: r.merged() for m, r in found.items()}
        return chosen

    def npn(self, kind):
        return npn_terminals(self.layout, kind, self.top)

    def rppd(self):
        return rppd_pads(self.layout, self.top)

    def cmim(self, kind):
        return cmim_plates(self.layout, kind, self.top)

    def pins(self, text, own=False):
        return pins(self.layout, text, self.top, own)

    def on_net(self, terminals, seed):
        """The terminals that lie on the conductors joined to the seed terminal."""
        seed = _terminals([seed], "seed")[0]
        if self.metal[seed.layer].overlapping(db.Region(seed.box)).is_empty():
            raise LeadError(f"seed {seed.label()}: touches no conductor on {seed.layer}")
        net = self.net([seed])
        return [t for t in _terminals(terminals, "candidate")
                if not net[t.layer].overlapping(db.Region(t.box)).is_empty()]

    def resistance(self, a, b, step_nm=STEP_NM, method="grid", tess_um2=None):
        """The Lead from terminal set A to terminal set B; every terminal of a set is shorted.
        Method "tess" takes triangles of at most tess_um2, by default the smaller of
        TESS_AREA_UM2 and step_nm squared."""
        a, b = _terminals(a, "A"), _terminals(b, "B")
        if method not in ("grid", "tess"):
            raise LeadError(f"method {method!r}: must be 'grid' or 'tess'")
        if tess_um2 is not None and not (method == "tess" and tess_um2 > 0):
            raise LeadError(f"tess_um2 {tess_um2!r}: a positive area, for method 'tess' only")
        for side, own in (("A", a), ("B", b)):
            for t in own:
                if self.metal[t.layer].overlapping(db.Region(t.box)).is_empty():
                    raise LeadError(f"{side} terminal {t.label()}: touches no conductor on {t.layer}")
        domain = {m: db.Region() for m in METALS}
        for side, own, others, other in (("A", a, b, "B"), ("B", b, a, "A")):
            for t in own:
                net = self.net([t])
                if all(net[o.layer].overlapping(db.Region(o.box)).is_empty() for o in others):
                    raise LeadError(f"{side} terminal {t.label()}: no conductor joins it to set {other}")
                for m in METALS:
                    domain[m] += net[m]
        domain = {m: r.merged() for m, r in domain.items()}
        if method == "tess":
            return _tesselation(self, domain, self.cuts(domain), a, b, step_nm, tess_um2)
        return self.grid(domain, a + b, step_nm).solve(a, b)

    def cuts(self, domain):
        """{via: the cuts joining two metals of the domain}."""
        return {via: self.cut[via].overlapping(domain[METALS[i]]).overlapping(domain[METALS[i + 1]])
                for i, via in enumerate(VIAS)}

    def grid(self, domain, terminals, step_nm=STEP_NM):
        """The solver's grid on a domain ({metal: db.Region}), with lines along the terminals."""
        return _Grid(self.sheet, domain, self.cuts(domain), _terminals(terminals, "grid"), step_nm)


def resistance(layout, a, b, top=None, itf=None, step_nm=STEP_NM, method="grid"):
    """Lead from terminal set A to set B of a layout (a db.Layout, or a GDS path with top)."""
    return Conductors(layout, top, itf).resistance(a, b, step_nm, method)


def staircase(region, band):
    """The rectilinear region inside a merged region: each trapezoid with a slanted side cut
    into horizontal bands at most `band` nm tall, each band the rectangle under both its
    slanted sides, on the manufacturing grid."""
    out = db.Region()
    for poly in region.each():
        if poly.is_rectilinear():
            out.insert(poly)
            continue
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = t.bbox()
            if t.is_box():
                out.insert(box)
                continue
            pts = list(t.each_point())
            lo, hi = box.bottom, box.top
            n = max(1, math.ceil((hi - lo) / band))
            # band edges on the grid, shared by neighbouring bands so that they stay joined
            cuts = sorted({lo, hi} | {round((lo + (hi - lo) * k / n) / kit.GRID_NM) * kit.GRID_NM
                                      for k in range(1, n)})
            for y0, y1 in zip(cuts, cuts[1:]):
                xs = [_x_at(pts, y) for y in (y0, y1)]
                left = max(x[0] for x in xs)
                right = min(x[1] for x in xs)
                left, right = -(-left // kit.GRID_NM) * kit.GRID_NM, right // kit.GRID_NM * kit.GRID_NM
                if right > left:
                    out.insert(db.Box(int(left), y0, int(right), y1))
    return out.merged()


def _x_at(points, y):
    """(least, greatest) x of a convex polygon's outline at height y."""
    xs = []
    for a, b in zip(points, points[1:] + points[:1]):
        if a.y == b.y:
            if a.y == y:
                xs += [a.x, b.x]
        elif min(a.y, b.y) <= y <= max(a.y, b.y):
            xs.append(a.x + (b.x - a.x) * (y - a.y) / (b.y - a.y))
    return min(xs), max(xs)


# grid solution

def _manhattan(poly, layer):
    if not poly.is_rectilinear():
        raise LeadError(f"{layer} polygon at {poly.bbox()}: an edge is neither horizontal nor "
                        "vertical, and the grid takes rectilinear shapes only")
    return [t.bbox() for t in poly.decompose_trapezoids()]


def _lines(edges, lo, hi, step):
    """Sorted grid lines from lo to hi through every edge inside, no cell wider than step."""
    cuts = sorted({lo, hi} | {e for e in edges if lo < e < hi})
    out = [float(cuts[0])]
    for x0, x1 in zip(cuts, cuts[1:]):
        n = max(1, math.ceil((x1 - x0) / step))
        out.extend(x0 + (x1 - x0) * k / n for k in range(1, n + 1))
    return np.array(out)


class _Patch:
    """The grid of one conductor polygon: its lines and a node number a cell (-1 outside)."""

    def __init__(self, layer, poly, edges_x, edges_y, step, first):
        self.layer, self.bbox = layer, poly.bbox()
        self.xs = _lines(edges_x, self.bbox.left, self.bbox.right, step)
        self.ys = _lines(edges_y, self.bbox.bottom, self.bbox.top, step)
        cx = (self.xs[:-1] + self.xs[1:]) / 2
        cy = (self.ys[:-1] + self.ys[1:]) / 2
        inside = np.zeros((len(cx), len(cy)), dtype=bool)
        for box in _manhattan(poly, layer):
            i0, i1 = np.searchsorted(cx, [box.left, box.right])
            j0, j1 = np.searchsorted(cy, [box.bottom, box.top])
            inside[i0:i1, j0:j1] = True
        self.node = np.full(inside.shape, -1, dtype=np.int64)
        self.node[inside] = np.arange(first, first + int(inside.sum()))
        self.count = int(inside.sum())
        self.area = np.outer(np.diff(self.xs), np.diff(self.ys))[inside]     # nm2 a node

    def overlap(self, box):
        """(nodes, areas in nm2) of the cells that share area with the box."""
        dx = np.clip(np.minimum(self.xs[1:], box.right) - np.maximum(self.xs[:-1], box.left), 0, None)
        dy = np.clip(np.minimum(self.ys[1:], box.top) - np.maximum(self.ys[:-1], box.bottom), 0, None)
        i, j = np.nonzero(dx)[0], np.nonzero(dy)[0]
        if not len(i) or not len(j):
            return np.array([], dtype=np.int64), np.array([])
        nodes = self.node[np.ix_(i, j)]
        areas = np.outer(dx[i], dy[j])
        keep = nodes >= 0
        return nodes[keep], areas[keep]

    def conductances(self, ohm_square):
        """(node a, node b, siemens) of neighbouring cells inside the polygon."""
        dx, dy = np.diff(self.xs), np.diff(self.ys)
        out = []
        a, b = self.node[:-1, :], self.node[1:, :]
        g = dy[None, :] / (ohm_square * (dx[:-1, None] + dx[1:, None]) / 2)
        both = (a >= 0) & (b >= 0)
        out.append((a[both], b[both], np.broadcast_to(g, a.shape)[both]))
        a, b = self.node[:, :-1], self.node[:, 1:]
        g = dx[:, None] / (ohm_square * (dy[None, :-1] + dy[None, 1:]) / 2)
        both = (a >= 0) & (b >= 0)
        out.append((a[both], b[both], np.broadcast_to(g, a.shape)[both]))
        return out


class _Grid:
    """Cells of every conductor polygon and a node a via cut, with the conductances between."""

    def __init__(self, sheet, domain, cuts, terminals, step):
        self.step = step
        self.patches = {m: [] for m in METALS}
        self.groups = []           # group name of each element list
        self.elements = []         # (a, b, g, group index)
        self.cut_nodes = {}        # via -> (first node, count, lower-side element index)
        node_area = []             # metal area of each node in nm2 (a cut's node has none)
        nodes = 0
        for i, m in enumerate(METALS):
            if domain[m].is_empty():
                continue
            ohm_square = sheet.ohm_square(m)
            near = db.Region()
            if i > 0:
                near += cuts[VIAS[i - 1]]
            if i < len(VIAS):
                near += cuts[VIAS[i]]
            own = [t.box for t in terminals if t.layer == m]
            for poly in domain[m].each():
                edges = list(near.interacting(db.Region(poly)).each()) + own
                xs = [p.x for p in poly.each_point_hull()]
                ys = [p.y for p in poly.each_point_hull()]
                for h in range(poly.holes()):
                    xs += [p.x for p in poly.each_point_hole(h)]
                    ys += [p.y for p in poly.each_point_hole(h)]
                for e in edges:
                    box = e.bbox() if not isinstance(e, db.Box) else e
                    xs += [box.left, box.right]
                    ys += [box.bottom, box.top]
                patch = _Patch(m, poly, xs, ys, step, nodes)
                nodes += patch.count
                node_area.append(patch.area)
                self.patches[m].append(patch)
                group = self._group(m)
                for a, b, g in patch.conductances(ohm_square):
                    self.elements.append((a, b, g, group))
        for i, via in enumerate(VIAS):
            if cuts[via].is_empty():
                continue
            ohm, area_um2 = sheet.cut(via)
            group = self._group(via)
            polys = list(cuts[via].each())
            first = nodes
            nodes += len(polys)
            node_area.append(np.zeros(len(polys)))
            sides = []
            for m in (METALS[i], METALS[i + 1]):
                rows_a, rows_b, rows_g = [], [], []
                for k, poly in enumerate(polys):
                    covered = 0.0
                    for box in _manhattan(poly, via):
                        for patch in self.patches[m]:
                            if not patch.bbox.overlaps(box):
                                continue
                            cells, areas = patch.overlap(box)
                            # half of RPV to the cells under the cut and half to those over it
                            rows_a.append(np.full(len(cells), first + k))
                            rows_b.append(cells)
                            rows_g.append(2 * areas * 1e-6 / (ohm * area_um2))
                            covered += areas.sum()
                    if covered == 0:
                        raise LeadError(f"{via} cut at {poly.bbox()}: no {m} cell under it")
                self.elements.append((np.concatenate(rows_a), np.concatenate(rows_b), np.concatenate(rows_g), group))
                sides.append(len(self.elements) - 1)
            self.cut_nodes[via] = (first, len(polys), sides[0])
        self.nodes = nodes
        self.area = np.concatenate(node_area) if node_area else np.zeros(0)

    def _group(self, name):
        if name not in self.groups:
            self.groups.append(name)
        return self.groups.index(name)

    def cells_of(self, terminal):
        found = [patch.overlap(terminal.box)[0] for patch in self.patches[terminal.layer]
                 if patch.bbox.overlaps(terminal.box)]
        cells = np.unique(np.concatenate(found)) if found else np.array([], dtype=np.int64)
        if not len(cells):
            raise LeadError(f"terminal {terminal.label()}: no grid cell of {terminal.layer} under it")
        return cells

    def solve(self, a, b):
        n = self.nodes
        rows = np.concatenate([e[0] for e in self.elements])
        cols = np.concatenate([e[1] for e in self.elements])
        g = np.concatenate([e[2] for e in self.elements])
        group = np.concatenate([np.full(len(e[0]), e[3]) for e in self.elements])
        laplace = _laplacian(rows, cols, g, n)

        owner = {}
        side = np.zeros(n, dtype=np.int8)
        for mark, terminals in ((1, a), (-1, b)):
            for t in terminals:
                cells = self.cells_of(t).tolist()
                clash = [owner[c][1] for c in cells if c in owner and owner[c][0] != mark]
                if clash:
                    raise LeadError(f"terminal {t.label()} shares conductor area with terminal "
                                    f"{clash[0].label()} of the other set: the lead is shorted")
                for c in cells:
                    owner.setdefault(c, (mark, t))
                side[cells] = mark
        volts = _potentials(laplace, side)
        if not np.all(np.isfinite(volts)):
            raise LeadError("the grid's equations have no finite solution")
        current = laplace @ volts
        into_a, out_of_b = current[side == 1].sum(), -current[side == -1].sum()
        if not into_a > 0 or abs(into_a - out_of_b) > 1e-6 * into_a:
            raise LeadError(f"no steady current from A to B (A {into_a:.3g} A, B {out_of_b:.3g} A)")
        ohm = 1.0 / into_a

        power = g * (volts[rows] - volts[cols]) ** 2
        parts = {}
        for name in sorted(self.groups, key=_stack_order):
            parts[name] = float(power[group == self.groups.index(name)].sum()) * ohm * ohm
        cuts = {}
        for via, (first, count, lower) in self.cut_nodes.items():
            ra, rb, rg, _ = self.elements[lower]
            flow = np.abs(np.bincount(ra - first, weights=rg * (volts[ra] - volts[rb]), minlength=count))
            cuts[via] = (int((flow > CARRYING * into_a).sum()), count)
        shares = {}
        for c, (mark, t) in owner.items():
            shares[t.label()] = shares.get(t.label(), 0.0) + current[c] / into_a
        return Lead(ohm, parts, cuts, shares, n, self.step, "grid")

    def laplacian(self):
        rows = np.concatenate([e[0] for e in self.elements])
        cols = np.concatenate([e[1] for e in self.elements])
        g = np.concatenate([e[2] for e in self.elements])
        return _laplacian(rows, cols, g, self.nodes)

    def reduce(self, groups):
        """The network between terminal groups, each group's terminals shorted: (conductance
        matrix k x k, a Laplacian; each group's share of the metal area, summing to 1). The
        share weighs each free node's area by its voltage when one group is at 1 V and the
        others at 0 V (the harmonic weights of the Kron reduction). Groups that share a grid
        node, or a group cut off from the others, fail."""
        k = len(groups)
        owner = np.full(self.nodes, -1, dtype=np.int64)
        for i, terminals in enumerate(groups):
            for t in terminals:
                cells = self.cells_of(t)
                clash = owner[cells][(owner[cells] >= 0) & (owner[cells] != i)]
                if len(clash):
                    raise LeadError(f"terminal {t.label()} shares conductor area with group {int(clash[0]) + 1}")
                owner[cells] = i
        laplace = self.laplacian()
        free = np.nonzero(owner < 0)[0]
        held = np.nonzero(owner >= 0)[0]
        pick = sparse.csr_matrix((np.ones(len(held)), (held, owner[held])), shape=(self.nodes, k))
        l_tt = (pick.T @ laplace @ pick).toarray()
        l_ft = (laplace[free] @ pick).tocsc()
        area = self.area
        share = np.asarray(pick.T @ area).ravel()
        if len(free):
            # the symmetric ordering: on gm_stage's grids 18 s against COLAMD's 31 s, equal to 5e-11
            solve = sparse_linalg.splu(laplace[free][:, free].tocsc(), permc_spec="MMD_AT_PLUS_A").solve
            for i in range(k):
                x = solve(l_ft[:, i].toarray().ravel())
                l_tt[:, i] -= l_ft.T @ x
                share[i] -= area[free] @ x
        if not np.all(np.isfinite(l_tt)):
            raise LeadError("the grid's equations have no finite solution")
        g = -(l_tt + l_tt.T) / 2
        np.fill_diagonal(g, 0)
        reach, front = {0}, [0]
        while front:
            i = front.pop()
            for j in np.nonzero(g[i] > 1e-12 * max(g.max(), 1e-300))[0]:
                if int(j) not in reach:
                    reach.add(int(j))
                    front.append(int(j))
        if len(reach) != k:
            lost = min(set(range(k)) - reach)
            raise LeadError(f"terminal group {lost + 1} ({groups[lost][0].label()}) is on no conductor "
                            f"joined to group 1 ({groups[0][0].label()})")
        total = area.sum()
        return -g + np.diag(g.sum(axis=1)), share / total if total > 0 else share


def _laplacian(rows, cols, g, n):
    off = sparse.coo_matrix((-g, (rows, cols)), shape=(n, n))
    laplace = (off + off.T).tocsr()
    return laplace + sparse.diags(-np.asarray(laplace.sum(axis=1)).ravel())


def _potentials(laplace, side):
    """Node voltages with side 1 held at 1 V and side -1 at 0 V."""
    free, fixed = np.nonzero(side == 0)[0], np.nonzero(side != 0)[0]
    volts = np.where(side == 1, 1.0, 0.0)
    if len(free):
        volts[free] = sparse_linalg.spsolve(laplace[free][:, free].tocsc(), -laplace[free][:, fixed] @ volts[fixed],
                                            permc_spec="MMD_AT_PLUS_A")
    return volts


def _stack_order(name):
    order = [x for pair in zip(METALS, VIAS + [None]) for x in pair if x]
    return order.index(name)


# tesselation check (klayout.pex)

def _hangs(shape, layer, via, box, cuts, terminals):
    """Whether a shape on METALS[layer] is joined to nothing but cuts of `via` inside box."""
    if any(t.layer == METALS[layer] and not shape.overlapping(db.Region(t.box)).is_empty() for t in terminals):
        return False
    for _, other in _neighbours(layer):
        joined = cuts[other].overlapping(shape)
        if other != via and not joined.is_empty():
            return False
        if other == via and not joined.not_inside(box).is_empty():
            return False
    return True


def _tesselation(conductors, domain, cuts, a, b, step_nm, tess_um2=None):
    """The same lead through klayout.pex on a Delaunay tesselation, as an independent check."""
    import klayout.pex as pex
    sheet = conductors.sheet
    tech = pex.RExtractorTech()
    geometry = {}
    for i, m in enumerate(METALS):
        if domain[m].is_empty():
            continue
        c = pex.RExtractorTechConductor()
        c.layer, c.resistance = i, sheet.ohm_square(m)
        c.algorithm = pex.RExtractorTechConductor.Tesselation
        c.triangulation_max_area = tess_um2 or min(TESS_AREA_UM2, (step_nm / 1000.0) ** 2)
        tech.add_conductor(c)
        geometry[i] = domain[m]
    # klayout.pex 0.30.12 returned an empty network for a polygon port that holds every cut
    # of a metal hanging from it (the emitter fingers under an npn13G2's strip), so we leave
    # such cuts out; that metal carries no current
    notes = []
    for t in a + b:
        box = db.Region(t.box)
        for j, via in _neighbours(METALS.index(t.layer)):
            shapes, count = 0, 0
            for polygon in domain[METALS[j]].overlapping(cuts[via].inside(box)).each():
                if _hangs(db.Region(polygon), j, via, box, cuts, a + b):
                    count += cuts[via].overlapping(db.Region(polygon)).count()
                    shapes += 1
                    cuts[via] = cuts[via].not_overlapping(db.Region(polygon))
            if shapes:
                notes.append(f"{count} {via} cuts to {shapes} {METALS[j]} shapes hanging from {t.label()} left out")
    for i, via in enumerate(VIAS):
        if cuts[via].is_empty():
            continue
        ohm, area_um2 = sheet.cut(via)
        v = pex.RExtractorTechVia()
        v.cut_layer, v.bottom_conductor, v.top_conductor = 100 + i, i, i + 1
        v.resistance = ohm * area_um2
        tech.add_via(v)
        geometry[100 + i] = cuts[via]
    ports, owner = {}, {}
    for mark, terminals in ((1, a), (-1, b)):
        for t in terminals:
            i = METALS.index(t.layer)
            pieces = (db.Region(t.box) & domain[t.layer]).decompose_convex_to_region()
            for poly in pieces.each():
                ports.setdefault(i, []).append(poly)
                owner[(i, len(ports[i]) - 1)] = mark
    network = pex.RNetExtractor(conductors.layout.dbu).extract(tech, geometry, {}, ports)
    index, side = {}, []
    for node in network.each_node():
        index[node.object_id()] = len(side)
        side.append(owner.get((node.layer(), node.port_index()), 0)
                    if node.type() == pex.RNode.PolygonPort else 0)
    side = np.array(side)
    if not (side == 1).any() or not (side == -1).any():
        raise LeadError("the tesselation network lost a terminal set")
    rows, cols, g = [], [], []
    for element in network.each_element():
        rows.append(index[element.a().object_id()])
        cols.append(index[element.b().object_id()])
        g.append(1.0 / element.resistance())
    laplace = _laplacian(np.array(rows), np.array(cols), np.array(g), len(side))
    into_a = (laplace @ _potentials(laplace, side))[side == 1].sum()
    if not np.isfinite(into_a) or not into_a > 0:
        raise LeadError("the tesselation network carries no current from A to B")
    return Lead(1.0 / into_a, {}, {}, {}, len(side), step_nm, "tess", notes)
