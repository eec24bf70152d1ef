"""A tile's Magic "c" extraction with the drawn wires' resistance.

    tafgrid extract [--out build] [--magic DIR] CELL ...

reads DIR/CELL.spice (default BUILD/extracted: `signoff extract signoff/magic_c.toml CELL`, Magic's
"c"; for rf_pad, build/magic from src/tafgrid/magic_c.tcl, since signoff extract refuses the ESD
cells) and BUILD/gds/CELL.gds, and writes BUILD/extracted_r/CELL.spice: the same devices and
capacitors, with each net that joins two or more terminals turned into a resistor network.

Terminals are the metal contacts of the kit devices (an npn13G2's base and collector bars and
emitter strip, an rppd's two Metal1 pads, a cmim's TopMetal1 and Metal5 plates, an ESD cell's
two Metal2 combs and outer Metal1 ring) and a port's pin shapes, shorted together. Magic sees no
device in the kit's ESD cells: they are found on the GDS alone (tafgrid.leads.esd_terminals) and
written as the kit's subcircuits, VDD PAD VSS, each terminal on a net that Magic names.
The network is the grid of tafgrid.leads on the net's drawn metal and vias (the kit's typical
ITF), reduced to its terminals: the conductance between each pair is the reduced Laplacian's
entry, so every pairwise resistance equals the direct solve's. A slanted shape (the bond pad's
octagon) enters the grid as the staircase inside it.
A device's substrate or bulk pin has no metal and stays on the net's first node; so do the pins
of a device whose every metal pin is on one net (a dummy), which carries no current.

Capacitance: each of Magic's capacitors is split over its net's nodes in proportion to the
metal area each node holds, a grid node's area counted for each terminal group by its voltage
with that group at 1 V and the others at 0 V. A capacitor between two nets is split over the
nodes of the net with more nodes, its other end on the other net's node with the largest share.
Magic puts the wiring's capacitance to the substrate on the substrate's net (the net of the
devices' substrate and bulk pins, VSS here), so that net counts as one node, its first (the
port), for capacitance: the rings and grid hold the substrate there. The total equals Magic's.

Each device is found on the GDS by matching the layout's devices (kind, size and the metal nets
of their terminals) to Magic's cards, ports first; a device, a size or a connection that differs
from Magic's fails, as do a missing or unreadable input, a line not read, a terminal on no metal
and a net whose terminals lie on metal that is not joined.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
import dataclasses
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from tafgrid import kit, leads

# card model -> pin roles; roles with no metal (substrate, bulk) are None
PINS = {"npn13g2": ("c", "b", "e", None), "rppd": ("r", "r", None), "cap_cmim": ("top", "bot")}
LAYOUT = {"npn13G2": "npn13g2", "rppd": "rppd", "cmim": "cap_cmim"}
SIZE_TOL = 0.005          # um, layout against Magic's printed sizes
PRUNE = 1e-9              # conductances under this share of the largest are left out
CHECK = 1e-5              # pairwise resistance after pruning and printing, relative
CAP_TOL = 1e-6            # written capacitance against Magic's total, relative
STAIR_NM = 1000           # band of the staircase inside a slanted shape (a bond pad)


class ExtractError(RuntimeError):
    """The extraction can't be written: a missing or garbled input, or a layout that differs."""


# Magic's netlist

@dataclass
class Card:
    name: str
    model: str
    nodes: list
    params: dict
    words: list


@dataclass
class Magic:
    path: str
    cell: str
    ports: list
    cards: list = field(default_factory=list)
    caps: list = field(default_factory=list)         # (name, a, b, farad)
    kept: list = field(default_factory=list)         # R lines written as they are

    def nets(self):
        """Every net on a card or a port, in card order, then the ports on no card."""
        out = []
        for n in [n for card in self.cards for n in card.nodes] + self.ports:
            if n not in out:
                out.append(n)
        return out


_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


def number(text, where):
    m = _NUMBER.match(text)
    if not m:
        raise ExtractError(f"{where}: {text!r} is not a number")
    return float(m.group(1)) * _UNITS.get((m.group(2) or "").lower(), 1.0)


def read_magic(path, cell):
    """The subcircuit `cell` of Magic's flat netlist: kit device cards, C and R lines."""
    try:
        lines = open(path).read().splitlines()
    except OSError as exc:
        raise ExtractError(f"{path}: not readable: {exc}") from None
    magic, inside, ended = None, False, False
    for k, line in enumerate(lines, 1):
        where = f"{path}:{k}"
        # an inline comment ("$ **FLOATING" where Magic sees a net with no device) is dropped
        words = line.split(" $ ", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if magic is not None or len(words) < 2 or words[1] != cell:
                raise ExtractError(f"{where}: line not read: {line.strip()}")
            magic, inside = Magic(path, cell, words[2:]), True
        elif head == ".ends" and inside:
            inside, ended = False, True
        elif not inside:
            raise ExtractError(f"{where}: line not read: {line.strip()}")
        elif head[0] == "x":
            nodes = [w for w in words[1:] if "=" not in w]
            model = nodes.pop().lower() if nodes else ""
            if model not in PINS or len(nodes) != len(PINS[model]):
                raise ExtractError(f"{where}: line not read: {line.strip()}")
            params = {}
            for w in words[1:]:
                if "=" in w:
                    key, _, value = w.partition("=")
                    params[key.lower()] = number(value, where)
            magic.cards.append(Card(words[0], model, nodes, params, words))
        elif head[0] == "c" and len(words) == 4:
            magic.caps.append((words[0], words[1], words[2], number(words[3], where)))
        elif head[0] == "r" and len(words) == 4:
            number(words[3], where)
            magic.kept.append(line.strip())
        else:
            raise ExtractError(f"{where}: line not read: {line.strip()}")
    if magic is None or not ended:
        raise ExtractError(f"{path}: no '.subckt {cell}' ... '.ends'")
    return magic


def magic_size(card):
    """(model, size) as the layout's is written: nx, or (w, l) in um."""
    p = card.params
    try:
        if card.model == "npn13g2":
            return card.model, (int(round(p["nx"])),)
        return card.model, (round(p["w"] * 1e6, 3), round(p["l"] * 1e6, 3))
    except KeyError as exc:
        raise ExtractError(f"{card.name}: no {exc} in {' '.join(card.words)}") from None


# the layout's devices

@dataclass
class Device:
    name: str
    model: str
    size: tuple
    pins: list          # [(role, Terminal)]


def _own_box(ly, cell, layer):
    return db.Region(cell.begin_shapes_rec(kit.layer(ly, layer))).merged()


def layout_devices(c):
    """[Device] of every npn13G2, rppd and cmim under the top cell."""
    ly = c.layout
    out, sizes = [], {}
    terms = {"npn13G2": list(zip(c.npn("collector"), c.npn("base"), c.npn("emitter"))),
             "rppd": [], "cmim": list(zip(c.cmim("top"), c.cmim("bottom")))}
    pads = c.rppd()
    terms["rppd"] = list(zip(pads[0::2], pads[1::2]))
    for pcell, model in LAYOUT.items():
        found = list(leads._instances(c.top, pcell))
        if len(found) != len(terms[pcell]):
            raise ExtractError(f"{pcell}: {len(found)} instances and {len(terms[pcell])} terminal sets")
        for (cell, trans), pins in zip(found, terms[pcell]):
            if cell.cell_index() not in sizes:
                sizes[cell.cell_index()] = _size(ly, cell, pcell)
            roles = [r for r in PINS[model] if r]
            out.append(Device(leads._device_name(pcell, trans), model, sizes[cell.cell_index()],
                              list(zip(roles, pins))))
    return out


def _size(ly, cell, pcell):
    if pcell == "npn13G2":
        return (_own_box(ly, cell, "EmWind").count(),)
    layer = "PolyRes" if pcell == "rppd" else "MIM"
    box = _own_box(ly, cell, layer).bbox()
    if box.empty():
        raise ExtractError(f"{cell.name}: no {layer} shape to size it by")
    return (round(box.width() / 1000, 3), round(box.height() / 1000, 3))


def _same_size(a, b):
    return a[0] == b[0] and len(a[1]) == len(b[1]) and all(abs(x - y) <= SIZE_TOL for x, y in zip(a[1], b[1]))


# metal nets of the layout

class Nets:
    """The layout's nets: the conductors joined to each terminal, found once a net."""

    def __init__(self, c):
        self.c, self.domains = c, []

    def of(self, t):
        box = db.Region(t.box)
        if self.c.metal[t.layer].overlapping(box).is_empty():
            raise ExtractError(f"terminal {t.label()} is on no metal ({t.layer})")
        for k, domain in enumerate(self.domains):
            if not domain[t.layer].overlapping(box).is_empty():
                return k
        self.domains.append(self.c.net([t]))
        return len(self.domains) - 1


# matching the layout's devices to Magic's cards

class _Graph:
    def __init__(self, devices, nets, net_colors):
        self.devices = devices          # [(size key, [(role, net index)])]
        self.nets = nets
        self.dev_color = [("dev",) + key for key, _ in devices]
        self.net_color = list(net_colors)
        self.on_net = [[] for _ in range(nets)]
        for d, (_, pins) in enumerate(devices):
            for role, n in pins:
                self.on_net[n].append((role, d))

    def step(self, table):
        def code(sig):
            return table.setdefault(sig, len(table))
        devs = [code(("d", self.dev_color[d], tuple(sorted((r, self.net_color[n]) for r, n in pins))))
                for d, (_, pins) in enumerate(self.devices)]
        nets = [code(("n", self.net_color[n], tuple(sorted((r, self.dev_color[d]) for r, d in self.on_net[n]))))
                for n in range(self.nets)]
        self.dev_color, self.net_color = devs, nets


def _classes(colors):
    out = {}
    for i, col in enumerate(colors):
        out.setdefault(col, []).append(i)
    return out


def match(a, b):
    """{device of a: device of b} and {net of a: net of b} of two _Graphs, or None where no
    one-to-one match exists. Symmetric classes are split by pairing their first members."""
    start = {}
    for g in (a, b):
        g.dev_color = [start.setdefault(x, len(start)) for x in g.dev_color]
        g.net_color = [start.setdefault(x, len(start)) for x in g.net_color]
    fresh = 0
    while True:
        count = -1
        while True:
            table = {}
            a.step(table)
            b.step(table)
            now = len(set(a.dev_color) | set(a.net_color) | set(b.dev_color) | set(b.net_color))
            if now == count:
                break
            count = now
        da, db_ = _classes(a.dev_color), _classes(b.dev_color)
        na, nb = _classes(a.net_color), _classes(b.net_color)
        if any(len(da.get(k, ())) != len(db_.get(k, ())) for k in set(da) | set(db_)):
            return None
        if any(len(na.get(k, ())) != len(nb.get(k, ())) for k in set(na) | set(nb)):
            return None
        wide = sorted(k for k in da if len(da[k]) > 1)
        if not wide:
            nets = {na[k][0]: nb[k][0] for k in na if len(na[k]) == 1}
            if len(nets) != a.nets:
                return None
            devs = {da[k][0]: db_[k][0] for k in da}
            # every matched pair of devices on matched nets, role for role
            for d, e in devs.items():
                if sorted((r, nets[n]) for r, n in a.devices[d][1]) != sorted(b.devices[e][1]):
                    return None
            return devs, nets
        fresh += 1
        k = wide[0]
        a.dev_color[da[k][0]] = -fresh
        b.dev_color[db_[k][0]] = -fresh


# the extraction

@dataclass
class NetPlan:
    name: str
    nodes: list                      # node names, the first is the net's own name
    shares: list                     # metal-area share of each node
    conductance: object = None       # k x k Laplacian, None for a lumped net
    reason: str = ""                 # why a net is lumped


@dataclass
class Extraction:
    cell: str
    magic: Magic
    gds: str
    itf: str
    step_nm: int
    plans: dict                      # net -> NetPlan
    pins: dict                       # (card index, pin index) -> node
    resistors: list                  # (node a, node b, ohm)
    caps: list                       # (node a, node b, farad)
    esd: list = field(default_factory=list)   # (model, layout name, [VDD PAD VSS nodes])
    sub: str = None                  # the substrate's net
    staired: dict = field(default_factory=dict)   # metal -> um2 left out by the staircase
    wires: str = "typ"               # interconnect corner
    caps_from: str = ""              # Magic's netlist of the capacitors, where not magic.path
    domains: dict = field(default_factory=dict)   # net -> {metal: db.Region} of its drawn metal

    def text(self):
        m = self.magic
        networked = [p for p in self.plans.values() if p.conductance is not None]
        lumped = [p for p in self.plans.values() if p.conductance is None]
        total = sum(c[3] for c in m.caps)
        total = sum(c[2] for c in self.caps)
        if self.caps_from:
            source = [f"* devices: {m.path} (Magic \"c\")",
                      f"* capacitance: {self.caps_from} (Magic \"c\" at the style variant {leads.WIRES[self.wires]}, "
                      "on a copy of the GDS labelled with the devices' net names)"]
        else:
            source = [f"* devices and capacitance: {m.path} (Magic \"c\")"]
        lines = [
            f"* {self.cell} with wire resistance at {self.wires} interconnect. Generated by "
            f"`tafgrid extract --wires {self.wires} {self.cell}` (src/tafgrid/extract.py); do not edit.",
            *source,
            f"* wires: {self.gds}, sheet and via resistances of {os.path.basename(self.itf)}, grid step {self.step_nm} nm",
            f"* {len(networked)} nets as resistor networks between their terminals, {len(self.resistors)} resistors; "
            f"capacitance {total * 1e15:.4g} fF (Magic's), split by metal area over each net's nodes; "
            f"to the substrate's net {self.sub}: on its first node",
        ]
        for metal, um2 in self.staired.items():
            lines.append(f"* {metal}: slanted shapes as the staircase inside them ({STAIR_NM} nm bands), "
                         f"{um2:.1f} um2 left out of the wires' grid")
        for p in networked:
            lines.append(f"*   {p.name}: {len(p.nodes)} nodes")
        lines.append(f"* {len(lumped)} nets lumped, one node each:")
        for p in lumped:
            lines.append(f"*   {p.name}: {p.reason}")
        lines.append(f".subckt {m.cell} {' '.join(m.ports)}")
        for i, card in enumerate(m.cards):
            words, k = list(card.words), 0
            for w, word in enumerate(words[1:], 1):
                if "=" in word or k >= len(card.nodes):
                    continue
                words[w] = self.pins[(i, k)]
                k += 1
            lines.append(" ".join(words))
        # the kit's ESD cells, found on the GDS (Magic extracts no device there)
        for k, (model, name, nodes) in enumerate(self.esd):
            lines.append(f"* {name}")
            lines.append(f"XESD{k + 1} {' '.join(nodes)} {model}")
        for k, (a, b, ohm) in enumerate(self.resistors):
            lines.append(f"Rw{k} {a} {b} {ohm:.9g}")
        for k, (a, b, farad) in enumerate(self.caps):
            lines.append(f"Cw{k} {a} {b} {farad:.9g}")
        lines += m.kept
        lines.append(f".ends {m.cell}")
        return "\n".join(lines) + "\n"


def extract(cell, magic_path, gds, itf=None, step_nm=leads.STEP_NM, wires="typ", caps_path=None):
    """The Extraction of one cell at an interconnect corner: the devices from Magic's netlist at
    magic_path, the capacitors from it too or, with caps_path, from Magic's netlist of the
    labelled copy (labelled()) at the corner's style variant."""
    magic = read_magic(magic_path, cell)
    try:
        sheet = itf if itf is not None else leads.read_sheet(wires)
        c = leads.Conductors(gds, cell, sheet, stair_nm=STAIR_NM)
        devices = layout_devices(c)
    except leads.LeadError as exc:
        raise ExtractError(f"{gds}: {exc}") from None
    try:
        esd = leads.esd_terminals(c.layout, c.top)
    except leads.LeadError as exc:
        raise ExtractError(f"{gds}: {exc}") from None
    if not magic.cards and not esd:
        raise ExtractError(f"{magic_path}: no device card in {cell}, and no ESD cell on {gds}")
    nets = Nets(c)
    pin_net = {}
    for d, dev in enumerate(devices):
        for p, (role, t) in enumerate(dev.pins):
            pin_net[(d, p)] = nets.of(t)
    ports = {}
    for name in magic.ports:
        try:
            shapes = c.pins(name, own=True)
        except leads.LeadError as exc:
            raise ExtractError(f"{gds}: port {name}: {exc}") from None
        ports[name] = (shapes, sorted({nets.of(t) for t in shapes}))
        if len(ports[name][1]) > 1:
            raise ExtractError(f"{cell}: port {name}'s {len(shapes)} pins lie on {len(ports[name][1])} "
                               "pieces of metal that the tile does not join")
    magic_nets = magic.nets()
    layout_graph, magic_graph = _graphs(magic, magic_nets, devices, pin_net, ports, len(nets.domains))
    found = match(layout_graph, magic_graph)
    if found is None:
        raise ExtractError(_differ(cell, magic, magic_nets, devices, pin_net, len(nets.domains)))
    dev_map, net_map = found
    card_of = {v: k for k, v in dev_map.items()}
    layout_net = {magic_nets[v]: k for k, v in net_map.items()}
    for name, (_, on) in ports.items():
        if name in layout_net and layout_net[name] not in on:
            raise ExtractError(f"{cell}: port {name} lies on another net than Magic's {name}")

    # terminal groups of each net: the port's pins, then each device pin in card order
    groups = {n: [] for n in magic_nets}
    pins = {}
    for i, card in enumerate(magic.cards):
        dev = devices[card_of[i]]
        metal = [(k, n) for k, (n, r) in enumerate(zip(card.nodes, PINS[card.model])) if r]
        dummy = len({n for _, n in metal}) == 1
        taken = [False] * len(dev.pins)
        for k, n in metal:
            if dummy:
                continue
            role = PINS[card.model][k]
            choice = [p for p, (r, _) in enumerate(dev.pins)
                      if r == role and not taken[p] and pin_net[(card_of[i], p)] == layout_net[n]]
            if not choice:
                raise ExtractError(f"{cell}: {card.name}'s {role} on {n} has no terminal on that net at {dev.name}")
            taken[choice[0]] = True
            groups[n].append(((i, k), [dev.pins[choice[0]][1]]))
    # ESD cells, which Magic does not see: each terminal on a net that Magic names
    named = {v: k for k, v in layout_net.items()}
    esd_nets = []
    for e, (model, name, roles) in enumerate(esd):
        on = []
        for k, (role, terms) in enumerate(roles):
            found = {nets.of(t) for t in terms}
            if len(found) != 1:
                raise ExtractError(f"{cell}: {name}'s {role} lies on {len(found)} pieces of metal that the tile does not join")
            n = named.get(found.pop())
            if n is None:
                raise ExtractError(f"{cell}: {name}'s {role} is on a net that Magic's netlist does not name")
            groups[n].append((("esd", e, k), terms))
            on.append(n)
        esd_nets.append(on)
    plans = {}
    for n in magic_nets:
        own = groups[n]
        if n in ports:
            own = [(("port", n), ports[n][0])] + own
        plans[n] = _plan(c, n, own, nets.domains[layout_net[n]], step_nm, pins, cell)
    for i, card in enumerate(magic.cards):
        for k, n in enumerate(card.nodes):
            pins.setdefault((i, k), plans[n].nodes[0])
    cards = []
    for e, ((model, name, _), on) in enumerate(zip(esd, esd_nets)):
        cards.append((model, name, [pins.setdefault(("esd", e, k), plans[n].nodes[0]) for k, n in enumerate(on)]))
    resistors = []
    for p in plans.values():
        if p.conductance is not None:
            resistors += _resistors(p, cell)
    sub = substrate(magic, {on[2] for on in esd_nets})
    domains = {n: nets.domains[layout_net[n]] for n in magic_nets if n in layout_net}
    source = magic
    if caps_path:
        source = labelled_caps(caps_path, magic, domains)
        magic = dataclasses.replace(magic, kept=source.kept)
    caps = _caps(source, plans, sub)
    check_caps(cell, source, caps)
    return Extraction(cell, magic, gds, c.sheet.path, step_nm, plans, pins, resistors, caps, cards, sub, c.staired,
                      wires, caps_path or "", domains)


# the capacitance of another corner: Magic on a copy of the GDS labelled with the net names

TEXT_LAYERS = [m + ".text" for m in leads.METALS] + [m + ".pin" for m in leads.METALS] + ["TEXT"]


def label_point(domain, avoid):
    """(metal, point) for a net's label: the centre of the largest box of its largest metal,
    away from every via cut (Magic attaches a label to the type under it) and every pin shape
    (Magic makes a label over a pin shape a port)."""
    metal = max(domain, key=lambda m: domain[m].area())
    free = domain[metal] - avoid.sized(100)
    if free.is_empty():
        free = domain[metal]
    boxes = leads._boxes_of(free)
    if not boxes:
        raise ExtractError(f"no {metal} to label")
    box = max(boxes, key=lambda b: (b.area(), -b.left, -b.bottom))
    return metal, box.center()


def labelled(x, gds, out):
    """A flat copy of the GDS whose only labels are the top cell's port labels and one label a
    net of the extraction x that has metal, its name, on the net's metal; returns the labels
    written {net: (metal, point)}. Flat, as signoff extract hands Magic its cells."""
    try:
        ly, top = kit.read_gds(gds, x.cell, ExtractError)
    except kit.KitError as exc:
        raise ExtractError(f"{gds}: {exc}") from None
    ports = set(x.magic.ports)
    kept = []
    for name in TEXT_LAYERS:
        index = kit.layer(ly, name)
        for cell in ly.each_cell():
            shapes = cell.shapes(index)
            texts = [t for t in shapes.each() if t.is_text()]
            if cell.cell_index() == top.cell_index():
                kept += [(index, db.Text(t.text)) for t in texts if t.text_string in ports]
            for t in texts:
                shapes.erase(t)
    top.flatten(-1, True)
    for index, text in kept:
        top.shapes(index).insert(text)
    avoid = db.Region()
    for layer in leads.VIAS + [m + ".pin" for m in leads.METALS]:
        avoid += db.Region(top.shapes(kit.layer(ly, layer)))
    written = {}
    for net, domain in x.domains.items():
        metal = {m: r for m, r in domain.items() if not r.is_empty()}
        if net in ports or not metal:
            continue
        layer, point = label_point(metal, avoid)
        top.shapes(kit.layer(ly, layer + ".text")).insert(db.Text(net, db.Trans(point)))
        written[net] = (layer, point)
    ly.write(out)
    return written


MAGIC_SCRIPT = os.path.join(os.path.dirname(__file__), "magic_c.tcl")
MAGIC_RC = os.path.join("libs.tech", "magic", "ihp-sg13g2.magicrc")


def run_magic(cell, gds, folder, variant, magic="magic"):
    """Magic's "c" extraction (src/tafgrid/magic_c.tcl) of a flat GDS at a style variant of the
    kit's extraction rules, into folder/CELL.spice. Fails on a missing tool, a non-zero exit, a
    style that Magic did not take (it warns and goes on at the nominal one) or no netlist."""
    if shutil.which(magic) is None:
        raise ExtractError(f"{magic}: not found on PATH")
    style = f"ngspice({variant})"
    path = os.path.join(folder, f"{cell}.spice")
    log = os.path.join(folder, f"{cell}.magic.log")
    for old in (path, log):
        if os.path.exists(old):
            os.remove(old)
    env = dict(os.environ, CELL=cell, GDS=os.path.abspath(gds), STYLE=style)
    rc = os.path.join(kit.kit_root(), MAGIC_RC)
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", rc, MAGIC_SCRIPT], cwd=folder, env=env,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = run.stdout + run.stderr
    with open(log, "w") as f:
        f.write(text)
    if run.returncode != 0 or "magic_c: error" in text:
        raise ExtractError(f"Magic on {gds} exited {run.returncode} (log {log})")
    if f'Extraction style is now "{style}"' not in text:
        raise ExtractError(f"Magic did not take the style {style} (log {log})")
    if f"magic_c: wrote {cell}.spice" not in text or not os.path.isfile(path):
        raise ExtractError(f"Magic wrote no {path} (log {log})")
    return path


def labelled_caps(path, magic, domains):
    """Magic's netlist of the labelled copy at another style: a Magic whose capacitors stand on
    the devices' net names. Its ports must be Magic's (in any order), and every labelled net must come back
    under its name; a net it names that the devices' netlist does not is floating metal."""
    other = read_magic(path, magic.cell)
    if sorted(other.ports) != sorted(magic.ports):
        raise ExtractError(f"{path}: ports {' '.join(other.ports)}, not {' '.join(magic.ports)}")
    seen = {n for _, a, b, _ in other.caps for n in (a, b)}
    lost = sorted(n for n in domains if n not in seen and n not in magic.ports)
    if lost:
        raise ExtractError(f"{path}: no capacitor on the labelled net(s) {', '.join(lost)}: a label was lost")
    census = lambda m: sorted((card.model for card in m.cards))  # noqa: E731
    if census(other) != census(magic):
        raise ExtractError(f"{path}: its devices differ from {magic.path}'s")
    # Floating metal gets the 1e15 ohm to ground that signoff extract gives it (its Rfloat lines),
    # so that no node floats: ngspice's operating point took minutes a run without them.
    named = set(magic.nets())
    floating = []
    for _, a, b, _ in other.caps:
        for net in (a, b):
            if net not in named and net != "0" and net not in floating:
                floating.append(net)
    kept = [f"Rfloat{k} {net} 0 1e15" for k, net in enumerate(floating)]
    return Magic(path, magic.cell, magic.ports, magic.cards, other.caps, kept)


def _graphs(magic, magic_nets, devices, pin_net, ports, layout_nets):
    index = {n: k for k, n in enumerate(magic_nets)}
    port_of = {}
    for name, (_, on) in ports.items():
        for k in on:
            if k in port_of:
                raise ExtractError(f"ports {port_of[k]} and {name} are on one net of the layout")
            port_of[k] = name
    mdevs = []
    for card in magic.cards:
        pins = [(r, index[n]) for r, n in zip(PINS[card.model], card.nodes) if r]
        mdevs.append((magic_size(card), pins))
    ldevs = []
    for d, dev in enumerate(devices):
        ldevs.append(((dev.model, dev.size), [(r, pin_net[(d, p)]) for p, (r, _) in enumerate(dev.pins)]))
    # sizes are matched within SIZE_TOL: both sides take the layout's value where they agree
    known = {}
    for key, _ in ldevs:
        known.setdefault(key, key)
    for k, (key, pins) in enumerate(mdevs):
        for lkey in known:
            if _same_size(key, lkey):
                mdevs[k] = (lkey, pins)
                break
    mcolors = [("port", n) if n in magic.ports else ("net",) for n in magic_nets]
    lcolors = [("port", port_of[k]) if k in port_of else ("net",) for k in range(layout_nets)]
    return _Graph(ldevs, layout_nets, lcolors), _Graph(mdevs, len(magic_nets), mcolors)


def _differ(cell, magic, magic_nets, devices, pin_net, layout_nets):
    """Why no match: the devices, the count of nets, or the connections."""
    def census(keys):
        out = {}
        for k in keys:
            out[k] = out.get(k, 0) + 1
        return out
    mine = census((d.model, d.size) for d in devices)
    theirs = census(magic_size(card) for card in magic.cards)
    for key in sorted(set(mine) | set(theirs), key=str):
        have = sum(n for k, n in mine.items() if _same_size(k, key))
        want = sum(n for k, n in theirs.items() if _same_size(k, key))
        if have != want:
            return (f"{cell}: devices differ from Magic's: {have} {key[0]} of size {key[1]} on the GDS, "
                    f"{want} in {magic.path}")
    used = len({n for n in pin_net.values()})
    if used > len(magic_nets):
        return (f"{cell}: a net falls apart: the devices' terminals lie on {used} pieces of joined metal, "
                f"Magic's netlist joins them into {len(magic_nets)} nets")
    if used < len(magic_nets):
        return f"{cell}: the devices' terminals lie on {used} pieces of joined metal, Magic has {len(magic_nets)} nets"
    return f"{cell}: devices differ from Magic's: no one-to-one match of their connections"


def _plan(c, net, own, domain, step_nm, pins, cell):
    """NetPlan of one net from its terminal groups [(key, [Terminal])], the port first."""
    if len(own) < 2:
        reason = "one terminal" if own else "no terminal with metal (a substrate or dummy pin only)"
        for key, _ in own:
            if key[0] != "port":
                pins[key] = net
        return NetPlan(net, [net], [1.0], reason=reason)
    terminals = [t for _, ts in own for t in ts]
    try:
        grid = c.grid(domain, terminals, step_nm)
        cells = [np.unique(np.concatenate([grid.cells_of(t) for t in ts])) for _, ts in own]
    except leads.LeadError as exc:
        raise ExtractError(f"{cell} net {net}: {exc}") from None
    # groups on one piece of metal are one node
    parent = list(range(len(own)))

    def root(i):
        while parent[i] != i:
            i = parent[i]
        return i
    for i in range(len(own)):
        for j in range(i):
            if np.intersect1d(cells[i], cells[j], assume_unique=True).size:
                parent[root(i)] = root(j)
    heads = []
    for i in range(len(own)):
        if root(i) == i:
            heads.append(i)
    if len(heads) < 2:
        for key, _ in own:
            if key[0] != "port":
                pins[key] = net
        return NetPlan(net, [net], [1.0], reason="its terminals share one piece of metal")
    nodes = [net] + [f"{net}__{k}" for k in range(1, len(heads))]
    groups = [[t for i in range(len(own)) if root(i) == h for t in own[i][1]] for h in heads]
    for i, (key, _) in enumerate(own):
        if key[0] != "port":
            pins[key] = nodes[heads.index(root(i))]
    try:
        conductance, shares = grid.reduce(groups)
    except leads.LeadError as exc:
        raise ExtractError(f"{cell}: net {net} falls apart: {exc}") from None
    return NetPlan(net, nodes, list(shares), conductance)


def effective(laplace):
    """Resistance between each pair of a network's nodes (k x k)."""
    plus = np.linalg.pinv(laplace)
    d = np.diag(plus)
    return d[:, None] + d[None, :] - plus - plus.T


def between(laplace, a, b):
    """Resistance between two sets of a network's nodes (indices), each set shorted."""
    k = len(laplace)
    a, b = sorted(set(a)), sorted(set(b))
    if not a or not b or set(a) & set(b):
        raise ExtractError(f"node sets {a} and {b}: each needs a node, and they may share none")
    side = np.zeros(k)
    side[a], side[b] = 1, -1
    free = np.nonzero(side == 0)[0]
    volts = np.where(side == 1, 1.0, 0.0)
    laplace = np.asarray(laplace, dtype=float)
    if len(free):
        fixed = np.nonzero(side != 0)[0]
        volts[free] = np.linalg.solve(laplace[np.ix_(free, free)], -laplace[np.ix_(free, fixed)] @ volts[fixed])
    current = (laplace @ volts)[a].sum()
    if not current > 0:
        raise ExtractError(f"no current between node sets {a} and {b}")
    return 1.0 / current


def _resistors(plan, cell):
    g = -np.array(plan.conductance, dtype=float)
    np.fill_diagonal(g, 0)
    g = (g + g.T) / 2
    keep = g > PRUNE * g.max()
    out, kept = [], np.zeros_like(g)
    for i in range(len(plan.nodes)):
        for j in range(i + 1, len(plan.nodes)):
            if keep[i, j]:
                ohm = float(f"{1.0 / g[i, j]:.9g}")
                out.append((plan.nodes[i], plan.nodes[j], ohm))
                kept[i, j] = kept[j, i] = 1.0 / ohm
    laplace = np.diag(kept.sum(axis=1)) - kept
    want = effective(np.diag(g.sum(axis=1)) - g)
    have = effective(laplace)
    off = ~np.eye(len(g), dtype=bool)
    worst = np.max(np.abs(have[off] - want[off]) / want[off])
    if not worst <= CHECK:
        raise ExtractError(f"{cell} net {plan.name}: the written network is {worst:.2g} off the solved one")
    return out


def substrate(magic, more=()):
    """The net of the devices' substrate and bulk pins, and of the ESD cells' VSS (more);
    None where no device has one."""
    nets = {card.nodes[k] for card in magic.cards for k, r in enumerate(PINS[card.model]) if r is None} | set(more)
    if len(nets) > 1:
        raise ExtractError(f"{magic.path}: substrate and bulk pins on {len(nets)} nets ({', '.join(sorted(nets))})")
    return nets.pop() if nets else None


def _caps(magic, plans, sub):
    """Magic's capacitors on the nodes: see the module's text. Magic gives the wiring's
    capacitance to the substrate on the substrate's net, so a capacitor to that net keeps its
    end there on the net's first node (its port), where the rings and grid hold the substrate."""

    def nodes(net):
        if net in plans and net != sub:
            p = plans[net]
            return list(zip(p.nodes, p.shares))
        return [(net, 1.0)]
    merged = {}
    for name, a, b, farad in magic.caps:
        na, nb = nodes(a), nodes(b)
        if len(nb) > len(na):
            na, nb = nb, na
        other = max(nb, key=lambda x: x[1])[0]
        for node, share in na:
            if share > 0:
                key = (node, other)
                merged[key] = merged.get(key, 0.0) + farad * share
    return [(a, b, f) for (a, b), f in merged.items()]


def check_caps(cell, magic, caps):
    """The written capacitance must be Magic's total within CAP_TOL (a net's shares add up to 1)."""
    total = sum(x[3] for x in magic.caps)
    written = sum(x[2] for x in caps)
    if not abs(written - total) <= CAP_TOL * max(total, 1e-30):
        raise ExtractError(f"{cell}: capacitance {written * 1e15:.6g} fF written, Magic's {total * 1e15:.6g} fF")


def main(cells, build="build", step_nm=leads.STEP_NM, magic_dir=None, wires="typ", caps_dir=None, label_dir=None):
    """Writes BUILD/extracted_r/WIRES/CELL.spice for each cell; with label_dir, also the
    labelled copy of each GDS there (label_dir/CELL.gds) for Magic's run at another style."""
    bad = 0
    if wires not in leads.WIRES:
        print(f"extract: FAIL: interconnect corner {wires!r}: must be one of {', '.join(leads.WIRES)}")
        return 1
    if wires != "typ" and not caps_dir:
        print(f"extract: FAIL: the {wires} corner needs Magic's capacitance at its style (--caps DIR)")
        return 1
    out = os.path.join(build, "extracted_r", wires)
    os.makedirs(out, exist_ok=True)
    if label_dir:
        os.makedirs(label_dir, exist_ok=True)
    for cell in cells:
        start = time.perf_counter()
        magic = os.path.join(magic_dir or os.path.join(build, "extracted"), f"{cell}.spice")
        gds = os.path.join(build, "gds", f"{cell}.gds")
        path = os.path.join(out, f"{cell}.spice")
        made = [path] + ([os.path.join(label_dir, f"{cell}.gds")] if label_dir else [])
        for old in made:
            if os.path.exists(old):
                os.remove(old)
        try:
            if not os.path.isfile(magic):
                raise ExtractError(f"{magic}: no such file (run `make extract`, or `signoff extract signoff/magic_c.toml {cell}`)")
            caps = None
            if caps_dir:
                copy = os.path.join(caps_dir, f"{cell}.gds")
                if not os.path.isfile(copy):
                    raise ExtractError(f"{copy}: no such file (the labelled copy: tafgrid extract --wires typ --label {caps_dir} {cell})")
                caps = run_magic(cell, copy, caps_dir, leads.WIRES[wires])
            x = extract(cell, magic, gds, step_nm=step_nm, wires=wires, caps_path=caps)
            if label_dir:
                labelled(x, gds, made[1])
        except (ExtractError, leads.LeadError) as exc:
            print(f"extract: {cell}: FAIL: {exc}", flush=True)
            bad += 1
            continue
        with open(path, "w") as f:
            f.write(x.text())
        networked = [p for p in x.plans.values() if p.conductance is not None]
        print(f"extract: {cell} at {wires}: {len(networked)} nets networked, {len(x.resistors)} resistors, "
              f"{len(x.plans) - len(networked)} lumped; wrote {path} in {time.perf_counter() - start:.1f} s",
              flush=True)
    print(f"extract: {'PASS' if not bad else 'FAIL'}: {len(cells) - bad} of {len(cells)} cells written at {wires}")
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
