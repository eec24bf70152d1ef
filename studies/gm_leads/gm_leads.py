"""Series resistance of the gm pair's leads in the gm_stage tile, from its drawn shapes.

    .venv/bin/python studies/gm_leads/gm_leads.py [GDS]

GDS defaults to build/gds/gm_stage.gds (`make layouts`). tafgrid.leads solves each lead on the
flattened metal and vias with the kit's typical sheet and via resistances; signoff's "rc"
extraction gives an npn13G2's wires none. Prints `name = number` a lead and a device, and
ends with the plan's budget of 2 ohm a Q1/Q2 lead (design review case 2).
"""
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "src"))

from tafgrid import leads  # noqa: E402

BUDGET_OHM = 2.0


def device(terminal):
    return terminal.name.rsplit(" ", 1)[0]


def find(c):
    """{lead: (A, B)} of the gm pair, found from the tile's ports and the devices' nets."""
    rfin = c.pins("RFIN")[0]
    tops, bottoms = c.cmim("top"), c.cmim("bottom")
    cc_top = c.on_net(tops, rfin)
    if len(cc_top) != 1:
        raise leads.LeadError(f"{len(cc_top)} cmim top plates on RFIN, expected CC's one")
    cc_bottom = [t for t in bottoms if (t.box & cc_top[0].box).area() > 0]
    cd_top = [t for t in tops if t != cc_top[0]]
    bases, emitters = c.npn("base"), c.npn("emitter")
    q1 = c.on_net(bases, cc_bottom[0])
    q2 = c.on_net(bases, cd_top[0])
    if len(q1) != 2 or len(q2) != 2 or len(cd_top) != 1:
        raise leads.LeadError(f"found {len(q1)} Q1 and {len(q2)} Q2 bases, {len(cd_top)} CD plates")
    pads = c.rppd()
    cases = {"rfin_cc": ([rfin], cc_top), "b1": (cc_bottom, q1), "b2": (cd_top, q2)}
    for name, side in (("e1", q1), ("e2", q2)):
        own = [t for t in emitters if device(t) in {device(b) for b in side}]
        cases[name] = (own, c.on_net(pads, own[0]))
    for name, pin in (("c1", "C1"), ("c2", "C2")):
        port = c.pins(pin)[0]
        cases[name] = ([port], c.on_net(c.npn("collector"), port))
    return cases


def main(argv):
    gds = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "gds", "gm_stage.gds")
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
