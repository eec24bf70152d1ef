"""tafgrid.extract: a T of three straps by hand, the reduced network against the direct solve and
the tesselation, a span against Magic's "rc", the capacitance kept, the rules that pick, and the
inputs that must fail."""
import os
import re
import shutil
import subprocess

import klayout.db as db
import numpy as np
import pytest

from tafgrid import extract, kit, leads, spans
from tafgrid.cells.draw import Drawer

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BUILD = os.path.join(ROOT, "build")
PIECES = ("gm_stage", "quad_stage", "load_filter", "level_shifter", "bias_gen")


def _built(cell, magic_dir="extracted"):
    """(Magic's "c" netlist, GDS) of a cell in build/; `make test` writes both before pytest."""
    magic = os.path.join(BUILD, magic_dir, f"{cell}.spice")
    gds = os.path.join(BUILD, "gds", f"{cell}.gds")
    for path in (magic, gds):
        if not os.path.isfile(path):
            pytest.fail(f"{path} is missing: run `make extract` first")
    return magic, gds


@pytest.fixture(scope="module")
def gm():
    magic, gds = _built("gm_stage")
    return extract.extract("gm_stage", magic, gds)


def _node(x, card, pin):
    """Index in its net's plan of a card's pin node."""
    i = [c.name for c in x.magic.cards].index(card)
    net = x.magic.cards[i].nodes[pin]
    return net, x.plans[net].nodes.index(x.pins[(i, pin)])


def _cards(x, model, *nodes):
    """Names of the cards of a model whose first nodes are `nodes` (the layout, not a card's
    number, picks them: Magic numbers the cards as it meets them)."""
    found = [c.name for c in x.magic.cards if c.model == model and c.nodes[:len(nodes)] == list(nodes)]
    assert found, (model, nodes)
    return found


def _tail_pins(x):
    """(QT's collector pins, each side's Re units' tail pins): e1's side first."""
    qt = [(c, 0) for c in _cards(x, "npn13g2", "tail")]
    return qt, [[(u, 1) for u in _cards(x, "rppd", side, "tail")] for side in ("e1", "e2")]


def _nodes(x, pins):
    found = [_node(x, card, pin) for card, pin in pins]
    assert len({net for net, _ in found}) == 1
    return found[0][0], [k for _, k in found]


def _metal1(name, boxes, terminals, wires="typ"):
    """(Conductors, groups) of a Metal1 drawing: boxes (nm), terminals {name: box}, one a group."""
    ly = db.Layout()
    ly.dbu = kit.DBU_UM
    top = ly.create_cell(name)
    d = Drawer(ly, top)
    for box in boxes:
        d.box("Metal1", *box)
    groups = [[leads.Terminal("Metal1", db.Box(*box), label)] for label, box in terminals.items()]
    return leads.Conductors(ly, top, leads.read_sheet(wires)), groups


# the network against a hand calculation and the direct solve

@pytest.mark.parametrize("wires, rs", [("typ", 0.110), ("high", 0.135)])
def test_t_of_three_straps_by_hand(wires, rs):
    """Metal1, 0.110 ohm a square (0.135 at the high-end values). Left arm 100 x 1 um, right arm
    50 x 1 um, on one line with a 1 x 1 um junction between them; a 0.5 um stem 40 um up from
    the junction's top. Terminals: the 1 x 1 um end squares and the stem's top 0.5 um. Squares
    between the terminals' inner edges: left to right 99 + 1 + 49 = 149; left to stem 99 + 1
    (the junction) + 79; right to stem 49 + 1 + 79. The junction's turn is taken as its one
    square, within 1 %."""
    c, groups = _metal1("tee", [(0, 0, 151000, 1000), (100250, 1000, 100750, 41000)],
                        {"left": (0, 0, 1000, 1000), "right": (150000, 0, 151000, 1000),
                         "stem": (100250, 40500, 100750, 41000)}, wires)
    domain = c.net(groups[0])
    laplace, shares = c.grid(domain, [g[0] for g in groups]).reduce(groups)
    ohm = extract.effective(laplace)
    assert ohm[0, 1] == pytest.approx(149 * rs, rel=0.01)
    assert ohm[0, 2] == pytest.approx(179 * rs, rel=0.01)
    assert ohm[1, 2] == pytest.approx(129 * rs, rel=0.01)
    assert sum(shares) == pytest.approx(1.0)
    # the long left arm holds the most metal; the stem's end the least
    assert shares[0] > shares[1] > shares[2]


def test_area_shares_of_a_strap_by_hand():
    """Metal1: a 20 x 5 um pad (4 squares) then an 80 x 1 um strap (80 squares), terminals the
    1 um end squares. With A at 1 V the pad lies between 1 and 80/84 V, the strap falls from
    80/84 V to 0 linearly: A's share = (100 * (1 + 80/84) / 2 + 80 * 40/84) / 180 = 0.754 of the
    180 um2; B's 0.246. A swapped sense would read 0.246 for A."""
    c, groups = _metal1("pad_strap", [(0, 0, 20000, 5000), (20000, 2000, 100000, 3000)],
                        {"A": (0, 0, 1000, 5000), "B": (99000, 2000, 100000, 3000)})
    laplace, shares = c.grid(c.net(groups[0]), [g[0] for g in groups]).reduce(groups)
    assert shares[0] == pytest.approx(0.754, abs=0.01)
    assert shares[1] == pytest.approx(0.246, abs=0.01)
    assert extract.effective(laplace)[0, 1] == pytest.approx(0.110 * (19 / 5 + 79), rel=0.02)


def test_main_writes_a_piece(tmp_path, capsys):
    magic, gds = _built("load_filter")
    for sub, path in (("extracted", magic), ("gds", gds)):
        os.makedirs(tmp_path / sub)
        shutil.copy(path, tmp_path / sub)
    assert extract.main(["load_filter"], str(tmp_path)) == 0
    assert "extract: PASS: 1 of 1 cells written" in capsys.readouterr().out
    text = (tmp_path / "extracted_r" / "typ" / "load_filter.spice").read_text()
    assert text.startswith("* load_filter with wire resistance at typ interconnect. Generated by "
                           "`tafgrid extract --wires typ load_filter`")
    assert "*   VSS: one terminal" in text


def test_reduced_network_equals_the_direct_solve(gm):
    """Tail halves and the CD return, from the written network, against tafgrid.leads between
    the same terminal sets (the span check's figures)."""
    magic, gds = _built("gm_stage")
    c = leads.Conductors(gds, "gm_stage")
    found = spans.terminals("gm_stage", c, spans.load_sizes(os.path.join(ROOT, "designs", "sizes.toml")))
    halves = found["tail"][1]
    qt_pins, sides = _tail_pins(gm)
    net, qt = _nodes(gm, qt_pins)
    for half, units in zip(halves, sides):
        (a, b), = half
        _, pads = _nodes(gm, units)
        want = c.resistance(a, b).ohm
        assert extract.between(gm.plans[net].conductance, qt, pads) == pytest.approx(want, rel=1e-6)
    (a, b), = found["cd_return"][1]
    net, (cd,) = _nodes(gm, [(_cards(gm, "cap_cmim", "b2", "VSS")[0], 1)])
    assert net == "VSS"
    assert extract.between(gm.plans["VSS"].conductance, [0], [cd]) == pytest.approx(c.resistance(a, b).ohm, rel=1e-6)


def test_written_resistors_give_the_solved_network(gm, tmp_path):
    """The resistors as printed in the file, read back, give each pair's resistance of the plan."""
    path = tmp_path / "gm_stage.spice"
    path.write_text(gm.text())
    lines = [l.split() for l in path.read_text().splitlines() if l.startswith("Rw")]
    plan = gm.plans["tail"]
    index = {n: k for k, n in enumerate(plan.nodes)}
    g = np.zeros((len(index), len(index)))
    for _, a, b, ohm in lines:
        if a in index and b in index:
            g[index[a], index[b]] = g[index[b], index[a]] = 1 / float(ohm)
    have = extract.effective(np.diag(g.sum(axis=1)) - g)
    want = extract.effective(plan.conductance)
    off = ~np.eye(len(g), dtype=bool)
    assert np.max(np.abs(have[off] / want[off] - 1)) < extract.CHECK


@pytest.mark.xfail(strict=True, reason="listed miss tafgrid:miss:load_supply_plate: since CM1 and CM2 the "
                   "extraction reads RL1's supply 1.309 ohm against 1.381 by the tesselation; cause not run down")
def test_load_half_agrees_with_the_tesselation():
    """klayout.pex's tesselation, a second solver: load_filter's VCC port to the VCC pads of
    the two load units on OUTP. Triangles of at most 0.1 um2: VCC holds both
    CM plates, and at the default 0.01 um2 the run took 26 minutes; 0.5, 0.1, 0.04 um2 read
    1.358, 1.381, 1.385 ohm, the grid 1.393 ohm."""
    magic, gds = _built("load_filter")
    x = extract.extract("load_filter", magic, gds)
    units = [(c.name, 0) for c in x.magic.cards if c.model == "rppd" and c.nodes[:2] == ["VCC", "OUTP"]]
    assert len(units) == 2
    net, pads = _nodes(x, units)
    c = leads.Conductors(gds, "load_filter")
    mine = [t for t in c.rppd() if c.on_net([t], c.pins("VCC", own=True)[0])]
    outp = c.on_net(c.rppd(), c.pins("OUTP", own=True)[0])
    near = [t for t in mine if spans.device(t) in {spans.device(o) for o in outp}]
    assert len(near) == 2
    tess = c.resistance(c.pins("VCC", own=True), near, method="tess", tess_um2=0.1).ohm
    assert extract.between(x.plans[net].conductance, [0], pads) == pytest.approx(tess, rel=0.03)


@pytest.mark.xfail(strict=True, reason="listed miss tafgrid:miss:cd_return_magic_rc: on gm_stage as redrawn in "
                   "issue 30 Magic's rc reads 0.276 ohm against our 0.219 (21 % apart)")
def test_cd_return_against_magic_rc(tmp_path):
    """Magic's "rc" (signoff extract with parasitics = "rc") resolves the CD return: the VSS
    node of the cmim's bottom plate to the VSS port. Within 10 %: a factor of 2 fails."""
    magic, gds = _built("gm_stage")
    for sub in ("signoff", "schematics", os.path.join("build", "gds")):
        os.makedirs(tmp_path / sub)
    shutil.copy(os.path.join(ROOT, "signoff", "mixer.limits.toml"), tmp_path / "signoff")
    shutil.copy(os.path.join(ROOT, "schematics", "gm_stage.spice"), tmp_path / "schematics")
    shutil.copy(gds, tmp_path / "build" / "gds")
    (tmp_path / "rc.toml").write_text('include = "signoff/mixer.limits.toml"\nname = "rc"\n[library]\n'
                                      'cells = ["gm_stage"]\nlayout = "build/gds/{cell}.gds"\n'
                                      'schematic = "schematics/{cell}.spice"\nparasitics = "rc"\n')
    res = subprocess.run(["signoff", "extract", "rc.toml", "gm_stage"], cwd=tmp_path, capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    rc = (tmp_path / "build" / "extracted" / "gm_stage.spice").read_text().splitlines()
    cd_card = [l.split() for l in rc if l.startswith("X") and l.split()[3:6] == ["cap_cmim", "l=51.45u", "w=51.45u"]]
    assert len(cd_card) == 1, rc
    wires = [l.split()[1:4] for l in rc if l.startswith("R") and "VSS" in l]
    nodes = sorted({n for a, b, _ in wires for n in (a, b)})
    index = {n: k for k, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in wires:
        g[index[a], index[b]] += 1 / float(ohm)
        g[index[b], index[a]] += 1 / float(ohm)
    magic_ohm = extract.between(np.diag(g.sum(axis=1)) - g, [index["VSS"]], [index[cd_card[0][2]]])
    x = extract.extract("gm_stage", magic, gds)
    _, (cd,) = _nodes(x, [(_cards(x, "cap_cmim", "b2", "VSS")[0], 1)])
    ours = extract.between(x.plans["VSS"].conductance, [0], [cd])
    assert ours == pytest.approx(magic_ohm, rel=0.10)


@pytest.mark.parametrize("cell", PIECES)
def test_capacitance_and_devices_kept(cell, tmp_path):
    magic, gds = _built(cell)
    x = extract.extract(cell, magic, gds)
    text = x.text()
    written = [l.split() for l in text.splitlines() if l.startswith("Cw")]
    assert sum(float(w[3]) for w in written) == pytest.approx(sum(c[3] for c in x.magic.caps), rel=1e-8)
    # every card as Magic's, its nets replaced by nodes of the same net
    cards = [l.split() for l in text.splitlines() if l.startswith("X")]
    assert [c[0] for c in cards] == [c.name for c in x.magic.cards]
    for words, card in zip(cards, x.magic.cards):
        assert [w for w in words if "=" in w] == [w for w in card.words if "=" in w]
        for node, net in zip(words[1:], card.nodes):
            assert node == net or node.startswith(net + "__")
    assert f".subckt {cell} {' '.join(x.magic.ports)}" in text


# the rules that pick

def _plan(name, shares):
    return extract.NetPlan(name, [name] + [f"{name}__{k}" for k in range(1, len(shares))], list(shares))


@pytest.mark.parametrize("a_shares, other", [((0.3, 0.7), "a__1"), ((0.7, 0.3), "a")])
def test_a_coupling_capacitor_goes_to_the_largest_share(a_shares, other):
    magic = extract.Magic("m.spice", "m", [], caps=[("Cw0", "a", "b", 1e-15)])
    plans = {"a": _plan("a", a_shares), "b": _plan("b", (0.5, 0.2, 0.3))}
    caps = {(x, y): f for x, y, f in extract._caps(magic, plans, extract.substrate(magic))}
    assert caps == pytest.approx({("b", other): 0.5e-15, ("b__1", other): 0.2e-15, ("b__2", other): 0.3e-15})


@pytest.mark.parametrize("shares", [(0.2, 0.8), (0.8, 0.2)])
def test_a_capacitor_to_the_substrate_net_keeps_that_end_on_its_first_node(shares):
    """Magic's capacitance to the substrate is on VSS, the net of the substrate pins: its VSS
    end stays on VSS's first node whatever VSS's shares, the other end splits over its own."""
    cards = [extract.Card("X0", "npn13g2", ["c", "b", "e", "VSS"], {"nx": 1.0}, [])]
    magic = extract.Magic("m.spice", "m", [], cards=cards, caps=[("Cw0", "a", "VSS", 1e-15)])
    plans = {"a": _plan("a", (0.4, 0.6)), "VSS": _plan("VSS", shares + (0.0,))}
    caps = {(x, y): f for x, y, f in extract._caps(magic, plans, extract.substrate(magic))}
    assert caps == pytest.approx({("a", "VSS"): 0.4e-15, ("a__1", "VSS"): 0.6e-15})


def test_substrate_pins_on_two_nets_fail():
    cards = [extract.Card("X0", "npn13g2", ["c", "b", "e", "VSS"], {"nx": 1.0}, []),
             extract.Card("X1", "rppd", ["a", "b", "SUB2"], {"w": 1e-6, "l": 1e-6}, [])]
    with pytest.raises(extract.ExtractError, match=r"substrate and bulk pins on 2 nets \(SUB2, VSS\)"):
        extract.substrate(extract.Magic("m.spice", "m", [], cards=cards))


def test_a_capacitor_between_nets_of_equal_nodes_splits_over_the_first():
    magic = extract.Magic("m.spice", "m", [], caps=[("Cw0", "a", "b", 1e-15), ("Cw1", "b", "a", 2e-15)])
    plans = {"a": _plan("a", (0.25, 0.75)), "b": _plan("b", (0.6, 0.4))}
    caps = dict(((x, y), f) for x, y, f in extract._caps(magic, plans, extract.substrate(magic)))
    assert caps == pytest.approx({("a", "b"): 0.25e-15, ("a__1", "b"): 0.75e-15,
                                  ("b", "a__1"): 1.2e-15, ("b__1", "a__1"): 0.8e-15})


@pytest.mark.parametrize("weak, fails", [(2e-9, False), (0.5e-9, True)])
def test_a_pruned_conductance_that_holds_a_node_on_fails(weak, fails):
    """Node 3 hangs on node 2 by one conductance `weak` S, node 1 to 2 by 1 S: pruning under
    1e-9 of the largest cuts it off, which the check of the written network catches."""
    g = np.array([[0, 1, 0], [1, 0, weak], [0, weak, 0]], dtype=float)
    plan = extract.NetPlan("n", ["n", "n__1", "n__2"], [0.5, 0.3, 0.2], np.diag(g.sum(axis=1)) - g)
    if fails:
        with pytest.raises(extract.ExtractError, match="off the solved one"):
            extract._resistors(plan, "cell")
    else:
        assert len(extract._resistors(plan, "cell")) == 2


@pytest.mark.parametrize("off, fails", [(0.5e-6, False), (2e-6, True), (-2e-6, True)])
def test_written_capacitance_just_past_the_tolerance_fails(off, fails):
    magic = extract.Magic("m.spice", "m", [], caps=[("Cw0", "a", "b", 1e-15), ("Cw1", "a", "c", 3e-15)])
    caps = [("a", "b", 1e-15), ("a", "c", 3e-15 + off * 4e-15)]
    if fails:
        with pytest.raises(extract.ExtractError, match="fF written, Magic's 4 fF"):
            extract.check_caps("m", magic, caps)
    else:
        extract.check_caps("m", magic, caps)


def test_between_shorts_each_set():
    # a chain 1 - 2 - 3 of 1 ohm and 3 ohm; 1 and 3 shorted against 2: 1 || 3 = 0.75 ohm
    g = np.array([[0, 1, 0], [1, 0, 1 / 3], [0, 1 / 3, 0]])
    laplace = np.diag(g.sum(axis=1)) - g
    assert extract.between(laplace, [0, 2], [1]) == pytest.approx(0.75)
    assert extract.between(laplace, [1], [0, 2]) == pytest.approx(0.75)
    assert extract.between(laplace, [0], [2]) == pytest.approx(4.0)
    with pytest.raises(extract.ExtractError, match="share none"):
        extract.between(laplace, [0, 1], [1])


@pytest.mark.parametrize("change, size, fails", [(0.004, (2.004, 0.5), False), (0.006, (2.006, 0.5), True)])
def test_a_size_just_past_the_tolerance_differs(gm, tmp_path, change, size, fails):
    magic, gds = _built("gm_stage")
    text = open(magic).read().replace("X0 e2 tail VSS rppd l=0.5u w=2u", f"X0 e2 tail VSS rppd l=0.5u w={size[0]}u", 1)
    assert text != open(magic).read()
    path = tmp_path / "gm_stage.spice"
    path.write_text(text)
    if fails:
        with pytest.raises(extract.ExtractError, match="devices differ from Magic's: .*rppd"):
            extract.extract("gm_stage", str(path), gds)
    else:
        extract.extract("gm_stage", str(path), gds)


# inputs that must fail

def _copy_magic(tmp_path, edit):
    magic, gds = _built("gm_stage")
    text = open(magic).read()
    new = edit(text)
    assert new != text
    path = tmp_path / "gm_stage.spice"
    path.write_text(new)
    return str(path), gds


def test_missing_inputs_fail(tmp_path):
    magic, gds = _built("gm_stage")
    with pytest.raises(extract.ExtractError, match="no_such.spice: not readable"):
        extract.extract("gm_stage", str(tmp_path / "no_such.spice"), gds)
    with pytest.raises(extract.ExtractError, match="no_such.gds: no such file"):
        extract.extract("gm_stage", magic, str(tmp_path / "no_such.gds"))


def test_main_fails_on_a_missing_netlist(tmp_path, capsys):
    os.makedirs(tmp_path / "gds")
    assert extract.main(["gm_stage"], str(tmp_path)) == 1
    out = capsys.readouterr().out
    assert "gm_stage: FAIL" in out and "extract: FAIL: 0 of 1" in out
    assert not os.path.exists(tmp_path / "extracted_r" / "typ" / "gm_stage.spice")


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("Cw0 C1 C2", "Cw0 C1 C2 C3", 1), r"gm_stage.spice:\d+: line not read: Cw0"),
    (lambda t: t.replace("X0 e2 tail VSS rppd", "X0 e2 tail rppd", 1), r"line not read: X0 e2 tail rppd"),
    (lambda t: t.replace("l=0.5u w=2u", "l=0.5q w=2u", 1), r"'0.5q' is not a number"),
    (lambda t: t.replace(".ends gm_stage", ""), r"no '.subckt gm_stage' ... '.ends'"),
    (lambda t: t.replace("X0 e2 tail VSS rppd", "X0 e2 tail VSS resistor", 1), r"line not read"),
])
def test_a_garbled_netlist_fails(tmp_path, edit, message):
    path, gds = _copy_magic(tmp_path, edit)
    with pytest.raises(extract.ExtractError, match=message):
        extract.extract("gm_stage", path, gds)


def test_a_missing_card_differs(tmp_path):
    path, gds = _copy_magic(tmp_path, lambda t: re.sub(r"(?m)^X\d+ tail VBT et VSS npn13g2 nx=10\n", "", t, count=1))
    with pytest.raises(extract.ExtractError, match=r"devices differ from Magic's: 6 npn13g2 of size \(10,\) on the GDS, 5"):
        extract.extract("gm_stage", path, gds)


def test_swapped_pins_differ(tmp_path):
    """Q1's collector and emitter swapped on one card: same devices, other connections."""
    path, gds = _copy_magic(tmp_path, lambda t: re.sub(r"(?m)^(X\d+) C1 b1 e1 VSS", r"\1 e1 b1 C1 VSS", t, count=1))
    with pytest.raises(extract.ExtractError, match="no one-to-one match of their connections"):
        extract.extract("gm_stage", path, gds)


def _gds_copy(tmp_path, change):
    magic, gds = _built("gm_stage")
    ly = db.Layout()
    ly.read(gds)
    change(ly, ly.cell("gm_stage"))
    path = str(tmp_path / "gm_stage.gds")
    ly.write(path)
    return magic, path


def test_a_terminal_on_no_metal_fails(tmp_path):
    def pin_in_the_air(ly, top):
        box = db.Box(-20000, -20000, -19000, -19000)
        top.shapes(kit.layer(ly, "Metal2.pin")).insert(box)
        top.shapes(kit.layer(ly, "Metal2.text")).insert(db.Text("VSS", db.Trans(box.center().x, box.center().y)))
    magic, gds = _gds_copy(tmp_path, pin_in_the_air)
    with pytest.raises(extract.ExtractError, match=r"pin VSS is on no metal \(Metal2\)"):
        extract.extract("gm_stage", magic, gds)


def test_a_port_on_two_pieces_of_metal_fails(tmp_path):
    """A second VSS pin on a Metal2 island of its own: the tile does not join the port."""
    def island(ly, top):
        box = db.Box(-20000, -20000, -19000, -19000)
        top.shapes(kit.layer(ly, "Metal2")).insert(box)
        top.shapes(kit.layer(ly, "Metal2.pin")).insert(box)
        top.shapes(kit.layer(ly, "Metal2.text")).insert(db.Text("VSS", db.Trans(box.center().x, box.center().y)))
    magic, gds = _gds_copy(tmp_path, island)
    with pytest.raises(extract.ExtractError, match="port VSS's 2 pins lie on 2 pieces of metal"):
        extract.extract("gm_stage", magic, gds)


def test_a_net_that_falls_apart_fails(tmp_path):
    """Every Via2 cut taken out of a copy: the devices' terminals lie on more pieces of metal
    than Magic's netlist has nets."""
    def no_via2(ly, top):
        li = kit.layer(ly, "Via2")
        for cell in ly.each_cell():
            cell.shapes(li).clear()
    magic, gds = _gds_copy(tmp_path, no_via2)
    with pytest.raises(extract.ExtractError, match="a net falls apart"):
        extract.extract("gm_stage", magic, gds)


def test_groups_on_metal_not_joined_fail():
    c, groups = _metal1("two", [(0, 0, 10000, 1000), (0, 5000, 10000, 6000)],
                        {"a": (0, 0, 1000, 1000), "b": (9000, 0, 10000, 1000), "c": (0, 5000, 1000, 6000)})
    domain = {m: c.net(groups[0])[m] + c.net(groups[2])[m] for m in leads.METALS}
    with pytest.raises(leads.LeadError, match=r"group 3 \(c\) is on no conductor joined to group 1"):
        c.grid(domain, [g[0] for g in groups]).reduce(groups)


# rf_pad: the kit's ESD cells, which Magic does not see

def _pad_built():
    return _built("rf_pad", "magic")


@pytest.fixture(scope="module")
def pad():
    magic, gds = _pad_built()
    return extract.extract("rf_pad", magic, gds)


def test_esd_cells_written_with_their_nets(pad):
    cards = {model: nodes for model, _, nodes in pad.esd}
    assert sorted(cards) == ["diodevdd_2kv", "diodevss_2kv"]
    # VDD PAD VSS, each on its port's net; both PAD combs on the one strap
    for nodes in cards.values():
        assert [n.split("__")[0] for n in nodes] == ["VCC", "PAD", "VSS"]
    assert cards["diodevdd_2kv"][1] == cards["diodevss_2kv"][1]
    assert pad.sub == "VSS"
    text = pad.text()
    for model, nodes in cards.items():
        assert f"{' '.join(nodes)} {model}" in text
    assert "TopMetal2: slanted shapes as the staircase inside them" in text


def test_esd_rail_lead_agrees_with_the_tesselation(pad):
    """diodevdd's VDD comb to the VCC port, by the reduced network and by klayout.pex's
    tesselation, a second solver, with every other terminal floating in both (0.117 against
    0.120 ohm; about 50 s). On VSS and PAD the tesselation ran out of memory."""
    magic, gds = _pad_built()
    model, _, roles = sorted(leads.esd_terminals(gds, "rf_pad"))[0]
    assert model == "diodevdd_2kv"
    c = leads.Conductors(gds, "rf_pad")
    tess = c.resistance(c.pins("VCC", own=True), dict(roles)["VDD"], method="tess").ohm
    node = dict((m, n) for m, _, n in pad.esd)[model][0]
    plan = pad.plans["VCC"]
    assert extract.between(plan.conductance, [0], [plan.nodes.index(node)]) == pytest.approx(tess, rel=0.03)


@pytest.mark.parametrize("slant", [6000, 5995])
def test_staircase_inside_an_octagon(slant):
    """Slanted edges of 6 um, and of 5.995 um, whose 1 um bands end off the 5 nm grid: the
    bands must stay joined, one piece of metal."""
    ly = db.Layout()
    ly.dbu = kit.DBU_UM
    a, b = 4000, 4000 + slant
    octagon = db.Polygon([db.Point(x, y) for x, y in
                          [(-a, -b), (a, -b), (b, -a), (b, a), (a, b), (-a, b), (-b, a), (-b, -a)]])
    inner = leads.staircase(db.Region(octagon), 1000)
    assert inner.count() == 1
    assert all(p.is_rectilinear() for p in inner.each())
    assert (inner - db.Region(octagon)).is_empty()
    # six bands under each 45 degree edge, each leaving out half a square of its height
    assert (octagon.area() - inner.area()) / 1e6 == pytest.approx(4 * 6 * 0.5 * (slant / 6000) ** 2, rel=0.01)


def test_an_esd_terminal_on_a_net_magic_does_not_name_fails(tmp_path):
    magic, gds = _pad_built()
    text = open(magic).read().replace(".subckt rf_pad PAD VCC VSS", ".subckt rf_pad PAD VSS")
    text = "\n".join(line for line in text.splitlines() if "VCC" not in line) + "\n"
    path = tmp_path / "rf_pad.spice"
    path.write_text(text)
    with pytest.raises(extract.ExtractError, match="VDD is on a net that Magic's netlist does not name"):
        extract.extract("rf_pad", str(path), gds)


def test_no_card_and_no_esd_cell_fails(tmp_path):
    magic, gds = _pad_built()

    def no_esd(ly, top):
        for inst in list(top.each_inst()):
            if inst.cell.name.startswith("esd"):
                inst.delete()
    ly = db.Layout()
    ly.read(gds)
    no_esd(ly, ly.cell("rf_pad"))
    path = str(tmp_path / "rf_pad.gds")
    ly.write(path)
    with pytest.raises(extract.ExtractError, match="no device card in rf_pad, and no ESD cell"):
        extract.extract("rf_pad", magic, path)


@pytest.mark.parametrize("change, message", [
    (lambda ly, cell: cell.shapes(kit.layer(ly, "Recog.esd")).clear(), "is no kit ESD diode's"),
    (lambda ly, cell: cell.shapes(kit.layer(ly, "TEXT")).clear(), "holds the labels"),
])
def test_a_garbled_esd_cell_fails(tmp_path, change, message):
    magic, gds = _pad_built()
    ly = db.Layout()
    ly.read(gds)
    change(ly, next(c for c in ly.each_cell() if c.name.startswith("esd")))
    path = str(tmp_path / "rf_pad.gds")
    ly.write(path)
    with pytest.raises(extract.ExtractError, match=message):
        extract.extract("rf_pad", magic, path)


# the high-end corner: the wires at the Magic rules' high-end values, Magic's capacitance at hrhc
# on a flat copy labelled with the net names

@pytest.fixture(scope="module")
def labelled_gm(tmp_path_factory):
    """(folder, Extraction at typ) with gm_stage's labelled copy in the folder."""
    folder = tmp_path_factory.mktemp("labelled")
    magic, gds = _built("gm_stage")
    x = extract.extract("gm_stage", magic, gds)
    written = extract.labelled(x, gds, str(folder / "gm_stage.gds"))
    assert set(written) == set(x.domains) - set(x.magic.ports)
    # no label over a via cut or a pin shape: Magic makes a label over a pin shape a port
    ly, top = kit.read_gds(str(folder / "gm_stage.gds"), "gm_stage", RuntimeError)
    for layer in leads.VIAS + [m + ".pin" for m in leads.METALS]:
        shapes = db.Region(top.shapes(kit.layer(ly, layer)))
        for net, (_, point) in written.items():
            assert shapes.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), (net, layer)
    return folder, x


def _pairs(m):
    out = {}
    for _, a, b, farad in m.caps:
        key = tuple(sorted((a, b)))
        out[key] = out.get(key, 0.0) + farad
    return out


def test_labelled_copy_at_the_nominal_style_gives_signoff_capacitance(labelled_gm):
    """Magic on the labelled copy at the nominal style against signoff extract's netlist, net
    pair by net pair: the labels name the nets as the devices' netlist does. Floating metal
    (Magic's own names) is left out of the pairs."""
    folder, x = labelled_gm
    ours = extract.read_magic(extract.run_magic("gm_stage", str(folder / "gm_stage.gds"), str(folder), ""), "gm_stage")
    theirs = x.magic
    named = set(x.domains)
    a = {k: v for k, v in _pairs(theirs).items() if set(k) <= named}
    b = {k: v for k, v in _pairs(ours).items() if set(k) <= named}
    assert len(a) > 30 and set(a) <= set(b)
    for key, farad in a.items():
        assert b[key] == pytest.approx(farad, rel=0.005, abs=1e-18), key
    total = lambda m: sum(c[3] for c in m.caps)  # noqa: E731
    assert total(ours) == pytest.approx(total(theirs), rel=0.001)


def test_high_corner_netlist(labelled_gm, tmp_path):
    """At hrhc Magic reads more capacitance than at the nominal style; the written network at
    high holds the direct solve at the high-end values (the tail halves)."""
    folder, typ = labelled_gm
    hrhc = extract.run_magic("gm_stage", str(folder / "gm_stage.gds"), str(folder), "hrhc")
    magic, gds = _built("gm_stage")
    high = extract.extract("gm_stage", magic, gds, wires="high", caps_path=hrhc)
    text = high.text()
    assert "at high interconnect" in text and "style variant hrhc" in text and "(hrhc)" in text
    total = lambda caps: sum(c[2] for c in caps)  # noqa: E731
    assert 1.03 < total(high.caps) / total(typ.caps) < 1.2
    # every node on capacitors only (floating metal, Magic's own names at hrhc) has its Rfloat to
    # ground, and no Rfloat names a node that nothing else holds
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    held = {w for words in lines if words[0][0] in "XR" and not words[0].startswith("Rfloat")
            for w in words[1:] if "=" not in w} | set(high.magic.ports)
    on_caps = {w for words in lines if words[0].startswith("Cw") for w in words[1:3]}
    floating = {words[1] for words in lines if words[0].startswith("Rfloat")}
    assert floating and floating == on_caps - held
    c = leads.Conductors(gds, "gm_stage", leads.read_sheet("high"))
    found = spans.terminals("gm_stage", c, spans.load_sizes(os.path.join(ROOT, "designs", "sizes.toml")))
    qt_pins, sides = _tail_pins(high)
    net, qt = _nodes(high, qt_pins)
    for half, units in zip(found["tail"][1], sides):
        (a, b), = half
        _, pads = _nodes(high, units)
        want = c.resistance(a, b).ohm
        assert extract.between(high.plans[net].conductance, qt, pads) == pytest.approx(want, rel=1e-6)
        assert want > extract.between(typ.plans[net].conductance, qt, pads)


def _edited_caps(folder, tmp_path, edit):
    path = tmp_path / "gm_stage.spice"
    text = open(folder / "gm_stage.spice").read()
    new = edit(text)
    assert new != text
    path.write_text(new)
    return str(path)


@pytest.mark.parametrize("edit, message", [
    (lambda t: re.sub(r"(?m)^(C\d+ .*)\btail\b", r"\1tailx", t), "no capacitor on the labelled net.* tail"),
    (lambda t: t.replace(".subckt gm_stage RFIN", ".subckt gm_stage RFINX", 1), "ports"),
    (lambda t: re.sub(r"(?m)^X0 .*\n", "", t, count=1), "its devices differ"),
])
def test_a_capacitance_netlist_that_differs_fails(labelled_gm, tmp_path, edit, message):
    folder, typ = labelled_gm
    if not os.path.isfile(folder / "gm_stage.spice"):
        extract.run_magic("gm_stage", str(folder / "gm_stage.gds"), str(folder), "hrhc")
    magic, gds = _built("gm_stage")
    with pytest.raises(extract.ExtractError, match=message):
        extract.extract("gm_stage", magic, gds, wires="high", caps_path=_edited_caps(folder, tmp_path, edit))


def test_magic_that_can_not_run_fails(labelled_gm, tmp_path):
    folder, _ = labelled_gm
    copy = str(folder / "gm_stage.gds")
    with pytest.raises(extract.ExtractError, match="nokit_magic: not found"):
        extract.run_magic("gm_stage", copy, str(tmp_path), "hrhc", magic="nokit_magic")
    # Magic warns on a style it does not know and goes on at the nominal one
    with pytest.raises(extract.ExtractError, match=r"did not take the style ngspice\(nokit\)"):
        extract.run_magic("gm_stage", copy, str(tmp_path), "nokit")
    with pytest.raises(extract.ExtractError, match="exited 1"):
        extract.run_magic("nokit_cell", copy, str(tmp_path), "hrhc")


def test_main_at_high_needs_the_labelled_copies(tmp_path, capsys):
    magic, gds = _built("load_filter")
    for sub, path in (("extracted", magic), ("gds", gds)):
        os.makedirs(tmp_path / sub)
        shutil.copy(path, tmp_path / sub)
    assert extract.main(["load_filter"], str(tmp_path), wires="high") == 1
    assert "needs Magic's capacitance at its style" in capsys.readouterr().out
    assert extract.main(["load_filter"], str(tmp_path), wires="high", caps_dir=str(tmp_path / "none")) == 1
    assert "the labelled copy" in capsys.readouterr().out
    assert extract.main(["load_filter"], str(tmp_path), wires="typ", label_dir=str(tmp_path / "lab")) == 0
    assert extract.main(["load_filter"], str(tmp_path), wires="high", caps_dir=str(tmp_path / "lab")) == 0
    out = capsys.readouterr().out
    assert "load_filter at high" in out and "extract: PASS: 1 of 1 cells written at high" in out
    text = (tmp_path / "extracted_r" / "high" / "load_filter.spice").read_text()
    assert "sheet and via resistances of ihp-sg13g2-extract.tech (hrhc)" in text
