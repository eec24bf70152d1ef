"""Wiring resistance in series with the resistors of the IF chain and of the current mirrors.

    .venv/bin/python studies/piece_leads/piece_leads.py [BUILD]

Reads BUILD/gds/{load_filter,level_shifter,bias_gen,gm_stage}.gds (default build/, `make
layouts`) and solves each lead with tafgrid.leads on the drawn metal and vias (the kit's
typical sheet and via resistances). Prints `name = number` a lead in ohm, each resistor's
leads as a share of its value in designs/sizes.toml, and the error that the leads put on the
two mirror ratios: tail sink to reference (RT against RER) and follower sink to reference (RE
against RER).
"""
import os
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "src"))

from tafgrid import leads  # noqa: E402
from tafgrid.spans import device, expect, other_pads, port, resistor, rs_and_rk  # noqa: E402


def plates(c, pin, count=2):
    return expect(c.on_net(c.cmim("top"), pin) + c.on_net(c.cmim("bottom"), pin), count, f"cap plates on {pin.name}")


def load_filter(c):
    """Each load: VCC port to its VCC pads, its output pads to the port and to the node's plates."""
    pads, vcc = c.rppd(), port(c, "VCC")
    cases = {}
    for side, net in (("rl1", "OUTP"), ("rl2", "OUTN")):
        pin = port(c, net)
        out = expect(c.on_net(pads, pin[0]), 2, f"rppd pads on {net}")
        supply = other_pads(pads, out)
        if c.on_net(supply, vcc[0]) != supply:
            raise leads.LeadError(f"the far pads of {net}'s loads are not all on VCC")
        cases[f"{side}_vcc"] = (vcc, supply)
        cases[f"{side}_out"] = (out, pin)
        cases[f"{side}_caps"] = (out, plates(c, pin[0], 3))     # CF1, CF2 and the side's CM
    return cases


def emitter_resistor(c, emitters, name, vss):
    """An emitter resistor: the transistor's emitters to the resistor's pads, its far pads to VSS."""
    near, far = resistor(c, emitters, vss, name)
    return {f"{name}_emitter": near, f"{name}_vss": far}


def level_shifter(c):
    """RS: follower emitter to its pad, its far pad to the IF port, to RK's pad (the sink's feed)
    and to the node's plates. RE: sink emitter to its pad, far pad to VSS. RC: VCC to its pad, far
    pad to the follower's collector."""
    pads, vcc, vss = c.rppd(), port(c, "VCC"), port(c, "VSS")
    emitters, collectors = c.npn("emitter"), c.npn("collector")
    cases = {}
    for k, net in ((1, "IFP"), (2, "IFN")):
        pin = port(c, net)
        out, feed = rs_and_rk(c, k, net)
        near = other_pads(pads, out)
        follower = expect(c.on_net(emitters, near[0]), 1, f"follower emitters on RS{k}")
        sink = expect(c.on_net(collectors, other_pads(pads, feed)[0]), 1, f"sink collectors on RK{k}")
        cases[f"rs{k}_emitter"] = (follower, near)
        cases[f"rs{k}_out"] = (out, pin)
        cases[f"rs{k}_sink"] = (out, feed)
        cases[f"rs{k}_caps"] = (out, plates(c, pin[0]))
        sink_emitter = [t for t in emitters if device(t) == device(sink[0])]
        cases.update(emitter_resistor(c, sink_emitter, f"re{k}", vss))
        follower_collector = [t for t in collectors if device(t) == device(follower[0])]
        top = expect(c.on_net(pads, follower_collector[0]), 1, f"RC pads on follower {k}'s collector")
        cases[f"rc{k}_vcc"] = (vcc, other_pads(pads, top))
        cases[f"rc{k}_collector"] = (top, follower_collector)
    return cases


def bias_gen(c):
    """RER: QR's emitter to its pad, far pad to VSS. RREF: VCC to its pad, far pad to VBRF."""
    pads, vcc = c.rppd(), port(c, "VCC")
    cases = emitter_resistor(c, expect(c.npn("emitter"), 1, "npn emitters"), "rer", port(c, "VSS"))
    supply = expect(c.on_net(pads, vcc[0]), 1, "rppd pads on VCC")
    cases["rref_vcc"] = (vcc, supply)
    cases["rref_vbrf"] = (other_pads(pads, supply), port(c, "VBRF"))
    return cases


def gm_stage(c):
    """RT: the tail sink's emitters to RT's pads, RT's far pads to VSS."""
    tail = port(c, "VBT")
    bases = expect(c.on_net(c.npn("base"), tail[0]), 2, "tail sink bases on VBT")
    emitters = [t for t in c.npn("emitter") if device(t) in {device(b) for b in bases}]
    return emitter_resistor(c, emitters, "rt", port(c, "VSS"))


TILES = {"load_filter": load_filter, "level_shifter": level_shifter, "bias_gen": bias_gen, "gm_stage": gm_stage}


def measure(build):
    ohm = {}
    for tile, find in TILES.items():
        c = leads.Conductors(os.path.join(build, "gds", f"{tile}.gds"), tile)
        for name, (a, b) in find(c).items():
            ohm[name] = c.resistance(a, b).ohm
    return ohm


def summary(ohm, sizes):
    """{name: value}: each resistor's leads in ohm and in % of its value, and the mirror errors."""
    value = {"rl": sizes["load_filter"]["rl"]["ohm"], "rs": sizes["level_shifter"]["rs"]["ohm"],
             "re": sizes["level_shifter"]["re"]["ohm"], "rc": sizes["level_shifter"]["rc"]["ohm"],
             "rer": sizes["bias_gen"]["reref"]["ohm"], "rref": sizes["bias_gen"]["rref"]["ohm"],
             "rt": sizes["gm_stage"]["rt"]["ohm"]}
    parts = {"rl1": ("vcc", "out"), "rl2": ("vcc", "out"), "rs1": ("emitter", "out"), "rs2": ("emitter", "out"),
             "re1": ("emitter", "vss"), "re2": ("emitter", "vss"), "rc1": ("vcc", "collector"),
             "rc2": ("vcc", "collector"), "rer": ("emitter", "vss"), "rref": ("vcc", "vbrf"), "rt": ("emitter", "vss")}
    out = {}
    for name, (a, b) in parts.items():
        total = ohm[f"{name}_{a}"] + ohm[f"{name}_{b}"]
        out[f"{name}_series_ohm"] = total
        out[f"{name}_series_pct"] = 100 * total / value[name.rstrip("12")]
    # a mirror's current ratio goes as the reference's emitter resistance over the output's
    ref = 1 + out["rer_series_ohm"] / value["rer"]
    out["tail_mirror_err_pct"] = 100 * (ref / (1 + out["rt_series_ohm"] / value["rt"]) - 1)
    for k in (1, 2):
        out[f"sink{k}_mirror_err_pct"] = 100 * (ref / (1 + out[f"re{k}_series_ohm"] / value["re"]) - 1)
    return out


def main(argv):
    build = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build")
    with open(os.path.join(ROOT, "designs", "sizes.toml"), "rb") as f:
        sizes = tomllib.load(f)
    ohm = measure(build)
    for name, value in ohm.items():
        print(f"{name}_ohm = {value:.4f}")
    for name, value in summary(ohm, sizes).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
