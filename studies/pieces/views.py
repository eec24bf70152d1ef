"""The benches on mixer_top with the laid-out pieces in place of their reference schematics.

    .venv/bin/python studies/pieces/views.py [--build BUILD] [--out OUT] [--views V,...]
                                             [--benches conv,noise,compress,dc] [--samples 40]
    .venv/bin/python studies/pieces/views.py --imbalance [--even] [--build BUILD] [--out OUT]
    .venv/bin/python studies/pieces/views.py --series 0,1,2,4 [--corner slow] [--build BUILD] [--out OUT]

Views (VIEWS below) are folders of the nine mixer netlists, each run by `signoff sim` through a
study configuration whose [library] schematic points at the folder. The extractions are
BUILD/extracted/CELL.spice (`signoff extract`, Magic "c") and, for five_r and five_r_high,
BUILD/extracted_r/typ/CELL.spice and BUILD/extracted_r/high/CELL.spice (`tafgrid extract`, the same
with the drawn wires' resistance at typ and at high-end interconnect); the GDS BUILD/gds/CELL.gds.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
for sub in ("src", "tests", os.path.join("studies", "gm_leads")):
    sys.path.insert(0, os.path.join(ROOT, sub))
sys.path.insert(0, HERE)

import nf_leads  # noqa: E402
import probes  # noqa: E402
from benchrun import MIXER_CELLS  # noqa: E402
from probes import TERMINALS, same  # noqa: E402
from tafgrid import spans  # noqa: E402
from tafgrid.sizing.spice import CORNERS  # noqa: E402

PIECES = ("gm_stage", "quad_stage", "load_filter", "level_shifter", "bias_gen")
VIEWS = {
    "schematic": (),
    "gm_stage": ("gm_leads",),
    "quad_stage": ("quad_stage",),
    "both": ("gm_leads", "quad_stage"),
    "five": ("gm_leads",) + PIECES[1:],
    "five_c": ("extracted",),
    "five_r": ("extracted_r",),
    "five_r_high": ("extracted_r_high",),
}
BENCHES = ("conv", "noise", "compress", "dc", "vce_large")
# figure: the worse of two values
WORSE = {"gain_db": min, "gain_base_db": min, "loft_db": min, "vce_peak_v": max, "qt_vce_op_v": min,
         "qt_vce_least_v": min, "nf_static_db": max, "nf_core_db": max, "nf_pad_rise_db": max,
         "p1db_dbm": min, "gain_ref_db": min, "qt_vce_top_v": min, "idd_ma": max}
IMBALANCE_CORNER = "fast"
_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    pass


# pins of one half of a path

@dataclass(frozen=True)
class Pins:
    """The pin `pin` of the `count` cards of one kind whose other named pins sit on the given
    nets. Nets are the schematic's: a node such as e2__3 of a resistive extraction is on e2. An
    rppd's ends are told apart by their nets, `end` the pin taken and `other` the far one."""
    kind: str
    pin: str
    count: int
    nets: tuple

    def describe(self):
        return f"{self.kind} {self.pin} pins with " + ", ".join(f"{role} on {net}" for role, net in self.nets)


def pins(kind, pin, count, **nets):
    roles = ("end", "other") if kind == "rppd" else TERMINALS.get(kind, ())
    if pin not in roles or not nets or any(role not in roles for role in nets) \
            or (kind == "rppd" and set(nets) != {"end", "other"}):
        raise StudyError(f"no {kind} pin {pin} selected by {', '.join(nets)}")
    return Pins(kind, pin, count, tuple(sorted(nets.items())))


def net_of(node):
    return node.split("__")[0]


def select(netlist, chosen):
    """[(card, pin index)] of the cards that `chosen` picks."""
    nets = dict(chosen.nets)
    out = []
    for card in netlist.cards.values():
        if card.kind != chosen.kind:
            continue
        if chosen.kind == "rppd":
            a, b = (net_of(n) for n in card.nodes[:2])
            if same(a, nets["end"]) and same(b, nets["other"]):
                out.append((card, 0))
            elif same(b, nets["end"]) and same(a, nets["other"]):
                out.append((card, 1))
            continue
        roles = dict(zip(TERMINALS[chosen.kind], card.nodes))
        if all(same(net_of(roles[role]), net) for role, net in nets.items()):
            out.append((card, TERMINALS[chosen.kind].index(chosen.pin)))
    return out


def in_series(path, cell, edits):
    """Rewrites a piece's netlist with a resistor in series with each pin that the edits pick,
    edits being [(case, Pins, ohm)]; returns the resistors' lines. The pin moves onto a node of
    its own and the resistor joins it to the pin's old node. Edits of the same pins add up."""
    netlist = probes.read_netlist(path, cell)
    merged = {}
    for case, chosen, ohm in edits:
        cases, total = merged.get(chosen, ([], 0.0))
        merged[chosen] = (cases + [case], total + ohm)
    lines, added, moved = list(netlist.lines), [], set()
    for chosen, (cases, ohm) in merged.items():
        case = " and ".join(cases)
        picked = select(netlist, chosen)
        if len(picked) != chosen.count:
            raise StudyError(f"{case}: {len(picked)} {chosen.describe()} in {path}, expected {chosen.count}")
        if not (math.isfinite(ohm) and ohm >= 0):
            raise StudyError(f"{case}: {ohm} ohm")
        if ohm == 0:
            continue
        for card, index in picked:
            if (card.name, index) in moved:
                raise StudyError(f"{case}: {card.name}'s {chosen.pin} is picked by two edits")
            moved.add((card.name, index))
            words = lines[card.line].split()
            places = [k for k, w in enumerate(words) if "=" not in w][1:-1]
            old = words[places[index]]
            words[places[index]] = f"{old}_{card.name}"
            lines[card.line] = " ".join(words)
            # the pins of a half are in parallel, so each takes count times the extra
            added.append(f"Rseries_{card.name}_{index + 1} {old} {old}_{card.name} {ohm * chosen.count:.6g}")
    lines[netlist.ends:netlist.ends] = added
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return added


Q1_EMITTERS = pins("npn13g2", "emitter", 2, base="b1")
Q2_EMITTERS = pins("npn13g2", "emitter", 2, base="b2")
# the halves of every pair span (spans.NAMES), for the even view
HALVES = {
    ("gm_stage", "emitters"): (Q1_EMITTERS, Q2_EMITTERS),
    ("gm_stage", "collectors"): (pins("npn13g2", "collector", 2, base="b1"),
                                 pins("npn13g2", "collector", 2, base="b2")),
    ("gm_stage", "tail"): (pins("rppd", "end", 4, end="tail", other="e1"),
                           pins("rppd", "end", 4, end="tail", other="e2")),
    ("quad_stage", "emitters"): (pins("npn13g2", "emitter", 4, emitter="C1"),
                                 pins("npn13g2", "emitter", 4, emitter="C2")),
    ("quad_stage", "outputs"): (pins("npn13g2", "collector", 4, collector="OUTP"),
                                pins("npn13g2", "collector", 4, collector="OUTN")),
    ("quad_stage", "lo"): (pins("npn13g2", "base", 4, base="LOP"),
                           pins("npn13g2", "base", 4, base="LON")),
    ("load_filter", "loads"): (pins("rppd", "end", 2, end="OUTP", other="VCC"),
                               pins("rppd", "end", 2, end="OUTN", other="VCC")),
    ("level_shifter", "followers"): (pins("rppd", "end", 1, end="IFP", other="fp"),
                                     pins("rppd", "end", 1, end="IFN", other="fn")),
    ("level_shifter", "drops"): (pins("npn13g2", "collector", 1, collector="cf1"),
                                 pins("npn13g2", "collector", 1, collector="cf2")),
    ("level_shifter", "sink_drops"): (pins("npn13g2", "collector", 1, collector="ck1"),
                                      pins("npn13g2", "collector", 1, collector="ck2")),
}
# (case, tile, pins) of the pair budget's check: one half of each pair kind takes the extra
IMBALANCE = [("degeneration", "gm_stage", Q2_EMITTERS),
             ("collectors", "gm_stage", HALVES[("gm_stage", "collectors")][1]),
             ("quad emitters", "quad_stage", HALVES[("quad_stage", "emitters")][1]),
             ("loads", "load_filter", HALVES[("load_filter", "loads")][1]),
             ("followers", "level_shifter", HALVES[("level_shifter", "followers")][1]),
             ("degeneration, e1 side", "gm_stage", Q1_EMITTERS)]
EXTRA_OHM = (0.5, 2.0)
CF1_PLATES = (pins("cap_cmim", "top", 1, top="OUTP", bottom="OUTN"),
              pins("cap_cmim", "bottom", 1, top="OUTP", bottom="OUTN"))


def reference(cell):
    return os.path.join(ROOT, "schematics", f"{cell}.spice")


class Sources:
    """The extractions and GDS of BUILD, and the spans measured on the GDS once."""

    def __init__(self, build):
        self.build = build
        self.sizes = spans.load_sizes(os.path.join(ROOT, "designs", "sizes.toml"))
        self._tables, self._gm_ohm = {}, None

    def extracted(self, cell):
        path = os.path.join(self.build, "extracted", f"{cell}.spice")
        if not os.path.isfile(path):
            raise StudyError(f"no extraction {path}")
        return path

    def extracted_r(self, cell, wires="typ"):
        path = os.path.join(self.build, "extracted_r", wires, f"{cell}.spice")
        if not os.path.isfile(path):
            raise StudyError(f"no extraction {path} (tafgrid extract)")
        return path

    def gds(self, cell):
        return os.path.join(self.build, "gds", f"{cell}.gds")

    def spans(self, tile):
        """spans.measure's Table of the tile at typ interconnect."""
        if tile not in self._tables:
            self._tables[tile] = spans.measure(tile, self.gds(tile), self.sizes, wires="typ")
        return self._tables[tile]

    def gm_ohm(self):
        if self._gm_ohm is None:
            self._gm_ohm = nf_leads.measured(self.gds("gm_stage"))
        return self._gm_ohm


def make_view(sources, view, folder, extra=None):
    """Writes the view's nine netlists and its conv and compress decks into folder, with extra
    ({piece: [(case, Pins, ohm)]}) put in series; returns ({vce name: (collector, emitter)},
    {piece: [resistor lines put in]})."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    made = {}
    for part in VIEWS[view]:
        if part == "gm_leads":
            source = sources.extracted("gm_stage")
            made["gm_stage"] = (source, nf_leads.gm_with(sources.gm_ohm(), folder, source))
        elif part == "extracted":
            for tile in PIECES:
                shutil.copy(sources.extracted(tile), os.path.join(folder, f"{tile}.spice"))
                made[tile] = (sources.extracted(tile), os.path.join(folder, f"{tile}.spice"))
        elif part in ("extracted_r", "extracted_r_high"):
            wires = "high" if part == "extracted_r_high" else "typ"
            for tile in PIECES:
                # the probes find their devices by the nets of the "c" netlist, whose cards
                # (names, order) the resistive one keeps
                shutil.copy(sources.extracted_r(tile, wires), os.path.join(folder, f"{tile}.spice"))
                made[tile] = (sources.extracted(tile), os.path.join(folder, f"{tile}.spice"))
        else:
            source = sources.extracted(part)
            shutil.copy(source, os.path.join(folder, f"{part}.spice"))
            made[part] = (source, os.path.join(folder, f"{part}.spice"))
    for cell in MIXER_CELLS:
        if cell not in made:
            shutil.copy(reference(cell), os.path.join(folder, f"{cell}.spice"))
    unknown = sorted(set(extra or {}) - set(PIECES))
    if unknown:
        raise StudyError(f"{unknown[0]} is not a piece")
    inserted = {tile: in_series(os.path.join(folder, f"{tile}.spice"), tile, edits)
                for tile, edits in (extra or {}).items()}

    pieces = {}
    for cell in PIECES:
        source, path = made.get(cell, (reference(cell), os.path.join(folder, f"{cell}.spice")))
        pieces[cell] = (probes.read_netlist(source, cell), probes.read_netlist(path, cell))
    conv = deck_in(folder, "conv")
    hierarchy = [os.path.join(folder, f"{c}.spice") for c in ("mixer_core", "mixer_top")]
    nodes = probes.probe_nodes(conv, probes.vce_lines(conv), pieces, hierarchy)
    with open(os.path.join(folder, "conv.sp"), "w") as f:
        f.write(probes.conv_deck(conv, nodes))
    vce_large = deck_in(folder, "vce_large")
    with open(os.path.join(folder, "vce_large.sp"), "w") as f:
        f.write(probes.conv_deck(vce_large, probes.probe_nodes(vce_large, probes.vce_lines(vce_large), pieces,
                                                               hierarchy)))
    compress = deck_in(folder, "compress")
    with open(os.path.join(folder, "compress.sp"), "w") as f:
        qt = [nodes[n] for n in nodes if n == "QT" or n.startswith("QT.")]
        f.write(probes.compress_deck(compress, qt))
    return nodes, inserted


def deck_in(folder, bench):
    """The bench deck with its cell includes on the view's netlists."""
    text = open(os.path.join(ROOT, "benches", f"{bench}.sp")).read()
    pattern = re.compile(r"^\.include\s+\.\./schematics/(\w+)\.spice\s*$", re.M | re.I)
    if len(pattern.findall(text)) != len(MIXER_CELLS):
        raise StudyError(f"benches/{bench}.sp: {len(pattern.findall(text))} cell includes, expected {len(MIXER_CELLS)}")
    return pattern.sub(lambda m: f".include {folder}/{m.group(1)}.spice", text)


def config(view, folder):
    python = os.path.join(ROOT, ".venv", "bin", "python")
    post = os.path.join(HERE, "view_post.py")
    cells = ", ".join(f'"{c}"' for c in MIXER_CELLS if c not in ("mixer_core", "mixer_top"))
    text = f'''include = "signoff/mixer.limits.toml"
name = "pieces_{view}"

[library]
cells = [{cells}]
layout = ""
schematic = "{folder}/{{cell}}.spice"

[[cell]]
name = "mixer_core"
layout = ""
[[cell]]
name = "mixer_top"
layout = ""

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "conv"
deck = "{folder}/conv.sp"
post = "{python} {post} conv {folder}/conv.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"
post = "{python} benches/noise_post.py"

[[bench]]
name = "compress"
deck = "{folder}/compress.sp"
post = "{python} {post} compress {folder}/compress.sp"

[[bench]]
name = "vce_large"
deck = "{folder}/vce_large.sp"
post = "{python} {post} vce_large {folder}/vce_large.sp"
'''
    path = os.path.join(folder, "signoff.toml")
    with open(path, "w") as f:
        f.write(text)
    return path


def simulate(config_path, out, benches, samples, jobs, corner=None):
    """Runs signoff sim; returns (seconds, {bench: {where: {figure: value}}}, {bench: {where: notes}})."""
    command = ["signoff", "sim", config_path, *benches, "--schematic", "--samples", str(samples),
               "-j", str(jobs), "--out", out]
    if corner:
        command += ["--corner", corner]
    start = time.monotonic()
    res = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    # exit 1 is a missed row; any other failure voids the run
    if res.returncode not in (0, 1) or "Not a sign-off" not in res.stdout:
        raise StudyError(f"{' '.join(command)}: exit {res.returncode}\n{(res.stdout + res.stderr)[-3000:]}")
    wheres = [corner] if corner else list(CORNERS)
    return (seconds,) + read_runs(out, benches, wheres, 0 if corner else samples, crossings(corner))


def crossings(corner=None, limits=os.path.join(ROOT, "signoff", "mixer.limits.toml")):
    """{bench: [run folder names]} of the rows with `at` in the limits file (signoff sim's names,
    CORNER_temp_T_vdd_V), at `corner` only where one is given."""
    import itertools
    import tomllib
    with open(limits, "rb") as f:
        rows = tomllib.load(f).get("spec", [])
    out = {}
    for row in rows:
        if "at" not in row:
            continue
        bench = row["figure"].split(".")[0]
        keys = list(row["at"])
        values = [v if isinstance(v, list) else [v] for v in row["at"].values()]
        for c in row.get("corners", list(CORNERS)):
            if corner and c != corner:
                continue
            for combo in itertools.product(*values):
                name = c + "".join(f"_{k}_{v}" for k, v in zip(keys, combo))
                if name not in out.setdefault(bench, []):
                    out[bench].append(name)
    return out


def read_runs(out, benches, wheres, samples, extra=None):
    """({bench: {where: {figure: value}}}, {bench: {where: notes}}) from the run folders of a
    signoff sim; extra: {bench: [more run folders]} (crossings); a missing run or figure fails."""
    figures, notes = {}, {}
    for bench in benches:
        folder = os.path.join(out, "spec", bench)
        runs = wheres + ([f"typ_sample_{k}" for k in range(1, samples + 1)] if bench == "conv" else []) \
            + (extra or {}).get(bench, [])
        for where in runs:
            log = os.path.join(folder, where, "run.log" if bench == "dc" else "post.log")
            if not os.path.isfile(log):
                raise StudyError(f"{bench} {where}: no {log}")
            found, other = {}, []
            for line in open(log).read().splitlines():
                m = _FIGURE.match(line.strip())
                if m and m.group(1) in FIGURES[bench]:
                    if m.group(1) in found:
                        raise StudyError(f"{log}: {m.group(1)} printed twice")
                    try:
                        found[m.group(1)] = float(m.group(2))
                    except ValueError:
                        raise StudyError(f"{log}: {line.strip()} is not a number") from None
                elif line.startswith(("vce_peak at", "segment")):
                    other.append(line.strip())
            lost = [k for k in FIGURES[bench] if k not in found]
            if lost:
                raise StudyError(f"{log}: no {', '.join(lost)}")
            figures.setdefault(bench, {})[where] = {k: found[k] for k in FIGURES[bench]}
            notes.setdefault(bench, {})[where] = other
    return figures, notes


FIGURES = {"conv": ("gain_db", "gain_base_db", "loft_db", "vce_peak_v", "qt_vce_op_v", "qt_vce_least_v"),
           "noise": ("nf_static_db", "nf_core_db", "nf_pad_rise_db"),
           "compress": ("p1db_dbm", "gain_ref_db", "qt_vce_top_v"),
           "dc": ("idd_ma",),
           "vce_large": ("vce_peak_v",)}


def worst(runs, figure):
    """(value, where) of the worse end of a figure over the runs; ties keep the first."""
    pick = WORSE[figure]
    best = None
    for where, figs in runs.items():
        if best is None or pick(figs[figure], best[0]) != best[0]:
            best = (figs[figure], where)
    return best


def report(view, figures, notes):
    lines = []
    for bench, runs in figures.items():
        for where, figs in runs.items():
            for name, value in figs.items():
                lines.append(f"{view}.{bench}.{where}.{name} = {value:.6g}")
            for note in notes[bench][where]:
                if note.startswith("vce_peak"):
                    lines.append(f"  {view}.{bench}.{where}: {note}")
        for name in FIGURES[bench]:
            corners = {w: f for w, f in runs.items() if w in CORNERS}
            value, where = worst(corners, name)
            lines.append(f"{view}.{bench}.{name}.worst = {value:.6g} ({where})")
            crossed = {w: f for w, f in runs.items() if w not in CORNERS and "_sample_" not in w}
            if crossed:
                value, where = worst(crossed, name)
                lines.append(f"{view}.{bench}.{name}.worst_crossing = {value:.6g} ({where})")
            samples = {w: f for w, f in runs.items() if "_sample_" in w}
            if samples:
                value, where = worst(samples, name)
                lines.append(f"{view}.{bench}.{name}.worst_sample = {value:.6g} ({where})")
    return lines


def run_views(sources, out, views, benches, samples, jobs):
    for view in views:
        folder = os.path.join(out, view)
        nodes, _ = make_view(sources, view, folder)
        for name, (c, e) in sorted(nodes.items()):
            print(f"{view}: vce {name} {c} {e}")
        path = config(view, folder)
        # signoff sim draws samples for every bench named with --samples, so conv runs alone
        for group, count in (([b for b in benches if b == "conv"], samples), ([b for b in benches if b != "conv"], 0)):
            if not group:
                continue
            out_group = os.path.join(folder, "signoff", "_".join(group))
            seconds, figures, notes = simulate(path, out_group, group, count, jobs)
            print("\n".join(report(view, figures, notes)))
            runs = {b: len(r) for b, r in figures.items()}
            print(f"{view}: {', '.join(f'{b} {n}' for b, n in runs.items())} runs in {seconds:.1f} s", flush=True)


def evened(table):
    """{tile: [(case, Pins, ohm)]} that makes the two halves of every pair equal: the difference
    goes on the lighter half. table(tile) is spans.measure's Table of the tile."""
    extra = {}
    for (tile, name), halves in HALVES.items():
        found = [s for s in table(tile).spans if s.name == name]
        if len(found) != 1 or found[0].kind != "pair" or found[0].error:
            raise StudyError(f"{tile} {name}: no pair figure ({found[0].error if found else 'not measured'})")
        sides = found[0].sides
        light = 0 if sides[0] < sides[1] else 1
        extra.setdefault(tile, []).append((f"even {tile} {name}", halves[light], abs(sides[1] - sides[0])))
    return extra


def run_imbalance(sources, out, jobs, even=False):
    cases = [("balanced", None, None, 0.0)] + [(case, tile, chosen, ohm) for case, tile, chosen in IMBALANCE
                                                  for ohm in EXTRA_OHM]
    base = evened(sources.spans) if even else {}
    for tile, edits in base.items():
        for case, chosen, ohm in edits:
            print(f"{case}: {ohm:.4f} ohm on {chosen.describe()}")
    series = "imbalance_even" if even else "imbalance"

    def one(item):
        case, tile, chosen, ohm = item
        name = "balanced" if tile is None else f"{case.replace(',', '').replace(' ', '_')}_{ohm:g}"
        folder = os.path.join(out, series, name)
        extra = {t: list(edits) for t, edits in base.items()}
        if tile:
            extra.setdefault(tile, []).append((case, chosen, ohm))
        _, inserted = make_view(sources, "five_r", folder, extra)
        path = config(f"five_r_{name}", folder)
        seconds, figures, _ = simulate(path, os.path.join(folder, "signoff"), ["conv"], 0, 1, IMBALANCE_CORNER)
        return name, case, seconds, figures["conv"][IMBALANCE_CORNER]["loft_db"], inserted.get(tile, [])

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, cases))
    balanced = results[0][3]
    for name, case, seconds, loft, inserted in results:
        print(f"{series}.{name}.loft_db = {loft:.6g}" + ("" if name == "balanced" else
              f" ({case}, {loft - balanced:+.3f} dB against balanced)") + f" [{seconds:.1f} s]")
        for line in inserted:
            print(f"  {line}")
    print(f"{series}: {len(results)} conv runs at {IMBALANCE_CORNER} in {time.monotonic() - start:.1f} s")


def run_series(sources, out, jobs, ohms, corner, wires="typ"):
    """nf_static at one corner with CF1's two links raised by each of ohms, on five_r."""
    view = "five_r_high" if wires == "high" else "five_r"

    def one(ohm):
        folder = os.path.join(out, "series", f"{view}_{ohm:g}")
        extra = {"load_filter": [("CF1", plate, ohm) for plate in CF1_PLATES]}
        _, inserted = make_view(sources, view, folder, extra)
        path = config(f"series_{ohm:g}", folder)
        seconds, figures, _ = simulate(path, os.path.join(folder, "signoff"), ["noise"], 0, 1, corner)
        return ohm, inserted["load_filter"], seconds, figures["noise"][corner]["nf_static_db"]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, ohms))
    for ohm, inserted, seconds, nf in results:
        print(f"series.{view}.{corner}.cf1_plus_{ohm:g}_ohm.nf_static_db = {nf:.6g} [{seconds:.1f} s]"
              + "".join(f" ({line})" for line in inserted))
    if len(results) > 1:
        (o0, _, _, n0), (o1, _, _, n1) = results[0], results[-1]
        print(f"series.{view}.{corner}.db_per_ohm_a_link = {(n1 - n0) / (o1 - o0):.4f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="views.py")
    parser.add_argument("--build", default=os.path.join(ROOT, "build"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--views", default="schematic,five,five_r")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--imbalance", action="store_true")
    parser.add_argument("--even", action="store_true", help="with --imbalance: every pair's halves made equal first")
    parser.add_argument("--series", default=None, help="ohm added to each of CF1's two links, e.g. 0,1,2,4")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--wires", default="typ", choices=("typ", "high"))
    args = parser.parse_args(argv[1:])
    build = os.path.abspath(args.build)
    out = os.path.abspath(args.out or os.path.join(build, "views"))
    views = args.views.split(",")
    benches = args.benches.split(",")
    for name, known in (("view", VIEWS), ("bench", BENCHES)):
        bad = [x for x in (views if name == "view" else benches) if x not in known]
        if bad:
            print(f"views.py: no {name} {bad[0]} ({', '.join(known)})", file=sys.stderr)
            return 2
    sources = Sources(build)
    try:
        if args.series:
            run_series(sources, out, args.jobs, [float(x) for x in args.series.split(",")], args.corner, args.wires)
        elif args.imbalance:
            run_imbalance(sources, out, args.jobs, args.even)
        else:
            run_views(sources, out, views, benches, args.samples, args.jobs)
    except (StudyError, probes.NetlistError, spans.SpanError, ValueError) as exc:
        print(f"views.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
