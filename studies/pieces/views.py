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
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
for sub in ("src", "tests", os.path.join("studies", "gm_leads")):
    sys.path.insert(0, os.path.join(ROOT, sub))
sys.path.insert(0, HERE)

import nf_leads  # noqa: E402
import span_view  # noqa: E402
from benchrun import MIXER_CELLS  # noqa: E402
from tafgrid import leads, spans  # noqa: E402
from tafgrid.sizing.spice import CORNERS  # noqa: E402

PIECES = span_view.PIECES
VIEWS = {
    "schematic": (),
    "gm_stage": ("gm_leads",),
    "quad_stage": ("quad_stage",),
    "both": ("gm_leads", "quad_stage"),
    "five": ("gm_leads",) + PIECES[1:],
    "five_spans": ("spans",),
    "five_c": ("extracted",),
    "five_r": ("extracted_r",),
    "five_r_high": ("extracted_r_high",),
}
BENCHES = ("conv", "noise", "compress", "dc")
# figure: the worse of two values
WORSE = {"gain_db": min, "gain_base_db": min, "loft_db": min, "vce_peak_v": max, "qt_vce_op_v": min,
         "qt_vce_least_v": min, "nf_static_db": max, "nf_core_db": max, "nf_pad_rise_db": max,
         "p1db_dbm": min, "gain_ref_db": min, "qt_vce_top_v": min, "idd_ma": max}
# (pair kind, tile, branch) of the budget check: one half of each pair gets the extra ohm
IMBALANCE = [("degeneration", "gm_stage", "e2_q2"), ("collectors", "gm_stage", "C2_q2"),
             ("quad emitters", "quad_stage", "C2_q5q6"), ("loads", "load_filter", "OUTN_rl2"),
             ("followers", "level_shifter", "IFN_rs2"), ("degeneration, e1 side", "gm_stage", "e1_q1")]
EXTRA_OHM = (0.5, 2.0)
# the halves of each pair as branches of the span view, for --even
HALVES = {"gm_stage": [(("e1_q1",), ("e2_q2",)), (("tail_re1",), ("tail_re2",)), (("C1_q1",), ("C2_q2",))],
          "quad_stage": [(("C1_q3q4",), ("C2_q5q6",)), (("OUTP_q3q5",), ("OUTN_q4q6",)),
                         (("LOP_q3q6",), ("LON_q4q5",))],
          "load_filter": [(("VCC_rl1", "OUTP_rl1"), ("VCC_rl2", "OUTN_rl2"))],
          "level_shifter": [(("fp_qf1", "IFP_rs1"), ("fn_qf2", "IFN_rs2")), (("VCC_rc1", "cf1_qf1"), ("VCC_rc2", "cf2_qf2"))]}
IMBALANCE_CORNER = "fast"
_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    pass


def reference(cell):
    return os.path.join(ROOT, "schematics", f"{cell}.spice")


class Sources:
    """The extractions and GDS of BUILD, and the branch resistances solved on the GDS once."""

    def __init__(self, build):
        self.build = build
        self.sizes = spans.load_sizes(os.path.join(ROOT, "designs", "sizes.toml"))
        self._solved, self._gm_ohm = {}, None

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

    def solved(self, tile):
        if tile not in self._solved:
            try:
                c = leads.Conductors(self.gds(tile), tile)
            except leads.LeadError as exc:
                raise span_view.ViewError(f"{tile}: {exc}") from None
            self._solved[tile] = span_view.solve(tile, c, self.sizes)
        return self._solved[tile]

    def gm_ohm(self):
        if self._gm_ohm is None:
            self._gm_ohm = nf_leads.measured(self.gds("gm_stage"))
        return self._gm_ohm


def make_view(sources, view, folder, extra=None):
    """Writes the view's nine netlists and its conv and compress decks into folder; returns
    {piece: (netlist it was made from, its netlist in the view)}."""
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
        elif part == "spans":
            for tile in PIECES:
                source = sources.extracted(tile)
                path, _ = span_view.build(tile, sources.gds(tile), source, sources.sizes, folder,
                                          (extra or {}).get(tile), sources.solved(tile))
                made[tile] = (source, path)
        else:
            source = sources.extracted(part)
            shutil.copy(source, os.path.join(folder, f"{part}.spice"))
            made[part] = (source, os.path.join(folder, f"{part}.spice"))
    for cell in MIXER_CELLS:
        if cell not in made:
            shutil.copy(reference(cell), os.path.join(folder, f"{cell}.spice"))
    pieces = {}
    for cell in PIECES:
        source, path = made.get(cell, (reference(cell), os.path.join(folder, f"{cell}.spice")))
        pieces[cell] = (span_view.read_netlist(source, cell), span_view.read_netlist(path, cell))
    conv = deck_in(folder, "conv")
    hierarchy = [os.path.join(folder, f"{c}.spice") for c in ("mixer_core", "mixer_top")]
    nodes = span_view.probe_nodes(conv, span_view.vce_lines(conv), pieces, hierarchy)
    with open(os.path.join(folder, "conv.sp"), "w") as f:
        f.write(span_view.conv_deck(conv, nodes))
    compress = deck_in(folder, "compress")
    with open(os.path.join(folder, "compress.sp"), "w") as f:
        qt = [nodes[n] for n in nodes if n == "QT" or n.startswith("QT.")]
        f.write(span_view.compress_deck(compress, qt))
    return nodes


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
    return (seconds,) + read_runs(out, benches, wheres, 0 if corner else samples)


def read_runs(out, benches, wheres, samples):
    """({bench: {where: {figure: value}}}, {bench: {where: notes}}) from the run folders of a
    signoff sim; a missing run or figure fails."""
    figures, notes = {}, {}
    for bench in benches:
        folder = os.path.join(out, "spec", bench)
        runs = wheres + ([f"typ_sample_{k}" for k in range(1, samples + 1)] if bench == "conv" else [])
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
           "dc": ("idd_ma",)}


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
            corners = {w: f for w, f in runs.items() if "_sample_" not in w}
            value, where = worst(corners, name)
            lines.append(f"{view}.{bench}.{name}.worst = {value:.6g} ({where})")
            samples = {w: f for w, f in runs.items() if "_sample_" in w}
            if samples:
                value, where = worst(samples, name)
                lines.append(f"{view}.{bench}.{name}.worst_sample = {value:.6g} ({where})")
    return lines


def run_views(sources, out, views, benches, samples, jobs):
    for view in views:
        folder = os.path.join(out, view)
        nodes = make_view(sources, view, folder)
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


def evened(solved):
    """{tile: {node: ohm}} that makes the two halves of every pair equal: the difference goes
    on the last branch of the lighter half."""
    extra = {}
    for tile, pairs in HALVES.items():
        ohm = {s.node: s.ohm for s in solved(tile)}
        for halves in pairs:
            sums = [sum(ohm[n] for n in half) for half in halves]
            light = 0 if sums[0] < sums[1] else 1
            extra.setdefault(tile, {})[halves[light][-1]] = abs(sums[1] - sums[0])
    return extra


def run_imbalance(sources, out, jobs, even=False):
    cases = [("balanced", None, None, 0.0)] + [(kind, tile, node, ohm) for kind, tile, node in IMBALANCE
                                                  for ohm in EXTRA_OHM]
    base = evened(sources.solved) if even else {}
    for tile, nodes in base.items():
        for node, ohm in nodes.items():
            print(f"even.{tile}.{node}_ohm = {ohm:.4f}")
    series = "imbalance_even" if even else "imbalance"

    def one(case):
        kind, tile, node, ohm = case
        name = "balanced" if tile is None else f"{node}_{ohm:g}"
        folder = os.path.join(out, series, name)
        extra = {t: dict(n) for t, n in base.items()}
        if tile:
            extra.setdefault(tile, {})[node] = extra.get(tile, {}).get(node, 0.0) + ohm
        make_view(sources, "five_spans", folder, extra)
        path = config(f"five_spans_{name}", folder)
        seconds, figures, _ = simulate(path, os.path.join(folder, "signoff"), ["conv"], 0, 1, IMBALANCE_CORNER)
        return name, kind, seconds, figures["conv"][IMBALANCE_CORNER]["loft_db"]

    for tile in PIECES:
        sources.solved(tile)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, cases))
    balanced = results[0][3]
    for name, kind, seconds, loft in results:
        print(f"{series}.{name}.loft_db = {loft:.6g}" + ("" if name == "balanced" else
              f" ({kind}, {loft - balanced:+.3f} dB against balanced)") + f" [{seconds:.1f} s]")
    print(f"{series}: {len(results)} conv runs at {IMBALANCE_CORNER} in {time.monotonic() - start:.1f} s")


def with_series(path, cell, top_net, ohm):
    """Rewrites the piece's netlist with `ohm` added in series with each plate of the cap_cmim
    whose top plate is on top_net (CF1: OUTP in load_filter); returns the card's line."""
    netlist = span_view.read_netlist(path, cell)
    lines = list(netlist.lines)
    found = [k for k, line in enumerate(lines[:netlist.ends]) if line[:1] in "xX" and len(line.split()) > 3
             and line.split()[3] == "cap_cmim" and line.split()[1].split("__")[0] == top_net]
    if len(found) != 1:
        raise StudyError(f"{path}: {len(found)} cap_cmim cards with the top plate on {top_net}, expected one")
    k = found[0]
    words = lines[k].split()
    top, bottom = words[1], words[2]
    words[1], words[2] = f"{top}_series", f"{bottom}_series"
    lines[k] = " ".join(words)
    lines[netlist.ends:netlist.ends] = [f"Rseries_top {top} {top}_series {ohm:g}",
                                      f"Rseries_bottom {bottom} {bottom}_series {ohm:g}"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return lines[k]


def run_series(sources, out, jobs, ohms, corner, wires="typ"):
    """nf_static at one corner with CF1's two links raised by each of ohms, on five_r."""
    view = "five_r_high" if wires == "high" else "five_r"

    def one(ohm):
        folder = os.path.join(out, "series", f"{view}_{ohm:g}")
        make_view(sources, view, folder)
        card = with_series(os.path.join(folder, "load_filter.spice"), "load_filter", "OUTP", ohm)
        path = config(f"series_{ohm:g}", folder)
        seconds, figures, _ = simulate(path, os.path.join(folder, "signoff"), ["noise"], 0, 1, corner)
        return ohm, card, seconds, figures["noise"][corner]["nf_static_db"]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, ohms))
    for ohm, card, seconds, nf in results:
        print(f"series.{view}.{corner}.cf1_plus_{ohm:g}_ohm.nf_static_db = {nf:.6g} [{seconds:.1f} s] ({card})")
    if len(results) > 1:
        (o0, _, _, n0), (o1, _, _, n1) = results[0], results[-1]
        print(f"series.{view}.{corner}.db_per_ohm_a_link = {(n1 - n0) / (o1 - o0):.4f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="views.py")
    parser.add_argument("--build", default=os.path.join(ROOT, "build"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--views", default="schematic,five,five_spans")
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
    out = os.path.abspath(args.out or os.path.join(build, "span_views"))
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
    except (StudyError, span_view.ViewError, ValueError) as exc:
        print(f"views.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
