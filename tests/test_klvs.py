"""tafgrid.klvs: the kit's KLayout LVS deck on every cell, its reading, and the deck's reference.

Inputs in tests/cases/klvs/. log_match.log and log_mismatch.log are the deck's logs of
hbt_pair and sub_grid, cut to 48 lines (polygon counts and extraction steps dropped); the other
logs are edits of log_match.log. Cases that run the deck need $PYTHON_EXE and klayout; without
them the run is verdict "error" and the case fails. A fake deck is a shell script that stands
in for $PYTHON_EXE.
"""
import os
import shutil
import stat
import time

import pytest

from tafgrid import klvs
from tafgrid.cells import registry

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCHEMATICS = os.path.join(ROOT, "schematics")
CASES = os.path.join(os.path.dirname(__file__), "cases", "klvs")
REFUSAL = (False, "mismatch", "Netlists don't match; lvsdb: layout and reference netlists hold no circuit")


def _case(name):
    return os.path.join(CASES, name)


def _fresh_copy(name, tmp_path):
    """A case log copied into tmp_path (fresh mtime) and a start time one second before."""
    path = tmp_path / name
    shutil.copy(_case(name), path)
    return str(path), time.time() - 1.0


# the deck on every cell

@pytest.mark.parametrize("cell", registry.CELLS)
def test_kit_deck_on_every_cell(built, tmp_path, cell):
    res = klvs.run_cell(cell, str(built), SCHEMATICS, str(tmp_path))
    if getattr(registry.get(cell), "ONE_NET", False):
        # Pending row tafgrid:check:klayout_lvs. A cell with no device leaves both netlists
        # empty, and the deck prints "Netlists don't match". Asserted exactly, so that a deck
        # that starts to compare such cells is noticed.
        assert (res.ok, res.verdict, res.reason) == REFUSAL, res
    else:
        assert (res.ok, res.verdict) == (True, "match"), res
        assert res.reason.startswith(klvs.POSITIVE + " (all matched, "), res


@pytest.fixture(scope="module")
def hbt_run(built, tmp_path_factory):
    """One matching run of hbt_pair: (result, run folder, layout)."""
    folder = tmp_path_factory.mktemp("klvs") / "hbt_pair"
    layout = os.path.join(str(built), "gds", "hbt_pair.gds")
    res = klvs.run("hbt_pair", layout, os.path.join(SCHEMATICS, "hbt_pair.spice"), str(folder))
    return res, str(folder), layout


def _reread(folder, layout, copy_to, edit=None):
    """read_run on a copy of a run folder (mtimes kept), after edit(copy)."""
    copy = str(copy_to / "run")
    shutil.copytree(folder, copy)
    if edit:
        edit(copy)
    started_at = os.stat(os.path.join(copy, "klvs.cmd")).st_mtime
    return klvs.read_run(copy, "hbt_pair", started_at, 0, layout,
                         os.path.join(folder, "hbt_pair.reference.spice"))


def test_match(hbt_run):
    res, folder, _ = hbt_run
    assert (res.ok, res.verdict) == (True, "match"), res
    assert res.reason == f"{klvs.POSITIVE} (all matched, 2 device pairs)"
    assert res.folder == folder and res.seconds > 0


def test_mismatch_names_the_unmatched_devices(built, tmp_path):
    res = klvs.run("hbt_pair", os.path.join(str(built), "gds", "hbt_pair.gds"),
                   _case("hbt_pair_collector_swapped.spice"), str(tmp_path / "run"))
    assert (res.ok, res.verdict) == (False, "mismatch"), res
    assert res.reason.startswith("Netlists don't match; lvsdb: hbt_pair NoMatch: devices "), res


def test_log_that_says_match_over_a_mismatched_lvsdb_fails(built, tmp_path):
    res = klvs.run("hbt_pair", os.path.join(str(built), "gds", "hbt_pair.gds"),
                   _case("hbt_pair_collector_swapped.spice"), str(tmp_path / "run"))
    assert res.verdict == "mismatch", res
    log = tmp_path / "run" / "hbt_pair.log"
    log.write_text(log.read_text().replace("ERROR : " + klvs.NEGATIVE, "INFO : " + klvs.POSITIVE))
    started_at = os.stat(tmp_path / "run" / "klvs.cmd").st_mtime
    again = klvs.read_run(str(tmp_path / "run"), "hbt_pair", started_at, 0,
                          os.path.join(str(built), "gds", "hbt_pair.gds"),
                          str(tmp_path / "run" / "hbt_pair.reference.spice"))
    assert (again.ok, again.verdict) == (False, "error"), again
    assert again.reason.startswith("deck log says match, but lvsdb: hbt_pair NoMatch"), again


def test_stale_lvsdb_fails(hbt_run, tmp_path):
    _, folder, layout = hbt_run

    def age(copy):
        old = os.stat(os.path.join(copy, "klvs.cmd")).st_mtime - 60.0
        os.utime(os.path.join(copy, "hbt_pair.lvsdb"), (old, old))
    res = _reread(folder, layout, tmp_path, age)
    assert (res.ok, res.verdict) == (False, "error"), res
    assert res.reason == "stale lvsdb: modified 60.000 s before this run started", res


def test_missing_extracted_netlist_fails(hbt_run, tmp_path):
    _, folder, layout = hbt_run
    res = _reread(folder, layout, tmp_path, lambda c: os.remove(os.path.join(c, "hbt_pair_extracted.cir")))
    assert (res.ok, res.reason) == (False, f"extracted netlist not written: {tmp_path}/run/hbt_pair_extracted.cir"), res


def test_log_naming_another_reference_fails(hbt_run, tmp_path):
    _, folder, layout = hbt_run

    def swap(copy):
        log = os.path.join(copy, "hbt_pair.log")
        text = open(log).read().replace("hbt_pair.reference.spice", "other.spice")
        with open(log, "w") as f:
            f.write(text)
    res = _reread(folder, layout, tmp_path, swap)
    assert (res.ok, res.verdict) == (False, "error"), res
    assert res.reason.startswith("deck log does not name this run's reference"), res


def test_extra_error_in_the_deck_output_fails(hbt_run, tmp_path):
    _, folder, layout = hbt_run

    def add(copy):
        with open(os.path.join(copy, "klvs.out"), "a") as f:
            f.write("ERROR: In line 3 of the reference: unknown device\n")
    res = _reread(folder, layout, tmp_path, add)
    assert (res.ok, res.reason) == (False, "deck output: ERROR: In line 3 of the reference: unknown device"), res


# missing inputs

def test_missing_netlist_fails_and_old_run_is_gone(built, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "hbt_pair.log").write_text(open(_case("log_match.log")).read())
    res = klvs.run_cell("hbt_pair", str(built), str(tmp_path / "none"), str(tmp_path))
    assert (res.ok, res.verdict, res.reason) == (False, "error", f"schematic missing: {tmp_path}/none/hbt_pair.spice")
    res = klvs.run("hbt_pair", os.path.join(str(built), "gds", "hbt_pair.gds"),
                   str(tmp_path / "absent.spice"), str(folder))
    assert res.reason == f"schematic missing: {tmp_path}/absent.spice"
    assert os.listdir(folder) == []


def test_missing_layout_fails(tmp_path):
    res = klvs.run_cell("hbt_pair", str(tmp_path), SCHEMATICS, str(tmp_path / "runs"))
    assert (res.ok, res.verdict, res.reason) == (False, "error", f"layout missing: {tmp_path}/gds/hbt_pair.gds")


def test_missing_deck_fails(built, tmp_path):
    os.makedirs(tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib")
    res = klvs.run_cell("hbt_pair", str(built), SCHEMATICS, str(tmp_path / "runs"), pdk_root=str(tmp_path))
    deck = os.path.join(str(tmp_path), "ihp-sg13g2", klvs.DECK)
    assert (res.ok, res.verdict, res.reason) == (False, "error", f"deck missing: {deck}")


def test_missing_kit_fails(built, tmp_path):
    res = klvs.run_cell("hbt_pair", str(built), SCHEMATICS, str(tmp_path / "runs"), pdk_root=str(tmp_path))
    assert (res.ok, res.verdict) == (False, "error")
    assert res.reason.startswith("kit ihp-sg13g2 not found under PDK_ROOT="), res


def test_missing_python_fails(built, tmp_path, monkeypatch):
    res = klvs.run_cell("hbt_pair", str(built), SCHEMATICS, str(tmp_path), python=str(tmp_path / "python3"))
    assert (res.ok, res.reason) == (False, f"python of the deck not found: {tmp_path}/python3")
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    res = klvs.run_cell("hbt_pair", str(built), SCHEMATICS, str(tmp_path))
    assert (res.ok, res.verdict) == (False, "error")
    assert res.reason.startswith("PYTHON_EXE is not set")


def test_cell_name_that_is_no_spice_name_fails(built, tmp_path):
    res = klvs.run_cell("../hbt_pair", str(built), SCHEMATICS, str(tmp_path))
    assert (res.ok, res.reason) == (False, "cell name '../hbt_pair' is not a SPICE name")


# a fake deck in place of the python

def _fake(tmp_path, body):
    path = tmp_path / "fake_python"
    path.write_text("#!/bin/sh\n"
                    "for a in \"$@\"; do case $a in --run_dir=*) dir=${a#--run_dir=};; "
                    "--topcell=*) cell=${a#--topcell=};; esac; done\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_exit_code_fails_even_with_a_positive_log(built, tmp_path):
    python = _fake(tmp_path, f"cp {_case('log_match.log')} \"$dir/$cell.log\"; echo done; exit 3")
    res = klvs.run_cell("hbt_pair", str(built), SCHEMATICS, str(tmp_path / "runs"), python=python)
    assert (res.ok, res.verdict, res.reason) == (False, "error", "deck exit code 3: done"), res


def test_crash_fails(built, tmp_path):
    python = _fake(tmp_path, "kill -SEGV $$")
    res = klvs.run_cell("hbt_pair", str(built), SCHEMATICS, str(tmp_path / "runs"), python=python)
    assert (res.ok, res.verdict, res.reason) == (False, "error", "deck ended by signal 11"), res


def test_time_out_fails(built, tmp_path):
    python = _fake(tmp_path, "sleep 30")
    res = klvs.run_cell("hbt_pair", str(built), SCHEMATICS, str(tmp_path / "runs"), python=python, timeout_s=1)
    assert (res.ok, res.verdict, res.reason) == (False, "error", "deck timed out after 1 s"), res
    assert res.seconds < 10


def test_positive_log_with_no_lvsdb_fails(built, tmp_path):
    python = _fake(tmp_path, f"cp {_case('log_match.log')} \"$dir/$cell.log\"")
    res = klvs.run_cell("hbt_pair", str(built), SCHEMATICS, str(tmp_path / "runs"), python=python)
    assert (res.ok, res.verdict) == (False, "error"), res
    assert res.reason.startswith("deck log does not name this run's layout"), res


def test_deck_that_writes_nothing_fails(built, tmp_path):
    python = _fake(tmp_path, "true")
    res = klvs.run_cell("hbt_pair", str(built), SCHEMATICS, str(tmp_path / "runs"), python=python)
    assert (res.ok, res.reason) == (False, f"deck log not written: {tmp_path}/runs/hbt_pair/hbt_pair.log"), res


# the reading of a log

def test_log_match():
    path = _case("log_match.log")
    res = klvs.read_log(path, os.stat(path).st_mtime)
    assert (res.ok, res.verdict, res.reason) == (True, "match", klvs.POSITIVE)


def test_log_mismatch(tmp_path):
    res = klvs.read_log(*_fresh_copy("log_mismatch.log", tmp_path))
    assert (res.ok, res.verdict, res.reason) == (False, "mismatch", klvs.NEGATIVE)


def test_log_with_neither_line_fails(tmp_path):
    res = klvs.read_log(*_fresh_copy("log_no_verdict.log", tmp_path))
    assert (res.ok, res.verdict, res.reason) == (False, "error", "deck log holds no verdict line")


def test_log_with_both_lines_fails(tmp_path):
    res = klvs.read_log(*_fresh_copy("log_both.log", tmp_path))
    assert (res.ok, res.verdict, res.reason) == (False, "error", "deck log holds both verdict lines")


def test_stale_log_fails(tmp_path):
    path, _ = _fresh_copy("log_match.log", tmp_path)
    started_at = time.time()
    os.utime(path, (started_at - 60.0, started_at - 60.0))
    res = klvs.read_log(path, started_at)
    assert (res.ok, res.verdict) == (False, "error")
    assert res.reason.startswith("stale deck log: modified 60.0"), res


def test_log_just_older_than_the_start_fails(tmp_path):
    path, _ = _fresh_copy("log_match.log", tmp_path)
    mtime = os.stat(path).st_mtime
    assert klvs.read_log(path, mtime).ok
    res = klvs.read_log(path, mtime + 0.001)
    assert res.reason.startswith("stale deck log"), res


def test_log_with_a_warning_fails(tmp_path):
    res = klvs.read_log(*_fresh_copy("log_warning.log", tmp_path))
    assert (res.ok, res.verdict) == (False, "error")
    assert res.reason == ("deck log: 2026-12-22 22:34:29 +0000: Memory Usage (383580K) : WARNING : "
                          "IMPLICIT_NETS was set but no valid entries were found after parsing.")


def test_match_without_strict_ports_fails(tmp_path):
    res = klvs.read_log(*_fresh_copy("log_loose_ports.log", tmp_path))
    assert (res.ok, res.verdict) == (False, "error")
    assert res.reason == f"deck log: positive line without \"{klvs.STRICT_PORTS}\""


def test_missing_log_fails(tmp_path):
    res = klvs.read_log(str(tmp_path / "none.log"), time.time())
    assert (res.ok, res.reason) == (False, f"deck log not written: {tmp_path}/none.log")


def test_garbled_lvsdb_fails(tmp_path):
    path = tmp_path / "x.lvsdb"
    path.write_text("#%lvsdb-klayout\nJ(\n W(x\n")
    matched, summary = klvs.read_lvsdb(str(path))
    assert not matched and summary.startswith("lvsdb not readable"), summary


# the deck's reference

def test_x_cards_become_the_deck_prefix_with_the_pcell_emitter(tmp_path):
    out = tmp_path / "ref.spice"
    left_out = klvs.deck_reference(_case("continued.spice"), "pair", str(out))
    assert [c.name for c in left_out] == ["XDUM"]
    body = [l for l in out.read_text().splitlines() if not l.startswith("*")]
    assert body == [".subckt pair C B E VSS",
                    "QQ1 C B E VSS npn13G2 Nx=4 we=0.07u le=0.9u",
                    "RR1 E VSS VSS rppd w=1u l=4u",
                    ".ends pair"]
    assert "* left out, every terminal on one net: XDUM" in out.read_text()
    assert klvs.differences(_case("continued.spice"), str(out), "pair") == []


def test_esd_cards_become_d_cards_in_the_models_order(tmp_path):
    schematic = tmp_path / "pad.spice"
    schematic.write_text(".subckt pad PAD VCC VSS\nXDP VCC PAD VSS diodevdd_2kv\n"
                         "XDN VCC PAD VSS diodevss_4kv\n.ends pad\n")
    out = tmp_path / "ref.spice"
    assert klvs.deck_reference(str(schematic), "pad", str(out)) == []
    body = [l for l in out.read_text().splitlines() if not l.startswith("*")]
    assert body == [".subckt pad PAD VCC VSS", "DDP VCC PAD VSS diodevdd_2kv",
                    "DDN VCC PAD VSS diodevss_4kv", ".ends pad"]
    assert klvs.differences(str(schematic), str(out), "pad") == []
    schematic.write_text(".subckt pad PAD VCC VSS\nXDP PAD VCC diodevdd_2kv\n.ends pad\n")
    with pytest.raises(klvs.ConversionError, match="XDP: diodevdd_2kv takes 3 nets, the card has 2"):
        klvs.deck_reference(str(schematic), "pad", str(out))


@pytest.mark.parametrize("case, message", [
    ("device_card.spice", "device_card.spice:3: line not read: R1 A B 1k"),
    ("unknown_model.spice", "X1: model mystery_device has no rule for the deck's reference"),
    ("wrong_count.spice", "XQ1: npn13G2 takes 4 nets, the card has 3"),
    ("no_ends.spice", "no_ends.spice: .subckt pair has no .ends"),
    ("inline_comment.spice", "inline_comment.spice:3: inline comment not read"),
    ("two_subckts.spice", "two_subckts.spice:5: line not read: .subckt other A"),
    ("hbt_pair_collector_swapped.spice", "swapped.spice:2: line not read: .subckt hbt_pair CA"),
    ("empty.spice", "empty.spice: no .subckt pair"),
])
def test_schematic_the_converter_cannot_read_stops(tmp_path, case, message):
    with pytest.raises(klvs.ConversionError) as exc:
        klvs.deck_reference(_case(case), "pair", str(tmp_path / "ref.spice"))
    assert message in str(exc.value)


def test_deck_prefix_that_disagrees_stops():
    _, cards = klvs.read_subckt(_case("continued.spice"), "pair")
    prefixes = {"npn13G2": "X", "rppd": "R"}
    with pytest.raises(klvs.ConversionError, match="the deck's PREFIX_MAP gives npn13G2 'X', not 'Q'"):
        klvs.convert(cards, prefixes)


def test_deck_prefixes_are_read_from_the_kit():
    prefixes = klvs.deck_prefixes()
    assert {m: prefixes[m] for m in klvs.RULES} == {m: r[0] for m, r in klvs.RULES.items()}


@pytest.mark.parametrize("cell", registry.CELLS)
def test_deck_reference_equals_the_schematic(tmp_path, cell):
    """Equal in ports, devices, nets and parameters, but for the named differences: an
    npn13G2 gains the PCell's emitter, and a device with every terminal on one net is left out."""
    schematic = os.path.join(SCHEMATICS, f"{cell}.spice")
    out = tmp_path / "ref.spice"
    left_out = klvs.deck_reference(schematic, cell, str(out))
    assert klvs.differences(schematic, str(out), cell) == []
    _, cards = klvs.read_subckt(schematic, cell)
    assert [c.name for c in left_out] == [c.name for c in cards if len(set(c.nets)) == 1]


def _edited_reference(tmp_path, *edits):
    schematic = os.path.join(SCHEMATICS, "switch_quad.spice")
    out = tmp_path / "ref.spice"
    klvs.deck_reference(schematic, "switch_quad", str(out))
    text = out.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new, 1)
    out.write_text(text)
    return klvs.differences(schematic, str(out), "switch_quad")


@pytest.mark.parametrize("old, new, found", [
    ("QQ3_1 OUTP LOP EA", "QQ3_1 OUTP LON EA", "XQ3_1: npn13G2 ['OUTP', 'LON', 'EA', 'VSS'] against npn13G2 ['OUTP', 'LOP', 'EA', 'VSS']"),
    ("QQ3_1 OUTP LOP EA VSS npn13G2 Nx=4 we=0.07u le=0.9u",
     "QQ3_1 OUTP LOP EA VSS npn13G2 Nx=4 we=0.07u le=1.0u", "XQ3_1: added parameters {'we': '0.07u', 'le': '1.0u'}"),
    ("QQ3_1 OUTP LOP EA VSS npn13G2 Nx=4", "QQ3_1 OUTP LOP EA VSS npn13G2 Nx=10", "XQ3_1: parameters"),
    ("QQ4_2", "RQ4_2", "XQ4_2: written as RQ4_2"),
    ("QQ6_2 OUTN LOP EB VSS npn13G2 Nx=4 we=0.07u le=0.9u\n", "", "XQ6_2: missing"),
    (".ends", "QX9 OUTP LOP EA VSS npn13G2 Nx=4\n.ends", "QX9: not in the schematic"),
    ("XDUM4", "XDUM4 XQ5_1", "XQ5_1: named as left out, but present as QQ5_1"),
    ("XDUM4", "", "XDUM4: missing"),
    (".subckt switch_quad OUTP OUTN", ".subckt switch_quad OUTN OUTP", "ports"),
])
def test_edited_deck_reference_differs(tmp_path, old, new, found):
    wrong = _edited_reference(tmp_path, (old, new))
    assert any(w.startswith(found) for w in wrong), wrong


def test_left_out_device_that_is_not_shorted_differs(tmp_path):
    wrong = _edited_reference(tmp_path, ("XDUM4", "XDUM4 XQ5_1"),
                              ("QQ5_1 OUTP LON EB VSS npn13G2 Nx=4 we=0.07u le=0.9u\n", ""))
    assert wrong == ["XQ5_1: left out, but its terminals are on ['EB', 'LON', 'OUTP', 'VSS']"]
