"""studies/bias_dc: the port-current arithmetic against ngspice's own resistor currents, node
names of extractions, the RE drop flag, and bad netlists and output."""
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "bias_dc")
LEVEL_SHIFTER = os.path.join(ROOT, "schematics", "level_shifter.spice")
sys.path.insert(0, os.path.join(ROOT, "studies", "bias_dc"))

import bias_dc  # noqa: E402
from tafgrid import measure  # noqa: E402

RESISTORS = ("rref", "rsh", "riso", "rer")


def test_port_arithmetic_gives_the_resistor_currents(tmp_path):
    """bias_gen with plain resistors: ngspice's current through each one equals the branch
    current that the study works out from the port currents (a sign or a swapped port fails)."""
    extra = [f"let r_{r} = @r.xdut.xcore.xbias.{r}[i]\nprint r_{r} >> bias_dc.txt" for r in RESISTORS]
    swap = {"bias_gen": os.path.join(CASES, "bias_gen_plain_r.spice")}
    values = bias_dc.run_view("typ", swap, LEVEL_SHIFTER, str(tmp_path), extra)
    got = bias_dc.branches(values)
    for resistor, key in zip(RESISTORS, ("i_rref_ma", "i_rsh_ma", "i_riso_ma", "i_qr_ma")):
        assert got[key] == pytest.approx(1e3 * values[f"r_{resistor}"], rel=1e-6, abs=1e-9), resistor
    assert got["i_qr_ma"] == pytest.approx(0.2, rel=0.05)
    assert got["i_riso_ma"] > 0


def test_net_forms_of_an_extraction_read_the_same_nodes(tmp_path):
    plain = bias_dc.run_view("typ", {}, LEVEL_SHIFTER, str(tmp_path / "a"))
    forms = os.path.join(CASES, "level_shifter_net_forms.spice")
    named = bias_dc.run_view("typ", {"level_shifter": forms}, forms, str(tmp_path / "b"))
    assert bias_dc.resolve(forms, "level_shifter", ["fp", "sp", "fn"]) == {
        "fp": "fp__label2", "sp": "sp__label5xt0", "fn": "fn"}
    for key in ("v_fp", "v_sp", "v_cf1", "vbt"):
        assert named[key] == pytest.approx(plain[key], abs=1e-6)


def test_a_node_missing_or_written_two_ways_fails():
    with pytest.raises(ValueError, match="node sp of level_shifter not found"):
        bias_dc.resolve(os.path.join(CASES, "level_shifter_no_sp.spice"), "level_shifter", bias_dc.LS_NODES)
    with pytest.raises(ValueError, match=r"node fp of level_shifter written 2 ways \(fp__1, fp__2\)"):
        bias_dc.resolve(os.path.join(CASES, "level_shifter_two_forms.spice"), "level_shifter", bias_dc.LS_NODES)
    with pytest.raises(ValueError, match="no element in .subckt level_shifter"):
        bias_dc.resolve(os.path.join(CASES, "bias_gen_plain_r.spice"), "level_shifter", bias_dc.LS_NODES)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bias_dc.main(["bias_dc.py", "--bias-gen", str(tmp_path / "none.spice"), "--views", "bias_gen",
                      "--corners", "typ", "--work", str(tmp_path)])
    with pytest.raises(FileNotFoundError):
        bias_dc.resolve(str(tmp_path / "none.spice"), "level_shifter", bias_dc.LS_NODES)


def test_garbled_or_short_output_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="vbt = '1.26261o' is not a number"):
        bias_dc.read_printed(os.path.join(CASES, "garbled.txt"))
    with pytest.raises(measure.MeasureError, match="v_sn not printed"):
        bias_dc.read_printed(os.path.join(CASES, "no_v_sn.txt"))
    with pytest.raises(measure.MeasureError, match="file missing"):
        bias_dc.read_printed(str(tmp_path / "bias_dc.txt"))


def test_re_drop_just_past_the_limit_in_both_orders():
    assert bias_dc.least({"RE1": 0.4499, "RE2": 0.46}) == ("RE1", 0.4499)
    assert bias_dc.least({"RE2": 0.46, "RE1": 0.4499}) == ("RE1", 0.4499)
    assert bias_dc.least({"RE1": 0.47, "RE2": 0.4501}) == ("RE2", 0.4501)
    assert bias_dc.short_of_drop(0.4499)
    assert not bias_dc.short_of_drop(0.4501)
    with pytest.raises(measure.MeasureError):
        bias_dc.least({})


def values(drop_re1, drop_re2):
    v = {name: 1e-3 for name in bias_dc.PRINTED}
    v.update(vbrf=1.8, vbt=1.26, vbs=1.255, v_cf1=2.25, v_cf2=2.25, v_fp=1.25, v_fn=1.25,
             v_ifp=1.5, v_ifn=1.5, v_sp=drop_re1, v_sn=drop_re2)
    return v


def test_report_flags_the_lesser_drop_only_past_the_limit():
    sizes = {"plan": {"ref_ma": 0.2, "tail_ma": 4.0, "follower_ma": 0.4, "vbrf_v": 1.8, "vbt_v": 1.26},
             "vce": {"typ": {"follower": [0.9995, 1.05], "sink": [1.05, 1.1]}}}
    _, flag = bias_dc.report("typ", "schematic", values(0.46, 0.4499), sizes)
    assert flag.startswith("RE2 drops 0.4499 V")
    _, flag = bias_dc.report("typ", "schematic", values(0.4499, 0.46), sizes)
    assert flag.startswith("RE1 drops 0.4499 V")
    lines, flag = bias_dc.report("typ", "schematic", values(0.4501, 0.46), sizes)
    assert flag is None
    assert "vce_qf1_v = 1 (plan 0.9995, +0.0005 V)" in "\n".join(lines)


def test_core_copy_holds_every_source_once(tmp_path):
    text = open(bias_dc.core_with_sources(str(tmp_path))).read()
    for source in ("Vbias_vcc VCC vcc_bias 0", "Vbias_vbrf vbrf_bias vbrf 0", "Vls_vcc VCC vcc_ls 0",
                   "Vgm_c1 c1 c1_gm 0", "Vgm_c2 c2 c2_gm 0"):
        assert text.count(source) == 1
    assert "Xbias vbrf vbt vbs VCC VSS bias_gen" not in text
