"""The kit's own KLayout LVS deck (run_lvs.py) on one cell, and the reading of its result.

Each run gets a fresh folder, build/klvs/CELL/, that holds the deck's reference (converted from
schematics/CELL.spice), the command line, the deck's stdout and every file the deck writes.
The deck exits 0 on "Netlists don't match", and its wrapper prints PASS whenever the log holds
the positive line, so neither is a verdict (design review R3). A run passes only when all hold:

  1. the deck exited 0, within the time-out;
  2. its log, .lvsdb and extracted netlist were written by this run (mtime at or after the start);
  3. the log holds the positive line, not the negative one, and was compared in deep mode and in
     strict port mode;
  4. neither the log nor the stdout holds another ERROR, WARNING or Traceback line;
  5. the log names this run's layout and reference as its inputs;
  6. the .lvsdb cross-reference has each circuit, device, net and pin matched, with a device.

The deck's reader knows device cards only (M C R Q L D): an X card of a kit device is read as a
call of an undefined subcircuit and vanishes from the comparison. The reference schematics use
X cards, as netgen and signoff want them, so `deck_reference` writes the deck's copy with the
deck's own prefix letter for each device (PREFIX_MAP in its globals.lvs). A call of one of our
own subcircuits (pair_tile's hbt_pair) stays an X card, and its schematic is written ahead of it.

The deck runs in deep mode (`--run_mode=deep`, MODE). In its default flat mode every label of
every subcell names the net it sits on, so a tile's ports read "A1,B1,VBRF" against "VBRF", and
the two halves of a differential tile can't be told apart by name ("ambiguous group of nets").
In deep mode a cell's nets take the names of that cell's own labels only.
"""
import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, field

from tafgrid import kit

DECK_DIR = os.path.join("libs.tech", "klayout", "tech", "lvs")
DECK = os.path.join(DECK_DIR, "run_lvs.py")
GLOBALS = os.path.join(DECK_DIR, "rule_decks", "globals.lvs")
POSITIVE = "Congratulations! Netlists match."
NEGATIVE = "Netlists don't match"
STRICT_PORTS = "Starting SG13G2 LVS Comparison in strict port mode."
MODE = "deep"
MODE_LINE = "deep  mode is enabled."      # the deck's own spelling, two spaces

# Models the converter has been tried on with the deck: prefix letter and terminal count.
RULES = {
    "npn13G2": ("Q", 4),
    "rppd": ("R", 3),
    "cap_cmim": ("C", 2),
    "dantenna": ("D", 2),
    "dpantenna": ("D", 2),
    "sg13_hv_nmos": ("M", 4),
    "sg13_hv_pmos": ("M", 4),
    "diodevdd_2kv": ("D", 3),
    "diodevss_2kv": ("D", 3),
    "diodevdd_4kv": ("D", 3),
    "diodevss_4kv": ("D", 3),
    "ptap1": ("R", 2),
    "ntap1": ("R", 2),
}
# The kit's ESD models take VDD PAD VSS, and the deck's reader takes a D card of them in that
# order (custom_reader.lvs: diodevdd as B E C, diodevss as C E B, of its Esd3Term).
# The deck compares the emitter size, read as 0 when the card leaves it out, while the
# schematics give Nx alone. The kit's npn13G2 PCell draws its default emitter, so that default
# is written for a card that has none.
EMITTER = {"npn13G2": ("we", "le")}

_CELL = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_FAULT = re.compile(r"\b(ERROR|WARNING|Error|Warning)\b|Traceback")
_SUMMARY = re.compile(r"\bKey (errors|warnings):\s*$")
_MESSAGE = re.compile(r"M\([EW] B\('((?:[^'\\]|\\.)*)'\)\)")


class ConversionError(ValueError):
    """The schematic can't be given to the deck as written."""


@dataclass
class Result:
    ok: bool        # True only on a run that meets every condition above
    verdict: str    # "match", "mismatch" or "error"
    reason: str     # one line
    folder: str = ""
    seconds: float = 0.0


def _error(reason, folder=""):
    return Result(False, "error", reason, folder)


# Reference for the deck

@dataclass
class Card:
    name: str
    nets: list
    model: str
    params: list = field(default_factory=list)     # [(key, value)] as written
    line: int = 0


def read_subckt(path, cell):
    """(ports, cards) of subcircuit `cell`; any line that is not a comment, a card or the
    subcircuit's own .subckt, .ends or .end stops with its line number."""
    try:
        text = open(path, encoding="utf-8").read()
    except (OSError, UnicodeDecodeError) as exc:
        raise ConversionError(f"{path}: not readable: {exc}") from None

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ConversionError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))

    ports, cards, state = None, [], "before"
    for number, line in lines:
        if any(c in line for c in ";$"):
            raise ConversionError(f"{path}:{number}: inline comment not read: {line}")
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and state == "before" and len(words) >= 2 and words[1] == cell:
            ports, state = words[2:], "inside"
        elif head == ".ends" and state == "inside" and words[1:] in ([], [cell]):
            state = "after"
        elif head == ".end" and state == "after" and len(words) == 1:
            state = "end"
        elif head.startswith("x") and state == "inside":
            cards.append(_card(path, number, words))
        else:
            raise ConversionError(f"{path}:{number}: line not read: {line}")
    if state == "before":
        raise ConversionError(f"{path}: no .subckt {cell}")
    if state == "inside":
        raise ConversionError(f"{path}: .subckt {cell} has no .ends")
    if len(set(ports)) != len(ports):
        raise ConversionError(f"{path}: .subckt {cell} names a port twice")
    return ports, cards


def _card(path, number, words):
    positional, params = [], []
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise ConversionError(f"{path}:{number}: parameter {word!r} not read")
            params.append((key, value))
        elif params:
            raise ConversionError(f"{path}:{number}: {word!r} after the parameters")
        else:
            positional.append(word)
    if len(positional) < 3:
        raise ConversionError(f"{path}:{number}: card with no nets: {' '.join(words)}")
    return Card(positional[0], positional[1:-1], positional[-1], params, number)


def deck_prefixes(pdk_root=None):
    """{model: prefix letter} from the PREFIX_MAP of the deck's globals.lvs."""
    path = os.path.join(kit.kit_root(pdk_root), GLOBALS)
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as exc:
        raise ConversionError(f"deck globals not readable: {exc}") from None
    block = re.search(r"^PREFIX_MAP\s*=\s*\{(.*?)^\}", text, re.M | re.S)
    if not block:
        raise ConversionError(f"{path}: no PREFIX_MAP")
    prefixes = dict(re.findall(r"'([^']+)'\s*=>\s*'([A-Z])'", block.group(1)))
    if not prefixes:
        raise ConversionError(f"{path}: PREFIX_MAP holds no entry")
    return prefixes


def emitter_defaults(model):
    """{we: "0.07u", le: "0.9u"}: the default emitter of the kit's PCell `model`."""
    lib = kit.load_pcells()
    declaration = lib.layout().pcell_declaration(model)
    if declaration is None:
        raise ConversionError(f"the kit has no PCell {model}")
    defaults = {p.name: p.default for p in declaration.get_parameters()}
    missing = [k for k in EMITTER[model] if k not in defaults]
    if missing:
        raise ConversionError(f"PCell {model} has no parameter {', '.join(missing)}")
    return {k: str(defaults[k]) for k in EMITTER[model]}


def gather(schematic, cell):
    """[(name, ports, cards)] of `cell` and of every subcircuit it calls, callees first. A card
    whose model has no rule calls a subcircuit, read from MODEL.spice beside `schematic`."""
    folder = os.path.dirname(os.path.abspath(schematic))
    done, order = {}, []

    def visit(path, name, chain):
        if name in chain:
            raise ConversionError(f"{name}: calls itself through {' -> '.join(chain + [name])}")
        if name in done:
            return done[name]
        ports, cards = read_subckt(path, name)
        for card in cards:
            if card.model in RULES:
                continue
            callee = os.path.join(folder, f"{card.model}.spice")
            if not os.path.isfile(callee):
                raise ConversionError(f"{card.name}: model {card.model} has no rule for the deck's "
                                      f"reference and no schematic {callee}")
            if card.params:
                raise ConversionError(f"{card.name}: a call of subcircuit {card.model} with parameters "
                                      f"is not taken: {' '.join(f'{k}={v}' for k, v in card.params)}")
            callee_ports = visit(callee, card.model, chain + [name])
            if len(card.nets) != len(callee_ports):
                raise ConversionError(f"{card.name}: {card.model} takes {len(callee_ports)} nets, "
                                      f"the card has {len(card.nets)}")
        done[name] = ports
        order.append((name, ports, cards))
        return ports

    visit(schematic, cell, [])
    return order


def convert(cards, prefixes, subcircuits=()):
    """The deck's cards: each kit device named with the deck's prefix letter for its model (an
    npn13G2 with the PCell's emitter where the card gives none); a call of one of `subcircuits`
    as written.

    Every device is kept, also one with every terminal on one net (a dummy). In deep mode the deck
    purges such devices before the alignment flattens the kit's PCell cells into our cells, and
    inside its PCell a dummy's terminals are apart, so the deck keeps and compares it."""
    out = []
    for card in cards:
        rule = RULES.get(card.model)
        if rule is None and card.model in subcircuits:
            out.append(card)
            continue
        if rule is None:
            raise ConversionError(f"{card.name}: model {card.model} has no rule for the deck's reference")
        letter, count = rule
        if prefixes.get(card.model) != letter:
            raise ConversionError(f"{card.name}: the deck's PREFIX_MAP gives {card.model} "
                                 f"{prefixes.get(card.model)!r}, not {letter!r}")
        if len(card.nets) != count:
            raise ConversionError(f"{card.name}: {card.model} takes {count} nets, the card has {len(card.nets)}")
        params = list(card.params)
        if card.model in EMITTER:
            given = {k.lower() for k, _ in params}
            params += [(k, v) for k, v in emitter_defaults(card.model).items() if k.lower() not in given]
        out.append(Card(letter + card.name[1:], list(card.nets), card.model, params, card.line))
    return out


def deck_reference(schematic, cell, out, pdk_root=None):
    """Write the deck's reference for `cell` to `out`, the subcircuits it calls first; returns
    the names of the subcircuits written, `cell` last."""
    circuits = gather(schematic, cell)
    prefixes = deck_prefixes(pdk_root)
    names = [name for name, _, _ in circuits]
    lines = [f"* {cell}: reference for the kit's KLayout LVS deck, converted from {schematic}"]
    for name, ports, cards in circuits:
        lines.append(f".subckt {name} {' '.join(ports)}")
        for c in convert(cards, prefixes, names):
            lines.append(" ".join([c.name] + c.nets + [c.model] + [f"{k}={v}" for k, v in c.params]))
        lines.append(f".ends {name}")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    return names


def read_deck_reference(path):
    """[(name, ports, cards)] of a reference written by deck_reference."""
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as exc:
        raise ConversionError(f"{path}: not readable: {exc}") from None
    circuits, current = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) >= 2 and current is None:
            current = (words[1], words[2:], [])
        elif current is not None and words == [".ends", current[0]]:
            circuits.append(current)
            current = None
        elif current is not None and words[0][0] in "QRCDMX":
            current[2].append(_card(path, number, words))
        else:
            raise ConversionError(f"{path}:{number}: line not read: {line}")
    if current is not None or not circuits:
        raise ConversionError(f"{path}: no whole .subckt")
    return circuits


def differences(schematic, deck_ref, cell):
    """Every way the deck's reference differs from the schematic and the subcircuits it calls,
    beyond the one allowed change (an emitter size added to an npn13G2 card that gives none).
    An empty list: equal in circuits, devices and nets."""
    wanted = gather(schematic, cell)
    written = read_deck_reference(deck_ref)
    found = []
    if [n for n, _, _ in written] != [n for n, _, _ in wanted]:
        found.append(f"subcircuits {[n for n, _, _ in written]} against {[n for n, _, _ in wanted]}")
    deck = {name: (ports, cards) for name, ports, cards in written}
    for name, ports, cards in wanted:
        if name not in deck:
            continue
        deck_ports, deck_cards = deck[name]
        where = "" if name == cell else f"{name}: "
        if deck_ports != ports:
            found.append(f"{where}ports {deck_ports} against {ports}")
        found += [where + f for f in _card_differences(cards, deck_cards)]
    return found


def _card_differences(cards, deck_cards):
    found, by_name = [], {}
    for d in deck_cards:
        if d.name[1:] in by_name:
            found.append(f"{d.name}: named twice")
        by_name[d.name[1:]] = d
    for c in cards:
        d = by_name.pop(c.name[1:], None)
        if d is None:
            found.append(f"{c.name}: missing")
            continue
        rule = RULES.get(c.model)
        letter = rule[0] if rule else "X"
        if d.name[0] != letter:
            found.append(f"{c.name}: written as {d.name}")
        if (d.model, d.nets) != (c.model, c.nets):
            found.append(f"{c.name}: {d.model} {d.nets} against {c.model} {c.nets}")
        added = dict(d.params[len(c.params):])
        if d.params[:len(c.params)] != c.params:
            found.append(f"{c.name}: parameters {d.params} against {c.params}")
        elif added and (c.model not in EMITTER or added != emitter_defaults(c.model)
                        or {k.lower() for k, _ in c.params} & set(added)):
            found.append(f"{c.name}: added parameters {added}")
    found += [f"{d.name}: not in the schematic" for d in by_name.values()]
    return found


# Reading of a run

def _fresh(path, started_at, what):
    """None when `path` was written by this run, else the reason."""
    try:
        mtime = os.stat(path).st_mtime
    except OSError:
        return f"{what} not written: {path}"
    if mtime < started_at:
        return f"stale {what}: modified {started_at - mtime:.3f} s before this run started"
    return None


def _faults(lines):
    """ERROR, WARNING and Traceback lines other than the negative verdict and the wrapper's
    summary headings."""
    return [l.strip() for l in lines
            if _FAULT.search(l) and NEGATIVE not in l and not _SUMMARY.search(l)]


def read_log(path, started_at):
    """The verdict of the deck's log alone: "match" only on the positive line, in deep mode and
    strict port mode, with no negative line and no other ERROR or WARNING line, in a fresh file."""
    stale = _fresh(path, started_at, "deck log")
    if stale:
        return _error(stale)
    try:
        lines = open(path, encoding="utf-8", errors="replace").read().splitlines()
    except OSError as exc:
        return _error(f"deck log not readable: {exc}")
    positive = any(POSITIVE in l for l in lines)
    negative = any(NEGATIVE in l for l in lines)
    if positive and negative:
        return _error("deck log holds both verdict lines")
    if not positive and not negative:
        return _error("deck log holds no verdict line")
    faults = _faults(lines)
    if faults:
        return _error(f"deck log: {faults[0]}")
    if negative:
        return Result(False, "mismatch", NEGATIVE)
    if not any(STRICT_PORTS in l for l in lines):
        return _error(f"deck log: positive line without \"{STRICT_PORTS}\"")
    if not any(MODE_LINE in l for l in lines):
        return _error(f"deck log: positive line without \"{MODE_LINE}\"")
    return Result(True, "match", POSITIVE)


def read_lvsdb(path):
    """(all matched, one-line summary) of the cross-reference in a .lvsdb file, and of the
    error and warning messages it holds (a port mismatch is only a message there)."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(path)
        text = open(path, encoding="utf-8", errors="replace").read()
    except Exception as exc:
        return False, f"lvsdb not readable: {exc}"
    messages = [m.replace("\\'", "'") for m in _MESSAGE.findall(text)]
    layout, reference, xref = lvs.netlist(), lvs.reference, lvs.xref()
    layout_circuits = [c.name for c in layout.each_circuit()] if layout else []
    reference_circuits = [c.name for c in reference.each_circuit()] if reference else []
    if not layout_circuits and not reference_circuits:
        return False, "lvsdb: layout and reference netlists hold no circuit"
    if not reference_circuits:
        return False, f"lvsdb: reference netlist holds no circuit (layout: {' '.join(layout_circuits)})"
    if not layout_circuits:
        return False, f"lvsdb: layout netlist holds no circuit (reference: {' '.join(reference_circuits)})"
    if xref is None:
        return False, "lvsdb: no cross-reference"

    match = db.NetlistCrossReference.Match
    notes, devices = [], 0
    for pair in xref.each_circuit_pair():
        first, second = pair.first(), pair.second()
        name = first.name if first else second.name
        if first is None or second is None:
            notes.append(f"circuit {name} only in the {'reference' if first is None else 'layout'}")
            continue
        odd = {"devices": [], "nets": [], "pins": []}
        for kind, pairs in (("devices", xref.each_device_pair(pair)), ("nets", xref.each_net_pair(pair)),
                            ("pins", xref.each_pin_pair(pair))):
            for p in pairs:
                devices += kind == "devices"
                if p.status() != match or p.first() is None or p.second() is None:
                    odd[kind].append(_side(p))
        if pair.status() != match or any(odd.values()):
            parts = [f"{k} {' '.join(v[:6])}" for k, v in odd.items() if v]
            notes.append(f"{name} {pair.status()}" + (": " + "; ".join(parts) if parts else ""))
    if messages:
        notes.append(f"{len(messages)} messages, first: {messages[0]}")
    if notes:
        return False, "lvsdb: " + " | ".join(notes)
    if devices == 0:
        return False, "lvsdb: no device compared"
    return True, f"lvsdb: all matched, {devices} device pair{'s' if devices != 1 else ''}"


def _side(pair):
    """'L:$1' or 'R:A1' or 'L:$1=R:A1' for a cross-reference pair."""
    def name(obj):
        return obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name
    first, second = pair.first(), pair.second()
    parts = ([f"L:{name(first)}"] if first else []) + ([f"R:{name(second)}"] if second else [])
    return "=".join(parts)


def read_run(folder, cell, started_at, returncode, layout, reference):
    """The verdict of one run of the deck, from the files in its folder."""
    out_path = os.path.join(folder, "klvs.out")
    log_path = os.path.join(folder, f"{cell}.log")
    try:
        out_lines = open(out_path, encoding="utf-8", errors="replace").read().splitlines()
    except OSError:
        out_lines = []
    last = next((l.strip() for l in reversed(out_lines) if l.strip()), "(no output)")
    if returncode < 0:
        return _error(f"deck ended by signal {-returncode}", folder)
    if returncode != 0:
        return _error(f"deck exit code {returncode}: {last}", folder)

    res = read_log(log_path, started_at)
    res.folder = folder
    if res.verdict == "error":
        return res
    faults = _faults(out_lines)
    if faults:
        return _error(f"deck output: {faults[0]}", folder)
    text = "\n".join(open(log_path, encoding="utf-8", errors="replace").read().splitlines())
    for what, path in (("layout", layout), ("reference", reference)):
        mark = {"layout": "LVS runset on ", "reference": "Netlist file: "}[what]
        if f"{mark}{os.path.abspath(path)}\n" not in text + "\n":
            return _error(f"deck log does not name this run's {what} {os.path.abspath(path)}", folder)

    for what, path in (("lvsdb", os.path.join(folder, f"{cell}.lvsdb")),
                       ("extracted netlist", os.path.join(folder, f"{cell}_extracted.cir"))):
        stale = _fresh(path, started_at, what)
        if stale:
            return _error(stale, folder)
    matched, summary = read_lvsdb(os.path.join(folder, f"{cell}.lvsdb"))
    if res.verdict == "match" and not matched:
        return _error(f"deck log says match, but {summary}", folder)
    if res.verdict == "mismatch":
        return Result(False, "mismatch", f"{NEGATIVE}; {summary}", folder)
    return Result(True, "match", f"{POSITIVE} ({summary.removeprefix('lvsdb: ')})", folder)


# One run

def run(cell, layout, schematic, folder, python=None, pdk_root=None, timeout_s=120):
    """One run of the deck on `layout` (top cell `cell`) against the deck's copy of
    `schematic`, in `folder`, which is emptied first."""
    t0 = time.monotonic()
    res = _run(cell, layout, schematic, folder, python, pdk_root, timeout_s)
    res.seconds = time.monotonic() - t0
    return res


def _run(cell, layout, schematic, folder, python, pdk_root, timeout_s):
    if not _CELL.match(cell):
        return _error(f"cell name {cell!r} is not a SPICE name")
    folder = os.path.abspath(folder)
    try:
        if os.path.lexists(folder):
            shutil.rmtree(folder)
        os.makedirs(folder)
    except OSError as exc:
        return _error(f"run folder not usable: {exc}", folder)

    for what, path in (("layout", layout), ("schematic", schematic)):
        if not os.path.isfile(path):
            return _error(f"{what} missing: {path}", folder)
    try:
        deck = os.path.join(kit.kit_root(pdk_root), DECK)
    except kit.KitError as exc:
        return _error(str(exc), folder)
    if not os.path.isfile(deck):
        return _error(f"deck missing: {deck}", folder)
    python = python if python is not None else os.environ.get("PYTHON_EXE", "")
    if not python:
        return _error("PYTHON_EXE is not set: the deck needs a python with the klayout module", folder)
    if shutil.which(python) is None:
        return _error(f"python of the deck not found: {python}", folder)

    reference = os.path.join(folder, f"{cell}.reference.spice")
    try:
        deck_reference(schematic, cell, reference, pdk_root)
        wrong = differences(schematic, reference, cell)
    except (ConversionError, kit.KitError) as exc:
        return _error(f"reference: {exc}", folder)
    if wrong:
        return _error(f"reference differs from {schematic}: {wrong[0]}", folder)

    argv = [python, deck, f"--layout={os.path.abspath(layout)}", f"--netlist={reference}",
            f"--run_dir={folder}", f"--topcell={cell}", f"--run_mode={MODE}"]
    # The start time is the mtime of a file written now, on the same clock as the deck's files.
    cmd_file = os.path.join(folder, "klvs.cmd")
    with open(cmd_file, "w") as f:
        f.write(" ".join(f"'{a}'" for a in argv) + "\n")
    started_at = os.stat(cmd_file).st_mtime

    env = dict(os.environ, NO_COLOR="1")
    if pdk_root is not None:
        env["PDK_ROOT"] = pdk_root
    with open(os.path.join(folder, "klvs.out"), "wb") as out:
        proc = subprocess.Popen(argv, cwd=folder, stdin=subprocess.DEVNULL, stdout=out,
                                stderr=subprocess.STDOUT, env=env, start_new_session=True)
        try:
            proc.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            return _error(f"deck timed out after {timeout_s} s", folder)
    return read_run(folder, cell, started_at, proc.returncode, layout, reference)


def run_cell(cell, build="build", schematics="schematics", runs=None, **kw):
    """run() on build/gds/CELL.gds against schematics/CELL.spice, in build/klvs/CELL/."""
    return run(cell, os.path.join(build, "gds", f"{cell}.gds"),
               os.path.join(schematics, f"{cell}.spice"),
               os.path.join(runs or os.path.join(build, "klvs"), cell), **kw)
