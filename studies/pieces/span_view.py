"""The span view of a piece: a copy of its "c" extraction with a lumped resistor for each branch
of its drawn spans (src/tafgrid/spans.py), each solved by tafgrid.leads on the tile's GDS.

    .venv/bin/python studies/pieces/span_view.py [BUILD] [OUT]

writes OUT/CELL.spice (default BUILD/span_views/five_spans) from BUILD/gds and BUILD/extracted,
and prints each branch's resistance.
"""
import math
import os
import re
import sys
from dataclasses import dataclass, field

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "src"))

from tafgrid import leads, spans  # noqa: E402

PIECES = ("gm_stage", "quad_stage", "load_filter", "level_shifter", "bias_gen")
TERMINALS = {"npn13g2": ("collector", "base", "emitter", "substrate"), "rppd": ("end", "end", "bulk"),
             "cap_cmim": ("top", "bottom")}


class ViewError(RuntimeError):
    """A span view that can't be built: a branch, device, net or line not found or not read."""


def same(a, b):
    return a.lower() == b.lower()


# netlist reading

@dataclass
class Card:
    line: int
    name: str
    kind: str
    nodes: list


@dataclass
class Netlist:
    path: str
    cell: str
    lines: list
    ports: list
    ends: int
    cards: dict = field(default_factory=dict)      # name (lower) -> Card

    def text(self):
        return "\n".join(self.lines) + "\n"


def read_netlist(path, cell):
    """The subcircuit `cell` of a flat netlist; every line in it must be a kit device card, a
    plain R or C, or a comment."""
    try:
        lines = open(path).read().splitlines()
    except OSError as exc:
        raise ViewError(f"{path}: not readable: {exc}") from None
    start = [k for k, l in enumerate(lines) if re.match(rf"^\.subckt\s+{re.escape(cell)}\b", l, re.I)]
    if len(start) != 1:
        raise ViewError(f"{path}: {len(start)} '.subckt {cell}' lines, expected one")
    end = [k for k, l in enumerate(lines) if k > start[0] and re.match(r"^\.ends\b", l, re.I)]
    if not end:
        raise ViewError(f"{path}: no .ends after .subckt {cell}")
    netlist = Netlist(path, cell, lines, lines[start[0]].split()[2:], end[0])
    for k in range(start[0] + 1, end[0]):
        words = lines[k].split()
        where = f"{path}:{k + 1}"
        if not words or words[0].startswith("*"):
            continue
        first = words[0][0].lower()
        if first == "x":
            nodes = [w for w in words[1:] if "=" not in w]
            kind = nodes.pop().lower() if nodes else ""
            if kind not in TERMINALS or len(nodes) != len(TERMINALS[kind]):
                raise ViewError(f"{where}: line not read: {lines[k].strip()}")
            if words[0].lower() in netlist.cards:
                raise ViewError(f"{where}: {words[0]} given twice")
            netlist.cards[words[0].lower()] = Card(k, words[0], kind, nodes)
        elif first in "rc" and len(words) == 4:
            continue
        else:
            raise ViewError(f"{where}: line not read: {lines[k].strip()}")
    return netlist


# branches

@dataclass(frozen=True)
class Devices:
    """Cards of one kind whose terminals sit on the given nets; `terminal` is the one moved. An
    rppd's two ends are told apart by their nets: `end` (moved) and `other`."""
    kind: str
    terminal: str
    nets: tuple

    def describe(self):
        return f"{self.kind} " + ", ".join(f"{role} on {net}" for role, net in self.nets)


def devices(kind, terminal, **nets):
    return Devices(kind, terminal, tuple(sorted(nets.items())))


@dataclass(frozen=True)
class Branch:
    """The set that moves off `net` onto its own node: side 0 (A) or 1 (B) of a span's part.
    part is "K" for a lead, return or mirror, "H.K" for part K of a pair's half H."""
    span: str
    part: str
    side: int
    net: str
    devices: Devices


def _branches(*rows):
    return {node: Branch(span, part, side, net, dev) for node, span, part, side, net, dev in rows}


# node: (span, part, side moved, net, devices moved)
TABLES = {
    "gm_stage": _branches(
        ("RFIN_cc", "q1_base", "0", 1, "RFIN", devices("cap_cmim", "top", top="RFIN")),
        ("b1_q1", "q1_base", "1", 1, "b1", devices("npn13g2", "base", base="b1")),
        ("b2_q2", "q2_base", "0", 1, "b2", devices("npn13g2", "base", base="b2")),
        ("e1_q1", "q1_emitter", "0", 0, "e1", devices("npn13g2", "emitter", emitter="e1")),
        ("e2_q2", "q2_emitter", "0", 0, "e2", devices("npn13g2", "emitter", emitter="e2")),
        ("C1_q1", "q1_collector", "0", 1, "C1", devices("npn13g2", "collector", collector="C1")),
        ("C2_q2", "q2_collector", "0", 1, "C2", devices("npn13g2", "collector", collector="C2")),
        ("VSS_cd", "cd_return", "0", 0, "VSS", devices("cap_cmim", "bottom", top="b2", bottom="VSS")),
        ("tail_qt", "tail", "0.0", 0, "tail", devices("npn13g2", "collector", base="VBT", collector="tail")),
        ("tail_re1", "tail", "0.0", 1, "tail", devices("rppd", "end", end="tail", other="e1")),
        ("tail_re2", "tail", "1.0", 1, "tail", devices("rppd", "end", end="tail", other="e2")),
        ("et_qt", "rt", "0", 0, "et", devices("npn13g2", "emitter", base="VBT", emitter="et")),
        ("VSS_rt", "rt", "1", 0, "VSS", devices("rppd", "end", end="VSS", other="et")),
    ),
    "quad_stage": _branches(
        ("C1_q3q4", "emitters", "0.0", 1, "C1", devices("npn13g2", "emitter", emitter="C1")),
        ("C2_q5q6", "emitters", "1.0", 1, "C2", devices("npn13g2", "emitter", emitter="C2")),
        ("OUTP_q3q5", "outputs", "0.0", 1, "OUTP", devices("npn13g2", "collector", collector="OUTP")),
        ("OUTN_q4q6", "outputs", "1.0", 1, "OUTN", devices("npn13g2", "collector", collector="OUTN")),
        ("LOP_q3q6", "lo", "0.0", 1, "LOP", devices("npn13g2", "base", base="LOP")),
        ("LON_q4q5", "lo", "1.0", 1, "LON", devices("npn13g2", "base", base="LON")),
    ),
    "load_filter": _branches(
        ("VCC_rl1", "loads", "0.0", 1, "VCC", devices("rppd", "end", end="VCC", other="OUTP")),
        ("OUTP_rl1", "loads", "0.1", 0, "OUTP", devices("rppd", "end", end="OUTP", other="VCC")),
        ("VCC_rl2", "loads", "1.0", 1, "VCC", devices("rppd", "end", end="VCC", other="OUTN")),
        ("OUTN_rl2", "loads", "1.1", 0, "OUTN", devices("rppd", "end", end="OUTN", other="VCC")),
    ),
    "level_shifter": _branches(
        ("fp_qf1", "followers", "0.0", 0, "fp", devices("npn13g2", "emitter", emitter="fp")),
        ("IFP_rs1", "followers", "0.1", 0, "IFP", devices("rppd", "end", end="IFP", other="fp")),
        ("fn_qf2", "followers", "1.0", 0, "fn", devices("npn13g2", "emitter", emitter="fn")),
        ("IFN_rs2", "followers", "1.1", 0, "IFN", devices("rppd", "end", end="IFN", other="fn")),
        ("VCC_rc1", "drops", "0.0", 1, "VCC", devices("rppd", "end", end="VCC", other="cf1")),
        ("cf1_qf1", "drops", "0.1", 1, "cf1", devices("npn13g2", "collector", collector="cf1")),
        ("VCC_rc2", "drops", "1.0", 1, "VCC", devices("rppd", "end", end="VCC", other="cf2")),
        ("cf2_qf2", "drops", "1.1", 1, "cf2", devices("npn13g2", "collector", collector="cf2")),
        ("sp_qs1", "re1", "0", 0, "sp", devices("npn13g2", "emitter", emitter="sp")),
        ("VSS_re1", "re1", "1", 0, "VSS", devices("rppd", "end", end="VSS", other="sp")),
        ("sn_qs2", "re2", "0", 0, "sn", devices("npn13g2", "emitter", emitter="sn")),
        ("VSS_re2", "re2", "1", 0, "VSS", devices("rppd", "end", end="VSS", other="sn")),
    ),
    "bias_gen": _branches(
        ("er_qr", "rer", "0", 0, "er", devices("npn13g2", "emitter", emitter="er")),
        ("VSS_rer", "rer", "1", 0, "VSS", devices("rppd", "end", end="VSS", other="er")),
    ),
}


# solving on the GDS

@dataclass
class Solved:
    """One resistor of the view: from `net` to `node`, which carries the moved set's devices."""
    node: str
    net: str
    ohm: float
    devices: Devices
    count: int             # devices in the moved terminal set on the GDS
    port: str = ""         # the pin kept on the net, where the kept set is a tile port
    star: str = ""         # the star's span, for the three legs of one


def _parts(found):
    for name, (kind, terms, *_) in found.items():
        if kind == "pair":
            for h, half in enumerate(terms):
                for k, (a, b) in enumerate(half):
                    yield name, f"{h}.{k}", a, b
        else:
            for k, (a, b) in enumerate(terms):
                yield name, str(k), a, b


def _key(terminals):
    return frozenset((t.layer, t.box.left, t.box.bottom, t.box.right, t.box.top) for t in terminals)


def _is_port(terminals):
    return all(t.name.startswith("pin ") for t in terminals)


def _count(terminals):
    """Devices (or pins) in a terminal set: a kit device's terminals are named 'CARD at (x, y) ...'."""
    return len({re.sub(r"^(\S+ at \([^)]*\)).*$", r"\1", t.name) for t in terminals})


def plan(tile, found, table):
    """[(kind, [(node, set moved, set kept)] or star legs, span)] pairing the spans' parts with
    the table's branches: one resistor a part, three for a star where two parts share a
    device set; parts that several spans share (a pair's half and its lead) are one branch."""
    unique = {}
    for span, part, a, b in _parts(found):
        key = frozenset((_key(a), _key(b)))
        unique.setdefault(key, {"sets": (a, b), "aliases": []})["aliases"].append((span, part))
    groups = list(unique.values())
    owner = {}
    for k, g in enumerate(groups):
        for terminals in g["sets"]:
            if not _is_port(terminals):
                owner.setdefault(_key(terminals), []).append(k)
    parent = list(range(len(groups)))

    def root(k):
        while parent[k] != k:
            k = parent[k]
        return k
    for ks in owner.values():
        for k in ks[1:]:
            parent[root(k)] = root(ks[0])
    components = {}
    for k in range(len(groups)):
        components.setdefault(root(k), []).append(groups[k])

    used, out = set(), []
    for members in components.values():
        aliases = [alias for g in members for alias in g["aliases"]]
        names = ", ".join(f"{s} part {p}" for s, p in aliases)
        entries = {node: b for node, b in table.items() if (b.span, b.part) in aliases}
        sets_of = {alias: g["sets"] for g in members for alias in g["aliases"]}
        moved = {node: sets_of[(b.span, b.part)][b.side] for node, b in entries.items()}
        for node, b in entries.items():
            if _is_port(moved[node]):
                raise ViewError(f"{tile} {node}: the set it moves is the pin {moved[node][0].name}")
        used.update(entries)
        if len(members) == 1:
            if len(entries) != 1:
                raise ViewError(f"{tile} {names}: {len(entries)} branches in the table, expected one")
            (node, b), = entries.items()
            kept = members[0]["sets"][1 - b.side]
            out.append(("lead", node, moved[node], kept))
            continue
        keys = {_key(t) for g in members for t in g["sets"]}
        if len(members) != 2 or len(keys) != 3:
            raise ViewError(f"{tile} {names}: {len(members)} parts on {len(keys)} terminal sets, "
                            "neither a lead nor a star of three")
        if len(entries) != 3 or len({_key(s) for s in moved.values()}) != 3:
            raise ViewError(f"{tile} {names}: a star needs three branches on its three sets, "
                            f"the table gives {len(entries)}")
        out.append(("star", [(node, moved[node]) for node in entries], aliases[0][0]))
    missing = sorted(set(table) - used)
    if missing:
        b = table[missing[0]]
        raise ViewError(f"{tile} {missing[0]}: branch not found: no part {b.part} of span {b.span}")
    return out


def star(r_ab, r_ac, r_bc):
    """Legs (a, b, c) of the star equal to three sets' pairwise resistances, each measured with
    the third set open."""
    legs = ((r_ab + r_ac - r_bc) / 2, (r_ab + r_bc - r_ac) / 2, (r_ac + r_bc - r_ab) / 2)
    if not all(math.isfinite(r) and r >= 0 for r in legs):
        raise ViewError(f"star of {r_ab}, {r_ac}, {r_bc} ohm: a leg {min(legs)} ohm")
    return legs


def solve(tile, conductors, sizes, table=None):
    """[Solved] of one tile on its GDS."""
    try:
        found = spans.terminals(tile, conductors, sizes)
    except (leads.LeadError, KeyError) as exc:
        raise ViewError(f"{tile}: spans not found: {exc}") from None
    return solve_spans(tile, found, conductors, TABLES[tile] if table is None else table)


def solve_spans(tile, found, conductors, table):
    """[Solved] of the spans found on a tile (spans.terminals's form)."""
    out = []
    try:
        for item in plan(tile, found, table):
            if item[0] == "lead":
                _, node, moved, kept = item
                b = table[node]
                ohm = conductors.resistance(moved, kept).ohm
                port = kept[0].name[len("pin "):] if _is_port(kept) else ""
                out.append(Solved(node, b.net, ohm, b.devices, _count(moved), port))
                continue
            _, legs, span = item
            (na, sa), (nb, sb), (nc, sc) = legs
            pair = {}
            for x, y, s, t in ((na, nb, sa, sb), (na, nc, sa, sc), (nb, nc, sb, sc)):
                pair[(x, y)] = conductors.resistance(s, t).ohm
            values = star(pair[(na, nb)], pair[(na, nc)], pair[(nb, nc)])
            for (node, moved), ohm in zip(legs, values):
                b = table[node]
                out.append(Solved(node, b.net, ohm, b.devices, _count(moved), star=span))
    except leads.LeadError as exc:
        raise ViewError(f"{tile}: {exc}") from None
    return out


# the view's netlist

def _select(netlist, dev):
    """[(card, terminal index)] of the cards that `dev` picks."""
    nets = dict(dev.nets)
    out = []
    for card in netlist.cards.values():
        if card.kind != dev.kind:
            continue
        if dev.kind == "rppd":
            a, b = card.nodes[:2]
            if same(a, nets["end"]) and same(b, nets["other"]):
                out.append((card, 0))
            elif same(b, nets["end"]) and same(a, nets["other"]):
                out.append((card, 1))
            continue
        roles = dict(zip(TERMINALS[dev.kind], card.nodes))
        if all(same(roles[role], net) for role, net in nets.items()):
            out.append((card, TERMINALS[dev.kind].index(dev.terminal)))
    return out


def apply(netlist, solved, extra=None, note=""):
    """The view's text: each Solved branch's cards moved onto its node, and its resistor
    (plus extra[node] ohm) from the net."""
    extra = dict(extra or {})
    unknown = sorted(set(extra) - {s.node for s in solved})
    if unknown:
        raise ViewError(f"{netlist.path}: extra resistance on {unknown[0]}, not a branch")
    lines = list(netlist.lines)
    moved, cards = set(), []
    for s in solved:
        nets = dict(s.devices.nets)
        if s.devices.kind == "rppd":
            if same(nets["end"], nets["other"]):
                raise ViewError(f"{netlist.cell} {s.node}: an rppd with both ends on {nets['end']}")
            on_net = nets["end"]
        else:
            on_net = nets.get(s.devices.terminal, "")
        if not same(on_net, s.net):
            raise ViewError(f"{netlist.cell} {s.node}: its {s.devices.describe()} moves no terminal on {s.net}")
        if s.port and not (same(s.port, s.net) and any(same(s.port, p) for p in netlist.ports)):
            raise ViewError(f"{netlist.cell} {s.node}: the pin {s.port} is not the port {s.net} of {netlist.path}")
        picked = _select(netlist, s.devices)
        if not picked:
            raise ViewError(f"{netlist.cell} {s.node}: no {s.devices.describe()} in {netlist.path}")
        if len(picked) != s.count:
            raise ViewError(f"{netlist.cell} {s.node}: {len(picked)} cards of {s.devices.describe()} in "
                            f"{netlist.path}, {s.count} devices on the GDS")
        ohm = s.ohm + extra.pop(s.node, 0.0)
        if not (math.isfinite(ohm) and ohm > 0):
            raise ViewError(f"{netlist.cell} {s.node}: {ohm} ohm")
        net = picked[0][0].nodes[picked[0][1]]
        for card, index in picked:
            if (card.name, index) in moved:
                raise ViewError(f"{netlist.cell} {s.node}: {card.name} terminal {index + 1} moved twice")
            moved.add((card.name, index))
            words = lines[card.line].split()
            node_words = [k for k, w in enumerate(words) if "=" not in w][1:-1]
            words[node_words[index]] = s.node
            lines[card.line] = " ".join(words)
        cards.append(f"Rspan_{s.node} {net} {s.node} {ohm:.6g}")
    lines[netlist.ends:netlist.ends] = cards
    if note:
        lines.insert(0, f"* {note}")
    return "\n".join(lines) + "\n"


def build(tile, gds, extracted, sizes, out, extra=None, solved=None):
    """Writes OUT/TILE.spice, the span view of the extraction; returns (path, [Solved])."""
    if solved is None:
        try:
            conductors = leads.Conductors(gds, tile)
        except leads.LeadError as exc:
            raise ViewError(f"{tile}: {exc}") from None
        solved = solve(tile, conductors, sizes)
    netlist = read_netlist(extracted, tile)
    text = apply(netlist, solved, extra, f"span view of {extracted}: {len(solved)} branch resistors "
                 f"from tafgrid.leads on {gds}")
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, f"{tile}.spice")
    with open(path, "w") as f:
        f.write(text)
    return path, solved


# probes of the benches

def _hierarchy(paths):
    """{subckt (lower): (ports, [(instance, nodes, subckt)])} of the X cards in the files."""
    out = {}
    for path in paths:
        current = None
        for line in open(path).read().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                out[current] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "Xx":
                nodes = [w for w in words[1:] if "=" not in w]
                out[current][1].append((words[0].lower(), nodes[:-1], nodes[-1].lower()))
    return out


def _deck_level(deck_text):
    insts = []
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and not line.startswith("*"):
            nodes = [w for w in words[1:] if "=" not in w]
            insts.append((words[0].lower(), nodes[:-1], nodes[-1].lower()))
    return insts


def _places(tree, top, path, pieces):
    """[(instance path, piece, net)] of the piece nets that a deck node path reaches."""
    words = path.lower().split(".")
    prefix, cell, insts = [], None, top
    for name in words[:-1]:
        match = [i for i in insts if i[0] == name]
        if len(match) != 1 or match[0][2] not in tree:
            raise ViewError(f"probe {path}: no instance {name}")
        prefix.append(name)
        cell = match[0][2]
        insts = tree[cell][1]
    out = []

    def down(cell, prefix, insts, net):
        if cell in pieces:
            out.append((".".join(prefix), cell, net))
            return
        for name, nodes, sub in insts:
            if sub not in tree:
                continue
            for port, node in zip(tree[sub][0], nodes):
                if same(node, net):
                    down(sub, prefix + [name], tree[sub][1], port)
    down(cell, prefix, insts, words[-1])
    return out


def probe_nodes(deck_text, pairs, views, hierarchy_files):
    """{name: (collector path, emitter path)} of the deck's vce pairs, each path at the device's
    own terminal in the view. views: {piece: (original Netlist, view Netlist)}; a pair whose
    device is not found in exactly one piece fails."""
    tree = _hierarchy(hierarchy_files)
    pieces = {}
    for cell, (original, view) in views.items():
        tree[cell] = ([p for p in view.ports], [])
        pieces[cell] = (original, view)
    top = _deck_level(deck_text)
    out = {}
    for name, c_path, e_path in pairs:
        ends = [_places(tree, top, c_path, pieces), _places(tree, top, e_path, pieces)]
        found = []
        for prefix, cell, c_net in ends[0]:
            for prefix_e, cell_e, e_net in ends[1]:
                if prefix_e != prefix:
                    continue
                original, view = pieces[cell]
                cards = [k for k, card in original.cards.items() if card.kind == "npn13g2"
                         and same(card.nodes[0], c_net) and same(card.nodes[2], e_net)]
                if cards:
                    found.append((prefix, original, view, cards))
        if len(found) != 1:
            raise ViewError(f"vce {name}: {len(found)} pieces hold an npn13g2 from {c_path} to {e_path}")
        prefix, original, view, cards = found[0]
        if any(k not in view.cards for k in cards):
            raise ViewError(f"vce {name}: {view.path} lacks a card of {', '.join(cards)}")
        # devices on nodes of their own (a resistive extraction) each get a pair: NAME, NAME.2, ...
        pairs = []
        for k in cards:
            pair = []
            for index, path in ((0, c_path), (2, e_path)):
                node = view.cards[k].nodes[index]
                old = original.cards[k].nodes[index]
                pair.append(path if same(node, old) else f"{prefix}.{node}".lower())
            if tuple(pair) not in pairs:
                pairs.append(tuple(pair))
        for k, pair in enumerate(pairs):
            out[name if k == 0 else f"{name}.{k + 1}"] = pair
    return out


def vce_lines(deck_text):
    return [m.groups() for m in re.finditer(r"^\*\s*vce\s+(\S+)\s+(\S+)\s+(\S+)\s*$", deck_text, re.M)]


def conv_deck(deck_text, nodes):
    """The conv deck with its vce lines on `nodes` and those nodes added to its wrdata line."""
    lines = deck_text.splitlines()
    wr = [k for k, l in enumerate(lines) if l.strip().startswith("wrdata ")]
    if len(wr) != 1:
        raise ViewError(f"conv deck: {len(wr)} wrdata lines, expected one")
    have = {w.lower() for w in lines[wr[0]].split()[2:]}
    extra = []
    for k, line in enumerate(lines):
        m = re.match(r"^\*\s*vce\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line)
        if not m:
            continue
        name = m.group(1)
        more = sorted((n for n in nodes if n.startswith(name + ".")), key=lambda n: int(n.rsplit(".", 1)[1]))
        lines[k] = "\n".join(f"* vce {n} {nodes[n][0]} {nodes[n][1]}" for n in [name] + more)
        for n in [name] + more:
            for node in nodes[n]:
                vector = f"v({node})"
                if vector not in have and vector not in extra:
                    extra.append(vector)
    lines[wr[0]] = " ".join([lines[wr[0]].rstrip()] + extra)
    return "\n".join(lines) + "\n"


QT_RECORD = "compress_vce.txt"


def compress_deck(deck_text, qt):
    """The compress deck with a second record of QT's collector and emitter (a pair, or a list
    of pairs where its devices sit on nodes of their own)."""
    lines = deck_text.splitlines()
    wr = [k for k, l in enumerate(lines) if l.strip().startswith("wrdata ")]
    if len(wr) != 1:
        raise ViewError(f"compress deck: {len(wr)} wrdata lines, expected one")
    pairs = [qt] if isinstance(qt[0], str) else list(qt)
    vectors = " ".join(f"v({c}) v({e})" for c, e in pairs)
    lines.insert(wr[0] + 1, f"wrdata {QT_RECORD} {vectors}")
    return "\n".join(lines) + "\n"


def main(argv):
    build_dir = os.path.abspath(argv[1] if len(argv) > 1 else os.path.join(ROOT, "build"))
    out = os.path.abspath(argv[2] if len(argv) > 2 else os.path.join(build_dir, "span_views", "five_spans"))
    sizes = spans.load_sizes(os.path.join(ROOT, "designs", "sizes.toml"))
    for tile in PIECES:
        try:
            path, solved = build(tile, os.path.join(build_dir, "gds", f"{tile}.gds"),
                                 os.path.join(build_dir, "extracted", f"{tile}.spice"), sizes, out)
        except ViewError as exc:
            print(f"span_view.py: {exc}", file=sys.stderr)
            return 1
        for s in solved:
            print(f"{tile}.{s.node}_ohm = {s.ohm:.4f}")
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
