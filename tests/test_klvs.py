"""tafgrid.klvs: the kit's KLayout LVS deck on every cell, its reading, and the deck's reference.

Inputs in tests/cases/klvs/. log_flat.log and log_mismatch.log are the deck's logs of hbt_pair
and sub_grid in its flat mode, cut to 48 lines (polygon counts and extraction steps dropped).
log_match.log is log_flat.log with the mode line edited to deep mode, as this runner asks for
it; the other logs are edits of log_match.log, and log_mismatch.log has the same mode edit.
Cases that run the deck need $PYTHON_EXE and klayout; without them the run is verdict "error"
and the case fails. A fake deck is a shell script that stands
in for $PYTHON_EXE.
"""
import os
import shutil
import stat
import time

import pytest

import klayout.db as db

from conftest import DESIGNS
from tafgrid import kit, klvs
from tafgrid.cells import guard_ring, registry

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCHEMATICS = os.path.join(ROOT, "schematics")
CASES = os.path.join(os.path.dirname(__file__), "cases", "klvs")
REFUSAL = (False, "mismatch", "Netlists don't match; lvsdb: layout and reference netlists hold no circuit")
ALL = registry.CELLS + DESIGNS


def _case(name):
    return os.path.join(CASES, name)


def _fresh_copy(name, tmp_path):
    """A case log copied into tmp_path (fresh mtime) and a start time one second before."""
    path = tmp_path / name
    shutil.copy(_case(name), path)
    return str(path), time.time() - 1.0


# the deck on every cell

@pytest.mark.parametrize("cell", ALL)
def test_kit_deck_on_every_cell_and_tile(built, tmp_path, cell):
    res = klvs.run_cell(cell, str(built), SCHEMATICS, str(tmp_path))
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


def test_run_asks_for_deep_mode(hbt_run):
    _, folder, _ = hbt_run
    assert "'--run_mode=deep'" in open(os.path.join(folder, "klvs.cmd")).read().split()
    assert any(klvs.MODE_LINE in l for l in open(os.path.join(folder, "hbt_pair.log")))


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


def test_match_in_flat_mode_fails(tmp_path):
    res = klvs.read_log(*_fresh_copy("log_flat.log", tmp_path))
    assert (res.ok, res.verdict) == (False, "error")
    assert res.reason == f"deck log: positive line without \"{klvs.MODE_LINE}\""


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
    assert klvs.deck_reference(_case("continued.spice"), "pair", str(out)) == ["pair"]
    body = [l for l in out.read_text().splitlines() if not l.startswith("*")]
    assert body == [".subckt pair C B E VSS",
                    "QQ1 C B E VSS npn13G2 Nx=4 we=0.07u le=0.9u",
                    "RR1 E VSS VSS rppd w=1u l=4u",
                    "QDUM VSS VSS VSS VSS npn13G2 Nx=4 we=0.07u le=0.9u",
                    ".ends pair"]
    assert klvs.differences(_case("continued.spice"), str(out), "pair") == []


def test_tap_cards_become_r_cards(tmp_path):
    out = tmp_path / "ref.spice"
    klvs.deck_reference(os.path.join(SCHEMATICS, "sub_grid.spice"), "sub_grid", str(out))
    body = [l for l in out.read_text().splitlines() if not l.startswith("*")]
    assert body == [".subckt sub_grid VSS", "RR1 VSS sub ptap1 A=92.5444p P=38.48u", ".ends sub_grid"]


def test_subcircuit_calls_stay_x_cards_behind_their_schematics(tmp_path):
    out = tmp_path / "ref.spice"
    schematic = os.path.join(SCHEMATICS, "pair_tile.spice")
    assert klvs.deck_reference(schematic, "pair_tile", str(out)) == \
        ["hbt_pair", "rppd_array", "cmim_array", "pair_tile"]
    text = out.read_text()
    assert "Xq CA CB BA BB e1 e2 VSS hbt_pair\n" in text
    assert "QA1 CA BA EA VSS npn13G2 Nx=10 we=0.07u le=0.9u\n" in text
    assert klvs.differences(schematic, str(out), "pair_tile") == []
    out.write_text(text.replace("RB2 B1 B2 VSS", "RB2 B1 A2 VSS"))
    assert klvs.differences(schematic, str(out), "pair_tile") == \
        ["rppd_array: XB2: rppd ['B1', 'A2', 'VSS'] against rppd ['B1', 'B2', 'VSS']"]
    out.write_text(text.replace("Xcd BB VSS cmim_array", "Xcd BB VSS hbt_pair"))
    assert klvs.differences(schematic, str(out), "pair_tile") == \
        ["Xcd: hbt_pair ['BB', 'VSS'] against cmim_array ['BB', 'VSS']"]


@pytest.mark.parametrize("card, message", [
    ("Xq CA CB BA BB e1 e2 VSS hbt_pair nx=4", "Xq: a call of subcircuit hbt_pair with parameters is not taken: nx=4"),
    ("Xq CA CB BA BB e1 e2 hbt_pair", "Xq: hbt_pair takes 7 nets, the card has 6"),
    ("Xq CA CB BA BB e1 e2 VSS nothing_here", "Xq: model nothing_here has no rule for the deck's reference and no schematic"),
    ("Xq CA CB BA BB e1 e2 VSS pair_tile", "pair_tile: calls itself through pair_tile -> pair_tile"),
])
def test_subcircuit_call_the_converter_cannot_take_stops(tmp_path, card, message):
    for name in ("hbt_pair", "rppd_array", "cmim_array"):
        shutil.copy(os.path.join(SCHEMATICS, f"{name}.spice"), tmp_path)
    text = open(os.path.join(SCHEMATICS, "pair_tile.spice")).read()
    schematic = tmp_path / "pair_tile.spice"
    schematic.write_text(text.replace("Xq CA CB BA BB e1 e2 VSS hbt_pair", card))
    with pytest.raises(klvs.ConversionError) as exc:
        klvs.deck_reference(str(schematic), "pair_tile", str(tmp_path / "ref.spice"))
    assert message in str(exc.value)


def test_esd_cards_become_d_cards_in_the_models_order(tmp_path):
    schematic = tmp_path / "pad.spice"
    schematic.write_text(".subckt pad PAD VCC VSS\nXDP VCC PAD VSS diodevdd_2kv\n"
                         "XDN VCC PAD VSS diodevss_4kv\n.ends pad\n")
    out = tmp_path / "ref.spice"
    assert klvs.deck_reference(str(schematic), "pad", str(out)) == ["pad"]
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


def test_convert_takes_only_the_subcircuits_it_is_given():
    card = klvs.Card("Xq", ["A", "B"], "hbt_pair")
    assert klvs.convert([card], {}, ["hbt_pair"]) == [card]
    with pytest.raises(klvs.ConversionError, match="Xq: model hbt_pair has no rule for the deck's reference"):
        klvs.convert([card], {})


def test_deck_prefixes_are_read_from_the_kit():
    prefixes = klvs.deck_prefixes()
    assert {m: prefixes[m] for m in klvs.RULES} == {m: r[0] for m, r in klvs.RULES.items()}


@pytest.mark.parametrize("cell", ALL)
def test_deck_reference_equals_the_schematic(tmp_path, cell):
    """Equal in ports, devices, nets and parameters, but for the one named difference: an
    npn13G2 gains the PCell's emitter."""
    schematic = os.path.join(SCHEMATICS, f"{cell}.spice")
    out = tmp_path / "ref.spice"
    assert klvs.deck_reference(schematic, cell, str(out))[-1] == cell
    assert klvs.differences(schematic, str(out), cell) == []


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
    ("QDUM4 VSS VSS VSS VSS npn13G2 Nx=4 we=0.07u le=0.9u\n", "", "XDUM4: missing"),
    (".subckt switch_quad OUTP OUTN", ".subckt switch_quad OUTN OUTP", "ports"),
])
def test_edited_deck_reference_differs(tmp_path, old, new, found):
    wrong = _edited_reference(tmp_path, (old, new))
    assert any(w.startswith(found) for w in wrong), wrong


# what deep mode compares

def _texts(ly, cell):
    """{text: shape} of a cell's own texts."""
    return {s.text_string: s for li in ly.layer_indexes() for s in cell.shapes(li).each() if s.is_text()}


def _edited_gds(built, tmp_path, name, edit):
    ly = db.Layout()
    ly.read(os.path.join(str(built), "gds", f"{name}.gds"))
    edit(ly)
    path = str(tmp_path / f"{name}.gds")
    ly.write(path)
    return path


def _edited_schematic(tmp_path, name, old, new):
    text = open(os.path.join(SCHEMATICS, f"{name}.spice")).read()
    assert old in text
    path = tmp_path / f"{name}.spice"
    path.write_text(text.replace(old, new))
    return str(path)


def test_dummy_missing_from_the_reference_fails(built, tmp_path):
    schematic = _edited_schematic(tmp_path, "switch_quad", "XDUM4 VSS VSS VSS VSS npn13G2 Nx=4\n", "")
    res = klvs.run("switch_quad", os.path.join(str(built), "gds", "switch_quad.gds"), schematic,
                   str(tmp_path / "run"))
    assert (res.ok, res.verdict) == (False, "mismatch"), res


def test_tap_area_is_compared(built, tmp_path):
    schematic = _edited_schematic(tmp_path, "sub_grid", "A=92.5444p", "A=91.6p")
    res = klvs.run("sub_grid", os.path.join(str(built), "gds", "sub_grid.gds"), schematic,
                   str(tmp_path / "run"))
    assert (res.ok, res.verdict) == (False, "mismatch"), res


def test_sub_grid_without_its_tap_marking_is_refused(built, tmp_path):
    def unmark(ly):
        ly.clear_layer(ly.find_layer(40, 0))
    layout = _edited_gds(built, tmp_path, "sub_grid", unmark)
    res = klvs.run("sub_grid", layout, os.path.join(SCHEMATICS, "sub_grid.spice"), str(tmp_path / "run"))
    assert (res.ok, res.verdict, res.reason) == REFUSAL, res


def test_quad_stage_with_lop_and_lon_swapped_fails(built, tmp_path):
    text = open(os.path.join(SCHEMATICS, "quad_stage.spice")).read()
    body = text[text.index(".subckt"):]
    swapped = body.replace("LOP", "@").replace("LON", "LOP").replace("@", "LON")
    header = ".subckt quad_stage C1 C2 OUTP OUTN LOP LON VCC VSS"
    swapped = header + swapped[swapped.index("\n"):]
    schematic = tmp_path / "quad_stage.spice"
    schematic.write_text(swapped)
    res = klvs.run("quad_stage", os.path.join(str(built), "gds", "quad_stage.gds"), str(schematic),
                   str(tmp_path / "run"))
    assert (res.ok, res.verdict) == (False, "mismatch"), res


def test_tile_port_label_moved_onto_another_net_fails(built, tmp_path):
    def move(ly):
        texts = _texts(ly, ly.top_cell())
        texts["VBRF"].text_trans = db.Trans(texts["VBT"].text_trans.disp)
    layout = _edited_gds(built, tmp_path, "gm_stage", move)
    res = klvs.run("gm_stage", layout, os.path.join(SCHEMATICS, "gm_stage.spice"), str(tmp_path / "run"))
    assert (res.ok, res.verdict) == (False, "mismatch"), res


def _pair_and_top(ly):
    top = ly.top_cell()
    inst = next(i for i in top.each_inst() if i.cell.name.startswith("hbt_pair"))
    return top, inst


def test_subcell_label_moved_into_the_tile_onto_another_net_fails(built, tmp_path):
    """hbt_pair's CA text taken out of its cell and put in gm_stage's top cell on VBRF."""
    def move(ly):
        top, inst = _pair_and_top(ly)
        ca = _texts(ly, inst.cell)["CA"]
        vbrf = _texts(ly, top)["VBRF"]
        top.shapes(vbrf.layer).insert(db.Text("CA", vbrf.text_trans))
        ca.delete()
    layout = _edited_gds(built, tmp_path, "gm_stage", move)
    res = klvs.run("gm_stage", layout, os.path.join(SCHEMATICS, "gm_stage.spice"), str(tmp_path / "run"))
    assert (res.ok, res.verdict) == (False, "mismatch"), res


@pytest.mark.xfail(strict=True, reason="listed miss tafgrid:miss:klvs_subcell_label: in deep mode a "
                   "subcell's own labels name only the subcell's nets, which the deck flattens away")
@pytest.mark.parametrize("onto", ["CB", "VBRF"])
def test_subcell_label_moved_onto_another_net_fails(built, tmp_path, onto):
    """hbt_pair's CA text moved, inside its own cell, onto its CB label's point (same layer), or
    onto the point of gm_stage's VBRF label (VBRF's text layer)."""
    def move(ly):
        top, inst = _pair_and_top(ly)
        texts = _texts(ly, inst.cell)
        ca = texts["CA"]
        if onto == "CB":
            inst.cell.shapes(ca.layer).insert(db.Text("CA", texts["CB"].text_trans))
        else:
            vbrf = _texts(ly, top)["VBRF"]
            point = inst.trans.inverted() * vbrf.text_trans.disp
            inst.cell.shapes(vbrf.layer).insert(db.Text("CA", db.Trans(point)))
        ca.delete()
    layout = _edited_gds(built, tmp_path, "gm_stage", move)
    res = klvs.run("gm_stage", layout, os.path.join(SCHEMATICS, "gm_stage.spice"), str(tmp_path / "run"))
    assert (res.ok, res.verdict) == (False, "mismatch"), res


def test_ntap_ring_matches_as_one_ntap1(tmp_path):
    layout = tmp_path / "gds" / "guard_ring.gds"
    layout.parent.mkdir()
    kit.write_gds(guard_ring.build(kind="ntap").layout, str(layout))
    res = klvs.run("guard_ring", str(layout), _case("guard_ring_ntap.spice"), str(tmp_path / "run"))
    assert (res.ok, res.verdict) == (True, "match"), res
    assert res.reason == f"{klvs.POSITIVE} (all matched, 1 device pair)"
