"""Tests of the probe_mux generator."""
import os
import tomllib

import klayout.db as db
import pytest

from tafgrid import kit, lvs, netlist, rules
from tafgrid.cells import draw, probe_mux

ROOT = os.path.join(os.path.dirname(__file__), "..")
REF = os.path.join(ROOT, "schematics", "probe_mux.spice")
SIZES = os.path.join(ROOT, "designs", "sizes.toml")


@pytest.fixture(scope="module")
def mux():
    return probe_mux.build()


def test_defaults_equal_sizes_toml():
    with open(SIZES, "rb") as f:
        sizes = tomllib.load(f)["probe_mux"]
    assert probe_mux.DEFAULTS == {k: sizes[k] for k in probe_mux.DEFAULTS}


@pytest.mark.parametrize("name, value", [
    ("tg_n_w_um", 0.25), ("tg_n_w_um", 10.5), ("tg_n_w_um", "2"), ("tg_n_w_um", True), ("tg_n_w_um", None),
    ("tg_n_w_um", 2.002), ("tg_p_w_um", 0.295), ("tg_p_w_um", "4u"), ("tg_p_w_um", 10.005),
    ("inv_n_w_um", 0.0), ("inv_n_w_um", [1.0]), ("inv_p_w_um", -2.0), ("inv_p_w_um", False),
    ("l_um", 0.4), ("l_um", 0.445), ("l_um", 10.05), ("l_um", "0.45"), ("l_um", 0.4501),
])
def test_garbled_parameter_stops_with_its_name(name, value):
    with pytest.raises(ValueError, match=f"^{name}="):
        probe_mux.build(**{name: value})


@pytest.mark.parametrize("params", [{"tg_n_w_um": 0.3, "inv_p_w_um": 10.0, "l_um": 10.0},
                                    {"tg_n_w_um": 10.0, "l_um": 0.45}])
def test_limits_themselves_build(params):
    b = probe_mux.build(**params)
    assert len(b.subckt.instances) == 6


def _cards(subckt_of, path):
    """{instance: (nets, model, sizes)} of probe_mux in a SPICE file."""
    out = {}
    for t in subckt_of(path, "probe_mux")[1]:
        words = [x for x in t if "=" not in x]
        out[t[0]] = (tuple(words[1:-1]), words[-1], dict(x.split("=") for x in t if "=" in x))
    return out


def _write(b, path):
    path.write_text(netlist.write([b.subckt], f"probe_mux: compiler netlist, {b.params}"))
    return str(path)


def test_devices_nets_and_sizes_equal_the_reference(mux, tmp_path, subckt_of):
    ours = _cards(subckt_of, _write(mux, tmp_path / "probe_mux.spice"))
    assert ours == _cards(subckt_of, REF) and len(ours) == 6
    assert mux.subckt.ports == probe_mux.PORTS == ["IFP", "IFN", "PROBE", "SEL", "VCC", "VSS"]


def test_netgen_matches_the_reference(mux, tmp_path):
    res = lvs.compare(_write(mux, tmp_path / "probe_mux.spice"), REF, "probe_mux", str(tmp_path / "netgen"))
    assert res.ok, res


@pytest.mark.parametrize("params", [{"tg_n_w_um": 1.0}, {"tg_p_w_um": 4.5}, {"l_um": 0.5}, {"inv_n_w_um": 2.0}])
def test_netgen_finds_another_size(params, tmp_path):
    res = lvs.compare(_write(probe_mux.build(**params), tmp_path / "probe_mux.spice"), REF, "probe_mux",
                      str(tmp_path / "netgen"))
    assert (res.ok, res.verdict) == (False, "mismatch"), res


# ---- select sense, from the geometry

def _extract(ly, top):
    """klayout.db netlist of the drawn cell: MOS3 devices (n+ and p+ S/D outside and inside
    NWell), poly, Cont, Metal1, Via1, Metal2, and the labels on both metals."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def layer(name):
        return l2n.make_layer(kit.layer(ly, name), name)
    activ, poly, psd, nwell = layer("Activ"), layer("GatPoly"), layer("pSD"), layer("NWell")
    cont, m1, via1, m2 = layer("Cont"), layer("Metal1"), layer("Via1"), layer("Metal2")
    gate = poly & activ
    gate_n, gate_p = gate - nwell, gate & nwell
    sd_n = activ - psd - nwell - poly
    sd_p = (activ & psd & nwell) - poly
    for name, reg in (("gate_n", gate_n), ("gate_p", gate_p), ("sd_n", sd_n), ("sd_p", sd_p)):
        l2n.register(reg, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": sd_n, "G": gate_n, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": sd_p, "G": gate_p, "P": poly})
    for reg in (sd_n, sd_p, poly, cont, m1, via1, m2):
        l2n.connect(reg)
    for a, b in ((sd_n, cont), (sd_p, cont), (poly, cont), (cont, m1), (m1, via1), (via1, m2)):
        l2n.connect(a, b)
    for name, reg in (("Metal1", m1), ("Metal2", m2)):
        l2n.connect(reg, l2n.make_text_layer(kit.layer(ly, name + ".text"), name + "_text"))
    l2n.extract_netlist()
    l2n.netlist().flatten()
    return l2n, {"Metal2": m2}


def _drawn_devices(ly, top):
    """[(NMOS or PMOS, gate net, {S/D nets})] of the drawn cell."""
    l2n, _ = _extract(ly, top)
    out = []
    for dev in l2n.netlist().circuit_by_name(top.name).each_device():
        nets = {t.name: dev.net_for_terminal(t.id()).expanded_name()
                for t in dev.device_class().terminal_definitions()}
        out.append((dev.device_class().name, nets["G"], {nets["S"], nets["D"]}))
    return out


def _netlist_devices(subckt):
    kinds = {"sg13_hv_nmos": "NMOS", "sg13_hv_pmos": "PMOS"}
    return [(kinds[i.cell], i.nets[1].name, {i.nets[0].name, i.nets[2].name}) for i in subckt.instances]


def sense(devices):
    """{0: {(kind, input)} on at SEL = 0, 1: on at SEL = 1} of the devices that touch PROBE.

    A pass gate's gate is SEL itself, or the output of an inverter on SEL (an NMOS from VSS and
    a PMOS from VCC, both gated by SEL, sharing that output); anything else stops."""
    inverted = None
    for kind, rail in (("NMOS", "VSS"), ("PMOS", "VCC")):
        outs = {n for k, g, sd in devices if k == kind and g == "SEL" and rail in sd for n in sd - {rail}}
        inverted = outs if inverted is None else inverted & outs
    on = {0: set(), 1: set()}
    for kind, g, sd in devices:
        if "PROBE" not in sd:
            continue
        (inp,) = sd - {"PROBE"}
        if g == "SEL":
            high = 1
        elif g in inverted:
            high = 0
        else:
            raise AssertionError(f"{kind} to {inp}: gate {g} is neither SEL nor SEL inverted")
        on[high if kind == "NMOS" else 1 - high].add((kind, inp))
    return on


RULE = {0: {("NMOS", "IFP"), ("PMOS", "IFP")}, 1: {("NMOS", "IFN"), ("PMOS", "IFN")}}


def test_sense_is_named_in_the_cell(mux):
    assert (probe_mux.SEL_LOW, probe_mux.SEL_HIGH) == ("IFP", "IFN")
    assert "SEL = 0 puts IFP on PROBE, SEL = 1 puts IFN" in mux.subckt.spice()


def test_sense_of_the_netlist(mux):
    assert sense(_netlist_devices(mux.subckt)) == RULE


def test_sense_of_the_drawn_geometry(mux):
    devs = _drawn_devices(mux.layout, mux.top)
    assert len(devs) == 6
    assert sense(devs) == RULE


def test_sense_reader_sees_an_inverted_layout(tmp_path):
    # IFP and IFN labels exchanged on a copy: the layout now passes IFN at SEL = 0
    b = probe_mux.build()
    shapes = b.top.shapes(kit.layer(b.layout, "Metal2.text"))
    for s in list(shapes.each()):
        t = s.text
        if t.string in ("IFP", "IFN"):
            s.text = db.Text({"IFP": "IFN", "IFN": "IFP"}[t.string], t.trans)
    assert sense(_drawn_devices(b.layout, b.top)) == {0: RULE[1], 1: RULE[0]}


def test_sense_reader_stops_on_a_gate_of_no_select():
    devs = [("NMOS", "SEL", {"SELB", "VSS"}), ("PMOS", "SEL", {"SELB", "VCC"}),
            ("NMOS", "VSS", {"IFP", "PROBE"})]
    with pytest.raises(AssertionError, match="neither SEL"):
        sense(devs)


def test_sense_of_an_empty_cell_is_not_the_rule():
    assert sense([]) == {0: set(), 1: set()} != RULE


def test_sense_reader_needs_both_halves_of_the_inverter():
    devs = [("NMOS", "SEL", {"SELB", "VSS"}), ("NMOS", "SELB", {"IFP", "PROBE"})]
    with pytest.raises(AssertionError, match="neither SEL"):
        sense(devs)


# ---- geometry

def _axis(b):
    bound = db.Region(b.top.begin_shapes_rec(kit.layer(b.layout, "prBoundary.boundary"))).bbox()
    return bound, bound.left + bound.right


def test_if_routes_are_mirror_images(mux):
    l2n, layers = _extract(mux.layout, mux.top)
    circuit = l2n.netlist().circuit_by_name("probe_mux")
    _, twice_axis = _axis(mux)
    mirror = db.Trans(db.Trans.M90, twice_axis, 0)
    ifp = l2n.shapes_of_net(circuit.net_by_name("IFP"), layers["Metal2"], True).merged()
    ifn = l2n.shapes_of_net(circuit.net_by_name("IFN"), layers["Metal2"], True).merged()
    assert not ifp.is_empty()
    assert (ifp.transformed(mirror) ^ ifn).is_empty()
    gates = [i for i in mux.top.each_inst() if i.cell.basic_name() in ("nmosHV", "pmosHV")]
    xs = sorted(i.bbox().center().x for i in gates)
    assert xs[0] + xs[-1] == twice_axis


def test_nothing_above_metal2_and_pins_on_the_edge(mux):
    for name in ("Via2", "Metal3", "Via3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        assert db.Region(mux.top.begin_shapes_rec(kit.layer(mux.layout, name))).is_empty(), name
    bound, _ = _axis(mux)
    assert bound.contains(mux.top.bbox().p1) and bound.contains(mux.top.bbox().p2)
    assert draw.check_halo(mux.layout, mux.top, mux.ports, bound) == []
    assert list(mux.ports) == probe_mux.PORTS
    for port, pins in mux.ports.items():
        for metal, box in pins:
            assert metal in ("Metal1", "Metal2"), port
            assert bound.left == box.left or bound.right == box.right or \
                bound.bottom == box.bottom or bound.top == box.top, port
            assert min(box.width(), box.height()) >= 500, port
            labels = [s.text.string for s in mux.top.shapes(kit.layer(mux.layout, metal + ".text")).each()
                      if box.contains(s.text.trans.disp)]
            assert labels == [port]


def _save(b, path):
    return kit.write_gds(b.layout, path)


@pytest.mark.parametrize("params", [{}, {"tg_n_w_um": 0.3, "tg_p_w_um": 10.0, "l_um": 1.0}])
def test_nmos_in_the_ptap_ring_and_pmos_in_the_ntap_ring(params, tmp_path):
    ly, top = rules.read(_save(probe_mux.build(**params), tmp_path / "probe_mux.gds"), "probe_mux")
    fails, found = rules.check_rings(ly, top)
    assert fails == [] and sorted(r.kind for r in found if r.closed) == ["ntap", "ptap"]
    holes = {}
    for r in found:
        holes[r.kind] = db.Region(db.Polygon(list(r.polygon.each_point_hole(0))))
    devs = rules.ringed_devices(ly, top)
    assert sorted(n for n, _ in devs) == ["nmosHV"] * 3 + ["pmosHV"] * 3
    for name, box in devs:
        assert (db.Region(box) - holes["ptap" if name == "nmosHV" else "ntap"]).is_empty(), name


def test_same_input_same_bytes(tmp_path):
    a, b = probe_mux.build(), probe_mux.build()
    assert a.subckt.spice() == b.subckt.spice()
    assert open(_save(a, tmp_path / "a.gds"), "rb").read() == open(_save(b, tmp_path / "b.gds"), "rb").read()
