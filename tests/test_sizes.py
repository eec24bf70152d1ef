"""The reference schematics hold designs/sizes.toml's sizes, and `tafgrid size` regenerates it."""
import os
import re
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SIZES = os.path.join(ROOT, "designs", "sizes.toml")

# cell: [(instance group, kind, sizes key, count)]; a group of n > 1 is X<group>_1 .. _n. The
# count is a sizes key, None (an npn: one; else the size's units) or a number. Groups XD... are
# the dummies a tile draws, every node on VSS, at the size of the devices they flank.
NPN, RES, CAP = "npn13G2", "rppd", "cap_cmim"
GROUPS = {
    "gm_stage": [("XQ1", NPN, "q_nx", "q_m"), ("XQ2", NPN, "q_nx", "q_m"),
                 ("XQT", NPN, "tail_nx", "tail_m"),
                 ("XRE1", RES, "re", None), ("XRE2", RES, "re", None), ("XRT", RES, "rt", None),
                 ("XRB1", RES, "rb", None), ("XRB2", RES, "rb", None),
                 ("XCC", CAP, "cc", None), ("XCD", CAP, "cd", None),
                 ("XDRE", RES, "re", 2), ("XDRT", RES, "rt", 2), ("XDRB", RES, "rb", 2)],
    "quad_stage": [(f"XQ{k}", NPN, "q_nx", "q_m") for k in (3, 4, 5, 6)]
    + [("XRTOP", RES, "rtop", None), ("XRBOT", RES, "rbot", None),
       ("XRLO1", RES, "rlo", None), ("XRLO2", RES, "rlo", None), ("XCLO", CAP, "clo", None),
       ("XDQ", NPN, "q_nx", 2), ("XDRLO", RES, "rlo", 2), ("XDRTOP", RES, "rtop", 2),
       ("XDRBOT", RES, "rbot", 2)],
    "load_filter": [("XRL1", RES, "rl", None), ("XRL2", RES, "rl", None),
                    ("XCF1", CAP, "cf", None), ("XCF2", CAP, "cf", None), ("XCM1", CAP, "cm", None),
                    ("XCM2", CAP, "cm", None), ("XDRL", RES, "rl", 2)],
    "level_shifter": [("XQF1", NPN, "qf_nx", None), ("XQF2", NPN, "qf_nx", None),
                      ("XQS1", NPN, "qs_nx", None), ("XQS2", NPN, "qs_nx", None),
                      ("XRC1", RES, "rc", None), ("XRC2", RES, "rc", None),
                      ("XRS1", RES, "rs", None), ("XRS2", RES, "rs", None),
                      ("XRE1", RES, "re", None), ("XRE2", RES, "re", None),
                      ("XCP1", CAP, "cp", None), ("XCP2", CAP, "cp", None),
                      ("XDRC", RES, "rc", 2), ("XDRS", RES, "rs", 2), ("XDRE", RES, "re", 2)],
    "bias_gen": [("XQR", NPN, "qr_nx", None), ("XRREF", RES, "rref", None),
                 ("XRSH", RES, "rsh", None), ("XRER", RES, "reref", None),
                 ("XRISO", RES, "riso", None), ("XCVBRF", CAP, "cdec", None),
                 ("XCVBT", CAP, "cdec", None), ("XCVBS", CAP, "cdec", None),
                 ("XDRREF", RES, "rref", 2), ("XDRSH", RES, "rsh", 2), ("XDRER", RES, "reref", 2),
                 ("XDRISO", RES, "riso", 2)],
    "mixer_core": [("XCS", CAP, "cs", None)],
}
KIT_CARDS = {"npn13G2", "rppd", "cap_cmim", "diodevdd_2kv", "diodevss_2kv", "sg13_hv_nmos", "sg13_hv_pmos"}


def um(v):
    m = re.fullmatch(r"([0-9.eE+-]+)u", v)
    if not m:
        raise ValueError(f"{v!r}: not a length in um")
    return float(m.group(1))


def cards(cell):
    """{instance: (card, [nodes], {param: value})} of a schematic's instances."""
    out = {}
    for line in open(os.path.join(ROOT, "schematics", f"{cell}.spice")):
        t = line.split()
        if not t or t[0].startswith("*") or t[0].startswith("."):
            continue
        params = dict(x.split("=", 1) for x in t if "=" in x)
        words = [x for x in t if "=" not in x]
        out[t[0]] = (words[-1], words[1:-1], params)
    return out


def devices(cell):
    """{instance: (card, {param: value})} of a schematic's kit devices."""
    return {k: (card, params) for k, (card, _, params) in cards(cell).items()}


def expected(cell, sizes):
    exp = {}
    for group, kind, key, count_key in GROUPS[cell]:
        s = sizes[cell][key]
        if kind == NPN:
            n, p = 1, {"Nx": s}
        elif kind == RES:
            n, p = s["units"], {"w": s["w_um"], "l": s["l_um"]}
        else:
            n, p = s["units"], {"w": s["side_um"], "l": s["side_um"]}
        if isinstance(count_key, int):
            n = count_key
        elif count_key:
            n = sizes[cell][count_key]
        names = [group] if n == 1 else [f"{group}_{k}" for k in range(1, n + 1)]
        for name in names:
            exp[name] = (kind, p)
    return exp


def compare(cell, sizes, found):
    exp = expected(cell, sizes)
    dev = {k: v for k, v in found.items() if v[0] in KIT_CARDS}
    problems = [f"{k}: in sizes.toml, not in the schematic" for k in exp if k not in dev]
    problems += [f"{k}: in the schematic, not in sizes.toml" for k in dev if k not in exp]
    for k in exp.keys() & dev.keys():
        kind, p = exp[k]
        card, params = dev[k]
        if card != kind:
            problems.append(f"{k}: {card}, sizes.toml says {kind}")
            continue
        for name, v in p.items():
            got = params.get(name)
            val = int(got) if (got is not None and kind == NPN) else (um(got) if got else None)
            if val is None or abs(val - v) > 1e-9:
                problems.append(f"{k}: {name}={got}, sizes.toml says {v}")
    return problems


@pytest.mark.parametrize("cell", sorted(GROUPS))
def test_schematic_holds_sizes(cell, sizes):
    assert compare(cell, sizes, devices(cell)) == []


def dummy_problems(found):
    """A device named XD... must have every node on VSS, and a device with every node on VSS
    must be named XD..."""
    problems = []
    for name, (card, nodes, _) in found.items():
        if card not in KIT_CARDS:
            continue
        tied = all(n == "VSS" for n in nodes)
        if name.startswith("XD") != tied:
            problems.append(f"{name}: nodes {' '.join(nodes)}")
    return problems


@pytest.mark.parametrize("cell", sorted(GROUPS))
def test_dummies_are_tied_to_vss(cell):
    assert dummy_problems(cards(cell)) == []


def test_an_untied_dummy_and_a_tied_device_are_found():
    found = cards("gm_stage")
    card, nodes, params = found["XDRE_1"]
    found["XDRE_1"] = (card, ["e1", "VSS", "VSS"], params)
    found["XQ9"] = ("npn13G2", ["VSS"] * 4, {"Nx": "10"})
    assert dummy_problems(found) == ["XDRE_1: nodes e1 VSS VSS", "XQ9: nodes VSS VSS VSS VSS"]


def test_a_changed_size_is_found(sizes):
    found = devices("gm_stage")
    card, params = found["XRT_1"]
    found["XRT_1"] = (card, dict(params, l=f"{sizes['gm_stage']['rt']['l_um'] + 0.01}u"))
    assert any(p.startswith("XRT_1: l=") for p in compare("gm_stage", sizes, found))


def test_a_missing_and_an_extra_device_are_found(sizes):
    found = devices("load_filter")
    found.pop("XRL1_2")
    found["XRX"] = ("rppd", {"w": "1u", "l": "1u"})
    problems = compare("load_filter", sizes, found)
    assert "XRL1_2: in sizes.toml, not in the schematic" in problems
    assert "XRX: in the schematic, not in sizes.toml" in problems


def test_only_kit_devices_in_the_mixer_schematics():
    """No source and no ideal R, C or L inside any cell of the mixer."""
    for cell in list(GROUPS) + ["rf_pad", "probe_mux", "mixer_top"]:
        for line in open(os.path.join(ROOT, "schematics", f"{cell}.spice")):
            t = line.split()
            if not t or t[0][0] in "*.+":
                continue
            assert t[0][0].upper() == "X", f"{cell}: {t[0]} is not a subcircuit instance"


# ---- the sizing script ----

@pytest.fixture(scope="module")
def core_run(tmp_path_factory):
    from tafgrid.sizing import core, device, spec, spice
    wd = str(tmp_path_factory.mktemp("sizing"))
    npn = {c: device.npn(c, wd) for c in spice.CORNERS}
    rp, cm = device.rppd(wd), device.cmim(wd)
    limits = spec.read(os.path.join(ROOT, "signoff", "mixer.limits.toml"))
    with open(SIZES, "rb") as f:
        mux = tomllib.load(f)["probe_mux"]
    return npn, core.size_core(npn, rp, cm, limits, mux)


def test_make_sizes_regenerates_the_file(tmp_path):
    """`tafgrid size` into a fresh folder gives designs/sizes.toml byte for byte."""
    from tafgrid import sizing
    out = tmp_path / "sizes.toml"
    sizing.main(os.path.join(ROOT, "signoff", "mixer.limits.toml"), str(out), str(tmp_path / "work"))
    assert out.read_bytes() == open(SIZES, "rb").read()


def quad_peak_vlo(npn, nets, peak, corner):
    """The LO bias at which the quad's nominal Vce peak is `peak` at `corner`."""
    from tafgrid.sizing import core
    n = npn[corner]
    out = nets["vcc"] - nets["i_half"] * nets["r_load"]
    vbe_q2 = n.vbe_at(nets["i_half"] / 2 / core.QUAD_M / nets["quad_nx"])
    return out + nets["v_if_nom"] - peak + vbe_q2


@pytest.mark.parametrize("peak, refused", [(1.499, False), (1.501, True)])
def test_vce_budget_refused_just_past_the_limit(core_run, peak, refused):
    from tafgrid.sizing import core
    npn, (_, _, budget, nets) = core_run
    worst = max(budget, key=lambda c: budget[c]["quad"][1])
    p = dict(nets, vlo=quad_peak_vlo(npn, nets, peak, worst))
    if refused:
        with pytest.raises(core.SizingError, match=f"Vce budget of quad is 1.501 V at corner {worst},"):
            core.vce_budget(npn, p)
    else:
        core.vce_budget(npn, p)


def test_vce_budget_within_the_aim(core_run):
    """Every HBT's planned peak is 1.35 V or less at every corner (issue 7's aim)."""
    _, (_, _, budget, _) = core_run
    worst = max(peak for rows in budget.values() for _, peak in rows.values())
    assert worst <= 1.35


def test_spec_reader_fails_on_missing_and_garbled(tmp_path):
    from tafgrid.sizing import spec
    with pytest.raises(spec.SpecError, match="not readable"):
        spec.read(str(tmp_path / "none.toml"))
    bad = tmp_path / "bad.toml"
    bad.write_text("[[spec]\nname = 1\n")
    with pytest.raises(spec.SpecError, match="not TOML"):
        spec.read(str(bad))
    part = tmp_path / "part.toml"
    part.write_text('[[corner]]\nname = "typ"\nvdd = 3.3\n[[spec]]\nname = "conv_gain"\nmin = 8\n')
    with pytest.raises(spec.SpecError, match="row nf_static has no max"):
        spec.read(str(part))


def test_spice_run_fails_on_a_bad_deck(tmp_path):
    from tafgrid.sizing import spice
    with pytest.raises(spice.SpiceError):
        spice.run("bad deck\nXQ c b e npn13G2_nokit\n.op\n.end\n", str(tmp_path), "bad")
    with pytest.raises(spice.SpiceError, match="corner 'nokit'"):
        spice.header("nokit")


def test_pad_and_mux_schematics_hold_sizes(sizes):
    pad, mux = sizes["rf_pad"], sizes["probe_mux"]
    assert {k: c for k, (c, _) in devices("rf_pad").items()} == {
        "XDN": f"diodevss_{pad['esd']}", "XDP": f"diodevdd_{pad['esd']}"}
    assert pad["count"] == 1
    want = {
        ("probe_mux", "XMNP"): ("sg13_hv_nmos", mux["tg_n_w_um"], mux["l_um"]),
        ("probe_mux", "XMNN"): ("sg13_hv_nmos", mux["tg_n_w_um"], mux["l_um"]),
        ("probe_mux", "XMPP"): ("sg13_hv_pmos", mux["tg_p_w_um"], mux["l_um"]),
        ("probe_mux", "XMPN"): ("sg13_hv_pmos", mux["tg_p_w_um"], mux["l_um"]),
        ("probe_mux", "XMNI"): ("sg13_hv_nmos", mux["inv_n_w_um"], mux["l_um"]),
        ("probe_mux", "XMPI"): ("sg13_hv_pmos", mux["inv_p_w_um"], mux["l_um"]),
    }
    for cell in ("probe_mux",):
        found = devices(cell)
        assert sorted(found) == sorted(k for c, k in want if c == cell)
        for name, (card, params) in found.items():
            kind, w, l = want[(cell, name)]
            assert (card, um(params["w"]), um(params["l"])) == (kind, w, l), name


def test_doc_size_table_equals_the_file(sizes):
    from tafgrid.sizing import table
    text = open(os.path.join(ROOT, "docs", "mixer.md")).read()
    assert table.markdown(sizes) in text


def test_size_table_update_fails_without_markers(tmp_path):
    from tafgrid.sizing import table
    doc = tmp_path / "doc.md"
    doc.write_text("# no markers\n")
    with pytest.raises(ValueError, match="no size table markers"):
        table.update(str(doc), SIZES)


def test_mux_capacitance_by_hand():
    """1291.4 ohm into 0.2 pF at 250 MHz: Im(1 / (R - j 3183.1)) = 2.6976e-4 S, 171.74 fF; the
    mean with 2.85 fF on the other side is 87.29 fF. No resistance gives the plain mean."""
    from tafgrid.sizing import core
    assert core.mux_farad(1291.4, 2.85e-15, 250e6) == pytest.approx(87.29e-15, rel=1e-3)
    assert core.mux_farad(0.0, 2.85e-15, 250e6) == pytest.approx((0.2e-12 + 2.85e-15) / 2, rel=1e-9)
    assert core.mux_farad(2582.8, 2.85e-15, 250e6) < core.mux_farad(1291.4, 2.85e-15, 250e6)
