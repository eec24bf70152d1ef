"""Bias branch currents, mirrored currents and follower headroom of mixer_top at its operating point.

    .venv/bin/python studies/bias_dc/bias_dc.py [--bias-gen PATH] [--level-shifter PATH]
        [--gm-stage PATH] [--views VIEW ...] [--corners CORNER ...] [--work DIR]

PATH defaults to build/extracted/CELL.spice, as `signoff extract signoff/magic_c.toml CELL`
writes it. That extraction ("c") adds no wire resistance, so its dc figures are the
schematic's; give the "rc" netlists (studies/bias_dc/rc.toml) to see the leads. The view
"mirrors" swaps all three tiles that hold a mirror's ends. Exits 1 when a sink's emitter resistor drops less than 0.45 V (design-review R8).
"""
import argparse
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
for sub in ("src", "tests", os.path.join("studies", "if_chain")):
    sys.path.insert(0, os.path.join(ROOT, sub))

from benchrun import cells_with, run_deck  # noqa: E402
from if_chain import netlist_for  # noqa: E402
from tafgrid import measure  # noqa: E402
from tafgrid.sizing.spice import CORNERS  # noqa: E402

DECK = os.path.join(HERE, "bias_dc.sp")
CORE = os.path.join(ROOT, "schematics", "mixer_core.spice")
SIZES = os.path.join(ROOT, "designs", "sizes.toml")
RE_DROP_MIN = 0.45
VIEWS = {"schematic": (), "bias_gen": ("bias_gen",), "both": ("bias_gen", "level_shifter"),
         "mirrors": ("bias_gen", "level_shifter", "gm_stage")}
LS_NODES = ("cf1", "cf2", "fp", "fn", "sp", "sn")
PRINTED = ("bias_vcc_in", "bias_vbrf_out", "bias_vbt_out", "bias_vbs_out", "ls_vcc_in", "gm_c1_in",
           "gm_c2_in", "vbrf", "vbt", "vbs", "v_cf1", "v_cf2", "v_fp", "v_fn", "v_sp", "v_sn",
           "v_ifp", "v_ifn")
PLAN_KEYS = {"i_qr_ma": "ref_ma", "tail_ma": "tail_ma", "follower_ma": "follower_ma",
             "vbrf_v": "vbrf_v", "vbt_v": "vbt_v"}
VCE_KEYS = {"vce_qf1_v": "follower", "vce_qf2_v": "follower", "vce_qs1_v": "sink", "vce_qs2_v": "sink"}

# Each 0 V source runs from the node its current comes from, so that i() reads the port
# current in the sense of the name the deck gives it.
REWIRE = [
    ("Xgm RFIN c1 c2 vbrf vbt VSS gm_stage", "Xgm RFIN c1_gm c2_gm vbrf vbt VSS gm_stage",
     ["Vgm_c1 c1 c1_gm 0", "Vgm_c2 c2 c2_gm 0"]),
    ("Xls outp outn IFP IFN vbs VCC VSS level_shifter", "Xls outp outn IFP IFN vbs vcc_ls VSS level_shifter",
     ["Vls_vcc VCC vcc_ls 0"]),
    ("Xbias vbrf vbt vbs VCC VSS bias_gen", "Xbias vbrf_bias vbt_bias vbs_bias vcc_bias VSS bias_gen",
     ["Vbias_vcc VCC vcc_bias 0", "Vbias_vbrf vbrf_bias vbrf 0", "Vbias_vbt vbt_bias vbt 0",
      "Vbias_vbs vbs_bias vbs 0"]),
]


# netlists and deck

def core_with_sources(folder):
    """A copy of the reference mixer_core, in folder, with the 0 V sources on the probed ports."""
    lines = open(CORE).read().splitlines()
    for old, new, sources in REWIRE:
        hits = [i for i, line in enumerate(lines) if line.split() == old.split()]
        if len(hits) != 1:
            raise ValueError(f"{CORE}: {len(hits)} lines '{old}', expected 1")
        lines[hits[0]] = "\n".join([new] + sources)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "mixer_core.spice")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def subckt_nodes(path, cell):
    """Lower-case tokens of the element lines of `.subckt CELL`, parameters left out."""
    text = re.sub(r"\n\+", " ", open(path).read())
    body, inside = set(), False
    for line in text.splitlines():
        tokens = line.lower().split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            inside = tokens[1:2] == [cell]
        elif tokens[0] == ".ends":
            inside = False
        elif inside:
            body.update(t for t in tokens[1:] if "=" not in t)
    if not body:
        raise ValueError(f"{path}: no element in .subckt {cell}")
    return body


def resolve(path, cell, names):
    """{name: its node in the netlist}: the name itself, else its one NAME__... form."""
    nodes = subckt_nodes(path, cell)
    found = {}
    for name in names:
        forms = [name] if name in nodes else sorted(n for n in nodes if n.startswith(name + "__"))
        if len(forms) != 1:
            raise ValueError(f"{path}: node {name} of {cell} "
                             + (f"written {len(forms)} ways ({', '.join(forms)})" if forms else "not found"))
        found[name] = forms[0]
    return found


def write_deck(folder, ls_nodes, extra=()):
    """The deck, in folder, with level_shifter's nodes renamed and extra control lines."""
    def rename(match):
        name = match.group(1).lower()
        if name not in ls_nodes:
            raise ValueError(f"{DECK}: node {name} of level_shifter not resolved")
        return "xdut.xcore.xls." + ls_nodes[name]

    text = re.sub(r"xdut\.xcore\.xls\.(\w+)", rename, open(DECK).read())
    if text.count("\n.endc") != 1:
        raise ValueError(f"{DECK}: expected one .endc line")
    text = text.replace("\n.endc", "".join(f"\n{line}" for line in extra) + "\n.endc")
    path = os.path.join(folder, "bias_dc.sp")
    with open(path, "w") as f:
        f.write(text)
    return path


def read_printed(path, names=PRINTED):
    return measure.read_printed(path, names)


def run_view(corner, swap, ls_netlist, folder, extra=()):
    """Printed values of one run; swap maps cells to the netlists put in place of their schematics."""
    os.makedirs(folder, exist_ok=True)
    data = os.path.join(folder, "bias_dc.txt")
    if os.path.exists(data):
        os.remove(data)
    deck = write_deck(folder, resolve(ls_netlist, "level_shifter", LS_NODES), extra)
    cells = cells_with(dict(swap, mixer_core=core_with_sources(folder)))
    run_deck(deck, folder, corner, cells)
    return read_printed(data)


# figures

def branches(v):
    """bias_gen's branch currents and the mirrored currents, mA, from the port currents (A)."""
    i_rref = v["bias_vcc_in"]
    i_rsh = i_rref - v["bias_vbrf_out"]
    return {"i_rref_ma": 1e3 * i_rref, "i_rsh_ma": 1e3 * i_rsh, "i_riso_ma": 1e3 * v["bias_vbs_out"],
            "i_qr_ma": 1e3 * (i_rsh - v["bias_vbt_out"] - v["bias_vbs_out"]),
            "tail_ma": 1e3 * (v["gm_c1_in"] + v["gm_c2_in"]), "follower_ma": 1e3 * v["ls_vcc_in"] / 2}


def headroom(v):
    """Vce of the followers and sinks and the drops on RE1, RE2 (VSS is node 0), V."""
    return {"vce_qf1_v": v["v_cf1"] - v["v_fp"], "vce_qf2_v": v["v_cf2"] - v["v_fn"],
            "vce_qs1_v": v["v_ifp"] - v["v_sp"], "vce_qs2_v": v["v_ifn"] - v["v_sn"],
            "drop_re1_v": v["v_sp"], "drop_re2_v": v["v_sn"]}


def least(values):
    """(key, value) of the least value; a tie goes to the first."""
    if not values:
        raise measure.MeasureError("no value given")
    best = None
    for key, value in values.items():
        if best is None or value < best[1]:
            best = (key, value)
    return best


def short_of_drop(volts):
    return volts < RE_DROP_MIN


def pct(value, plan):
    return 100 * (value / plan - 1)


def report(corner, view, v, sizes):
    """Printed lines of one run, and the RE drop flag (None when both drops hold 0.45 V)."""
    plan, vce = sizes["plan"], sizes["vce"][corner]
    figs = dict(branches(v), vbrf_v=v["vbrf"], vbt_v=v["vbt"], vbs_v=v["vbs"], **headroom(v))

    def item(key):
        text = f"{key} = {figs[key]:.5g}"
        if key in PLAN_KEYS:
            ref = plan[PLAN_KEYS[key]]
            text += f" (plan {ref:g}, {pct(figs[key], ref):+.2f} %)"
        elif key in VCE_KEYS:
            ref = vce[VCE_KEYS[key]][0]
            text += f" (plan {ref:g}, {figs[key] - ref:+.4f} V)"
        return text

    groups = (("i_rref_ma", "i_rsh_ma", "i_riso_ma", "i_qr_ma"), ("tail_ma", "follower_ma"),
              ("vbrf_v", "vbt_v", "vbs_v"), ("vce_qf1_v", "vce_qf2_v", "vce_qs1_v", "vce_qs2_v"),
              ("drop_re1_v", "drop_re2_v"))
    lines = [f"{corner} {view}: " + " ".join(item(k) for k in group) for group in groups]
    name, volts = least({"RE1": figs["drop_re1_v"], "RE2": figs["drop_re2_v"]})
    flag = f"{name} drops {volts:.4f} V, less than {RE_DROP_MIN} V ({corner}, {view})" if short_of_drop(volts) else None
    return lines, flag


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for cell in ("bias_gen", "level_shifter", "gm_stage"):
        parser.add_argument(f"--{cell.replace('_', '-')}",
                            default=os.path.join(ROOT, "build", "extracted", f"{cell}.spice"))
    parser.add_argument("--views", nargs="+", choices=list(VIEWS), default=list(VIEWS))
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "bias_dc"))
    args = parser.parse_args(argv[1:])

    # netlists of the views
    given = {"bias_gen": args.bias_gen, "level_shifter": args.level_shifter, "gm_stage": args.gm_stage}
    netlists, labels = {}, {v: v for v in args.views}
    for cell in sorted({c for v in args.views for c in VIEWS[v]}):
        netlists[cell], stand_in = netlist_for(cell, given[cell])
        print(f"{cell}: {netlists[cell]}" + (" (the schematic, a stand-in for the extraction)" if stand_in else ""))
        if stand_in:
            for v in args.views:
                if cell in VIEWS[v]:
                    labels[v] = f"{v}[stand-in]"
    with open(SIZES, "rb") as f:
        sizes = tomllib.load(f)

    # corners and views
    work = os.path.abspath(args.work)
    flags = []
    for corner in args.corners:
        for view in args.views:
            swap = {c: netlists[c] for c in VIEWS[view]}
            ls_netlist = swap.get("level_shifter", os.path.join(ROOT, "schematics", "level_shifter.spice"))
            values = run_view(corner, swap, ls_netlist, os.path.join(work, corner, view))
            lines, flag = report(corner, labels[view], values, sizes)
            print("\n".join(lines))
            if flag:
                flags.append(flag)
    for flag in flags:
        print(f"re_drop: {flag}")
    return 1 if flags else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
