"""Series resistance of the gm pair's leads in the gm_stage tile, from its drawn shapes.

    .venv/bin/python studies/gm_leads/gm_leads.py [GDS] [RC]

GDS defaults to build/gds/gm_stage.gds (`make layouts`). tafgrid.leads solves each lead on the
flattened metal and vias with the kit's typical sheet and via resistances; signoff's "rc"
extraction gives an npn13G2's wires none. RC, Magic's "rc" netlist (default
build/gm_leads_rc/gm_stage.spice, from `signoff extract studies/gm_leads/rc.toml gm_stage --to
build/gm_leads_rc`), gives the same leads as Magic has them, or "none". Prints `name = number`
a lead and a device, and ends with the plan's budget of 2 ohm a Q1/Q2 lead (design review case 2).
"""
import os
import re
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "src"))

from tafgrid import leads, spans  # noqa: E402
from tafgrid.spans import device  # noqa: E402

BUDGET_OHM = 2.0
# terminal index of each kit card in an extracted netlist
TERMINALS = {"npn13g2": {"collector": 0, "base": 1, "emitter": 2}, "rppd": {"plus": 0, "minus": 1},
             "cap_cmim": {"top": 0, "bottom": 1}}
_NUMBER = re.compile(r"^[0-9.]+(?:[eE][-+]?[0-9]+)?$")


def find(c):
    """{lead: (A, B)} of the gm pair: the terminal sets of the span check's gm_stage spans."""
    t = spans.terminals("gm_stage", c, spans.load_sizes(os.path.join(ROOT, "designs", "sizes.toml")))
    rfin_cc, b1 = t["q1_base"][1]
    return {"rfin_cc": rfin_cc, "b1": b1, "b2": t["q2_base"][1][0], "e1": t["q1_emitter"][1][0],
            "e2": t["q2_emitter"][1][0], "c1": t["q1_collector"][1][0], "c2": t["q2_collector"][1][0]}


def magic_lead(path, net, a, b):
    """Resistance that Magic's "rc" netlist gives on `net` between the terminals a and b, each
    (card, terminal): the terminals of a set are shorted. None where no resistor lies between
    them (Magic hangs both on one node); a missing terminal or an unread line fails."""
    lines = open(path).read().splitlines()

    def on_net(node):
        return node == net or node.startswith(net + "__")
    resistors, ends = [], {"a": set(), "b": set()}
    for n, line in enumerate(lines, 1):
        t = line.split()
        if not t or t[0].startswith(("*", ".")):
            continue
        if t[0][0] in "Rr":
            if len(t) < 4 or not _NUMBER.match(t[3]):
                raise ValueError(f"{path}:{n}: resistor not read: {line.strip()}")
            if on_net(t[1]) and on_net(t[2]):
                resistors.append((t[1], t[2], float(t[3])))
        elif t[0][0] in "Xx":
            words = [w for w in t if "=" not in w]
            card = words[-1].lower()
            for side, terms in (("a", a), ("b", b)):
                for want, terminal in terms:
                    if card == want:
                        node = words[1 + TERMINALS[card][terminal]]
                        if on_net(node):
                            ends[side].add(node)
    for side in ("a", "b"):
        if not ends[side]:
            raise ValueError(f"{path}: no {' or '.join(f'{c} {t}' for c, t in (a if side == 'a' else b))} on {net}")
    if ends["a"] & ends["b"]:
        return None
    nodes = sorted({x for r in resistors for x in r[:2]} | ends["a"] | ends["b"])
    index = {x: k for k, x in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for x, y, ohm in resistors:
        if ohm <= 0:
            raise ValueError(f"{path}: resistor {x} {y} of {ohm} ohm")
        i, j = index[x], index[y]
        g[i, i] += 1 / ohm
        g[j, j] += 1 / ohm
        g[i, j] -= 1 / ohm
        g[j, i] -= 1 / ohm
    fixed = {index[x]: 1.0 for x in ends["a"]} | {index[x]: 0.0 for x in ends["b"]}
    free = [k for k in range(len(nodes)) if k not in fixed]
    v = np.zeros(len(nodes))
    for k, value in fixed.items():
        v[k] = value
    if free:
        rhs = -g[np.ix_(free, list(fixed))] @ np.array(list(fixed.values()))
        v[free] = np.linalg.lstsq(g[np.ix_(free, free)], rhs, rcond=None)[0]
    current = sum(g[k] @ v for k in fixed if fixed[k] == 1.0)
    if current <= 1e-12:
        return None
    return 1.0 / current


MAGIC = {  # lead: (net, terminals of A, terminals of B) in Magic's "rc" netlist
    "b1": ("b1", [("cap_cmim", "bottom")], [("npn13g2", "base")]),
    "b2": ("b2", [("cap_cmim", "top")], [("npn13g2", "base")]),
    "e1": ("e1", [("npn13g2", "emitter")], [("rppd", "plus"), ("rppd", "minus")]),
    "e2": ("e2", [("npn13g2", "emitter")], [("rppd", "plus"), ("rppd", "minus")]),
}


def main(argv):
    gds = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "gds", "gm_stage.gds")
    rc = argv[2] if len(argv) > 2 else os.path.join(ROOT, "build", "gm_leads_rc", "gm_stage.spice")
    if os.path.isfile(rc):
        for name, (net, a, b) in MAGIC.items():
            value = magic_lead(rc, net, a, b)
            print(f"magic_{name}_ohm = {'none' if value is None else f'{value:.4f}'}")
    else:
        print(f"gm_leads.py: no rc extraction {rc}: Magic's figures left out", file=sys.stderr)
    c = leads.Conductors(gds, "gm_stage")
    cases = find(c)
    ohm = {}
    for name, (a, b) in cases.items():
        lead = c.resistance(a, b)
        ohm[name] = lead.ohm
        vias = sum(v for k, v in lead.parts.items() if k in leads.VIAS)
        print(f"{name}_ohm = {lead.ohm:.4f}")
        print(f"{name}_vias_ohm = {vias:.4f}")
        for k, v in lead.parts.items():
            print(f"  {name} {k}: {v:.4f} ohm")
        many, one = (a, b) if len(a) > 1 and len(b) >= 1 and name.startswith("e") else (b, a)
        if len(many) > 1:
            for t in many:
                alone = c.resistance([t], one) if many is a else c.resistance(one, [t])
                print(f"  {name} alone {device(t)}: {alone.ohm:.4f} ohm")
    # RFIN to CC's top plate is in series with CC's bottom plate to the Q1 bases
    leads_q = {"q1_base": ohm["rfin_cc"] + ohm["b1"], "q2_base": ohm["b2"], "q1_emitter": ohm["e1"],
               "q2_emitter": ohm["e2"], "q1_collector": ohm["c1"], "q2_collector": ohm["c2"]}
    for name, value in leads_q.items():
        print(f"{name}_ohm = {value:.4f}")
    held = ["q1_base", "q2_base", "q1_emitter", "q2_emitter"]
    worst = max(held, key=lambda k: leads_q[k])
    print(f"worst lead {worst} {leads_q[worst]:.3f} ohm {'<=' if leads_q[worst] <= BUDGET_OHM else '>'} "
          f"{BUDGET_OHM} ohm")
    return 0 if leads_q[worst] <= BUDGET_OHM else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
