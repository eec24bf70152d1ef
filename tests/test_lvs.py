"""tafgrid.lvs: netgen reading of compiler netlist against reference netlist.

Inputs in tests/cases/lvs/. Cell `pair`: a cascode of two npn13G2, XQ1 over XQ2 through net M.
Tests that run netgen fail when netgen is not on PATH: compare() then returns verdict "error".
Nx is compared: on Nx=10 against Nx=4 netgen 1.5.321 writes "Final result: Circuits match
uniquely." followed by "Property errors were found.", and the reading fails on the second line.
"""
import os
import shutil
import time

from tafgrid import lvs

CASES = os.path.join(os.path.dirname(__file__), "cases", "lvs")
REF = os.path.join(CASES, "pair_ref.spice")


def _case(name):
    return os.path.join(CASES, name)


def test_matching_pair_passes(tmp_path):
    res = lvs.compare(_case("pair_ok_layout.spice"), REF, "pair", str(tmp_path))
    assert (res.ok, res.verdict, res.reason) == (True, "match", lvs.POSITIVE), res
    assert res.report == os.path.join(str(tmp_path), "lvs.report")


def test_collector_on_wrong_net_is_mismatch(tmp_path):
    res = lvs.compare(_case("pair_bad_collector_layout.spice"), REF, "pair", str(tmp_path))
    assert (res.ok, res.verdict) == (False, "mismatch"), res
    assert "Netlists do not match" in res.reason


def test_missing_netlist_is_error_and_old_report_is_gone(tmp_path):
    old = tmp_path / "lvs.report"
    shutil.copy(_case("report_match.txt"), old)
    missing = str(tmp_path / "absent.spice")
    res = lvs.compare(missing, REF, "pair", str(tmp_path))
    assert (res.ok, res.verdict) == (False, "error"), res
    assert res.reason == f"netlist missing: {missing}"
    assert not old.exists()


def test_report_without_verdict_line_fails(tmp_path):
    started_at = time.time() - 1.0
    report = tmp_path / "lvs.report"
    shutil.copy(_case("report_no_verdict.txt"), report)     # copy: fresh mtime
    res = lvs.read_report(str(report), started_at)
    assert (res.ok, res.verdict, res.reason) == (False, "error", "no verdict line in report"), res


def test_stale_report_with_positive_line_fails(tmp_path):
    report = tmp_path / "lvs.report"
    shutil.copy(_case("report_match.txt"), report)
    started_at = time.time()
    os.utime(report, (started_at - 60.0, started_at - 60.0))
    res = lvs.read_report(str(report), started_at)
    assert (res.ok, res.verdict) == (False, "error"), res
    assert res.reason.startswith("stale report")


def test_netlist_that_is_not_spice_fails(tmp_path):
    res = lvs.compare(_case("pair_not_spice.spice"), REF, "pair", str(tmp_path))
    assert (res.ok, res.verdict) == (False, "error"), res


def test_nx10_against_nx4_is_mismatch(tmp_path):
    res = lvs.compare(_case("pair_nx4_layout.spice"), REF, "pair", str(tmp_path))
    assert (res.ok, res.verdict) == (False, "mismatch"), res
    assert "Nx circuit1: 4" in res.reason


def test_netgen_missing_from_path_is_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    res = lvs.compare(_case("pair_ok_layout.spice"), REF, "pair", str(tmp_path))
    assert (res.ok, res.verdict, res.reason) == (False, "error", "netgen not found on PATH"), res


def test_netgen_time_out_is_error(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "netgen"
    fake.write_text(f"#!/bin/sh\nexec {shutil.which('sleep')} 30\n")   # a netgen that hangs
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_dir))
    res = lvs.compare(_case("pair_ok_layout.spice"), REF, "pair", str(tmp_path / "run"), timeout_s=1)
    assert (res.ok, res.verdict, res.reason) == (False, "error", "netgen timed out after 1 s"), res


def test_nx_missing_on_one_side_is_mismatch(tmp_path):
    res = lvs.compare(_case("pair_nonx_layout.spice"), REF, "pair", str(tmp_path))
    assert (res.ok, res.verdict) == (False, "mismatch"), res
