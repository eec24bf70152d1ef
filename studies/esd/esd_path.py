"""rf_pad's ESD path at the 2 kV HBM peak current: pad voltages from ngspice and by hand.

    .venv/bin/python studies/esd/esd_path.py [EXTRACTED] [WORKDIR]

EXTRACTED is rf_pad's extraction with wire resistance (default build/extracted_r/typ/rf_pad.spice,
as `make layouts extract` writes it), WORKDIR defaults to build/esd. esd_path.sp runs at typ
three times, with rf_pad's reference schematic, its extraction and the antenna diodes of commit
2236afc (rf_pad_antenna.spice). Prints the pad voltage of each of the four cases, and for the two
forward cases a hand figure from the kit's model cards and its gap to ngspice. Exits 1 when a
gap is wider than HAND_TOL.
"""
import math
import os
import re
import sys

import numpy as np
from scipy.optimize import brentq

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
for sub in ("src", "tests"):
    sys.path.insert(0, os.path.join(ROOT, sub))

from benchrun import run_deck  # noqa: E402
from tafgrid import extract, measure  # noqa: E402
from tafgrid.sizing import pad_mux  # noqa: E402
from tafgrid.sizing.spice import MODELS, pdk_root  # noqa: E402

DECK = os.path.join(HERE, "esd_path.sp")
SCHEMATIC = os.path.join(ROOT, "schematics", "rf_pad.spice")
ANTENNA = os.path.join(HERE, "rf_pad_antenna.spice")
TEMP_K = 300.15             # 27 C, the models' tnom
VT = 1.380649e-23 * TEMP_K / 1.602176634e-19
HAND_TOL = 1e-3             # relative gap allowed between the hand figure and ngspice
CASES = ("vcc_plus", "vcc_minus", "vss_plus", "vss_minus")
PRINTED = tuple(f"pad_{c}" for c in CASES)

# Forward cases: the rail that returns the current, the sign of the pad voltage, and for each
# diode model the node order of its instance line and the two nodes that meet PAD and the rail.
FORWARD = {"vcc_plus": ("VCC", 1.0), "vss_minus": ("VSS", -1.0)}
DIODES = {
    "diodevdd_2kv": ("VCC", ("VDD", "PAD", "VSS"), "PAD", "VDD"),
    "diodevss_2kv": ("VSS", ("VDD", "PAD", "VSS"), "PAD", "VSS"),
    "dpantenna": ("VCC", ("anode", "cathode"), "anode", "cathode"),
    "dantenna": ("VSS", ("anode", "cathode"), "cathode", "anode"),
}


def deck_amps(path=DECK):
    """The deck's forced current, its `.param i_hbm` line."""
    found = re.search(r"^\.param\s+i_hbm\s*=\s*(\S+)", open(path).read(), re.M | re.I)
    if not found:
        raise ValueError(f"{path}: no .param i_hbm line")
    return measure.spice_number(found.group(1))


I_HBM = deck_amps()


class Branch:
    """One diode of a model card, scaled to its instance: Is and ikf times area, rs over it."""

    def __init__(self, card, area, m=1.0):
        scale = area * m
        knee = card.get("ikf", card.get("ik", 0.0))
        self.saturation = card["is"] * scale
        self.emission = card.get("n", 1.0)
        self.series = card.get("rs", 0.0) / scale
        self.knee = knee * scale

    def volts(self, amps):
        """Voltage across the branch carrying amps forward.

        ngspice's high injection divides the ideal diode current by 1 + sqrt(ideal / ikf), so
        the junction sits at the ideal current that gives amps after the division."""
        ideal = amps
        if self.knee > 0:
            root = (amps / math.sqrt(self.knee) + math.sqrt(amps * amps / self.knee + 4 * amps)) / 2
            ideal = root * root
        return self.emission * VT * math.log1p(ideal / self.saturation) + amps * self.series

    def amps(self, volts):
        return brentq(lambda i: self.volts(i) - volts, 0.0, volts / self.series, xtol=1e-15)


def forward_volts(amps, branches):
    """Voltage across parallel branches sharing amps; one branch is the closed form itself."""
    if len(branches) == 1:
        return branches[0].volts(amps)
    top = min(b.volts(amps) for b in branches)
    return brentq(lambda v: sum(b.amps(v) for b in branches) - amps, 1e-6, top, xtol=1e-12)


# model cards and netlists

def joined_lines(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    return re.sub(r"\n\+", " ", open(path).read()).splitlines()


def model_cards(path):
    """{model: {parameter: value}} of a file's diode .MODEL cards, names in lower case."""
    cards = {}
    for line in joined_lines(path):
        m = re.match(r"^\s*\.model\s+(\S+)\s+d\s*\((.*)\)", line, re.I)
        if m:
            pairs = re.findall(r"(\w+)\s*=\s*(\S+)", m.group(2))
            cards[m.group(1).lower()] = {k.lower(): measure.spice_number(v) for k, v in pairs}
    return cards


def kit_branches():
    """{diode model of rf_pad: function of the instance's parameters giving its branches}."""
    dio = model_cards(os.path.join(pdk_root(), MODELS, "diodes.lib"))
    esd = {model: pad_mux.esd_card(model) for model in ("diodevdd_2kv", "diodevss_2kv")}

    # the antenna subcircuits' own DEV_A = w*l/1p, DEV_P = (l+w)/0.5u and DEV_C = 4
    def antenna(prefix):
        def make(params):
            w, l = params["w"], params["l"]
            return [Branch(dio[f"{prefix}area"], w * l / 1e-12), Branch(dio[f"{prefix}perim"], (l + w) / 0.5e-6),
                    Branch(dio[f"{prefix}corner"], 4.0)]
        return make

    return {"diodevdd_2kv": lambda params: [Branch(esd["diodevdd_2kv"], esd["diodevdd_2kv"]["area"])],
            "diodevss_2kv": lambda params: [Branch(esd["diodevss_2kv"], esd["diodevss_2kv"]["area"])],
            "dpantenna": antenna("dp"), "dantenna": antenna("d")}


def rf_pad_body(path):
    """(ports, element lines as token lists) of `.subckt rf_pad` in a netlist."""
    ports, body, inside = None, [], False
    for line in joined_lines(path):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            inside = tokens[1:2] == ["rf_pad"]
            if inside:
                ports = tokens[2:]
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(tokens)
    if ports != ["PAD", "VCC", "VSS"]:
        raise ValueError(f"{path}: no .subckt rf_pad PAD VCC VSS")
    return ports, body


def wire_ohms(resistors, a, b):
    """Resistance between nodes a and b through a resistor network [(node, node, ohms)]."""
    if a == b:
        return 0.0
    links = {}
    for n1, n2, ohms in resistors:
        links.setdefault(n1, set()).add(n2)
        links.setdefault(n2, set()).add(n1)
    reach, todo = {b}, [b]
    while todo:
        for n in links.get(todo.pop(), ()):
            if n not in reach:
                reach.add(n)
                todo.append(n)
    if a not in reach:
        raise ValueError(f"no wire from {a} to {b}")
    index = {n: k for k, n in enumerate(sorted(reach))}
    laplace = np.zeros((len(index), len(index)))
    for n1, n2, ohms in resistors:
        if n1 in index:
            i, j = index[n1], index[n2]
            laplace[i, i] += 1 / ohms
            laplace[j, j] += 1 / ohms
            laplace[i, j] -= 1 / ohms
            laplace[j, i] -= 1 / ohms
    return extract.between(laplace, [index[a]], [index[b]])


def forward_paths(path, branches_of=None):
    """{forward case: (branches of the conducting diode, wire resistance on its path)} of an
    rf_pad netlist with one diode on each rail."""
    branches_of = branches_of or kit_branches()
    _, body = rf_pad_body(path)
    resistors = [(t[1], t[2], measure.spice_number(t[3])) for t in body if t[0][0].lower() == "r"]
    found = {}
    for t in body:
        if t[0][0].lower() != "x":
            continue
        nodes = [x for x in t[1:] if "=" not in x]
        model = nodes.pop()
        if model not in DIODES:
            raise ValueError(f"{path}: {t[0]} is {model}, not one of {', '.join(DIODES)}")
        rail, order, at_pad, at_rail = DIODES[model]
        if rail in found:
            raise ValueError(f"{path}: more than one diode on {rail}, which the hand figure does not add up")
        named = dict(zip(order, nodes))
        params = {k.lower(): measure.spice_number(v) for k, v in (x.split("=", 1) for x in t[1:] if "=" in x)}
        ohms = wire_ohms(resistors, "PAD", named[at_pad]) + wire_ohms(resistors, named[at_rail], rail)
        found[rail] = (branches_of[model](params), ohms)
    paths = {}
    for case, (rail, _) in FORWARD.items():
        if rail not in found:
            raise ValueError(f"{path}: no diode on {rail}")
        paths[case] = found[rail]
    return paths


def hand_figures(paths, amps=I_HBM):
    """{forward case: pad voltage}: the diode's forward drop and the wires' on its path."""
    return {case: FORWARD[case][1] * (forward_volts(amps, branches) + amps * ohms)
            for case, (branches, ohms) in paths.items()}


# comparison

def gap(hand, simulated):
    """Relative gap of a hand figure to ngspice's."""
    if simulated == 0:
        raise measure.MeasureError("simulated pad voltage is 0 V, no gap can be taken")
    return abs(hand - simulated) / abs(simulated)


def within(hand, simulated, tol=HAND_TOL):
    return gap(hand, simulated) <= tol


def worst(gaps):
    """(label, gap) of the widest gap; a tie goes to the first."""
    if not gaps:
        raise measure.MeasureError("no gap given")
    label = max(gaps, key=lambda k: gaps[k])
    return label, gaps[label]


# runs

def read_printed(path, names=PRINTED):
    return measure.read_printed(path, names)


def run_view(netlist, folder):
    """{case: pad voltage} of esd_path.sp with one rf_pad netlist, at typ."""
    os.makedirs(folder, exist_ok=True)
    data = os.path.join(folder, "esd_path.txt")
    if os.path.exists(data):
        os.remove(data)
    run_deck(DECK, folder, "typ", [netlist])
    values = read_printed(data)
    return {case: values[f"pad_{case}"] for case in CASES}


def main(argv):
    extracted = os.path.abspath(argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "extracted_r", "typ", "rf_pad.spice"))
    work = os.path.abspath(argv[2] if len(argv) > 2 else os.path.join(ROOT, "build", "esd"))
    if not os.path.isfile(extracted):
        print(f"{os.path.basename(argv[0])}: no extracted netlist {extracted} (make layouts extract)", file=sys.stderr)
        return 1
    views = {"schematic": SCHEMATIC, "extracted": extracted, "antenna": ANTENNA}

    gaps = {}
    try:
        for view, netlist in views.items():
            sim = run_view(netlist, os.path.join(work, view))
            paths = forward_paths(netlist)
            hand = hand_figures(paths)
            for case in CASES:
                print(f"{view}_pad_{case}_v = {sim[case]:.6g}")
            for case, volts in hand.items():
                gaps[f"{view} {case}"] = gap(volts, sim[case])
                print(f"{view}_wire_{case}_ohm = {paths[case][1]:.6g}")
                print(f"{view}_hand_{case}_v = {volts:.6g}")
                print(f"{view}_gap_{case} = {gaps[f'{view} {case}']:.3g}")
    except measure.MeasureError as exc:
        print(f"{os.path.basename(argv[0])}: {exc}", file=sys.stderr)
        return 1

    label, widest = worst(gaps)
    print(f"hand_gap_worst = {widest:.3g}")
    print(f"worst gap: {label}, allowed {HAND_TOL:g}")
    return 0 if widest <= HAND_TOL else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
