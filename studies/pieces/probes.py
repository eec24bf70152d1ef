"""The netlist reader of the piece views and the probes of their conv and compress decks."""
import re
from dataclasses import dataclass, field

TERMINALS = {"npn13g2": ("collector", "base", "emitter", "substrate"), "rppd": ("end", "end", "bulk"),
             "cap_cmim": ("top", "bottom")}


class NetlistError(RuntimeError):
    """A netlist line not read, or a card, net or probe not found."""


def same(a, b):
    return a.lower() == b.lower()


# reading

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
        raise NetlistError(f"{path}: not readable: {exc}") from None
    start = [k for k, l in enumerate(lines) if re.match(rf"^\.subckt\s+{re.escape(cell)}\b", l, re.I)]
    if len(start) != 1:
        raise NetlistError(f"{path}: {len(start)} '.subckt {cell}' lines, expected one")
    end = [k for k, l in enumerate(lines) if k > start[0] and re.match(r"^\.ends\b", l, re.I)]
    if not end:
        raise NetlistError(f"{path}: no .ends after .subckt {cell}")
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
                raise NetlistError(f"{where}: line not read: {lines[k].strip()}")
            if words[0].lower() in netlist.cards:
                raise NetlistError(f"{where}: {words[0]} given twice")
            netlist.cards[words[0].lower()] = Card(k, words[0], kind, nodes)
        elif first in "rc" and len(words) == 4:
            continue
        else:
            raise NetlistError(f"{where}: line not read: {lines[k].strip()}")
    return netlist


# probes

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
            raise NetlistError(f"probe {path}: no instance {name}")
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
            raise NetlistError(f"vce {name}: {len(found)} pieces hold an npn13g2 from {c_path} to {e_path}")
        prefix, original, view, cards = found[0]
        if any(k not in view.cards for k in cards):
            raise NetlistError(f"vce {name}: {view.path} lacks a card of {', '.join(cards)}")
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
        raise NetlistError(f"conv deck: {len(wr)} wrdata lines, expected one")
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
        raise NetlistError(f"compress deck: {len(wr)} wrdata lines, expected one")
    pairs = [qt] if isinstance(qt[0], str) else list(qt)
    vectors = " ".join(f"v({c}) v({e})" for c, e in pairs)
    lines.insert(wr[0] + 1, f"wrdata {QT_RECORD} {vectors}")
    return "\n".join(lines) + "\n"
