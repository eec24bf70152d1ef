"""tafgrid spans: the budgets, the worst span, and the spans of the built piece tiles."""
import math
import os
import shutil
import subprocess

import klayout.db as db
import pytest

from tafgrid import kit, spans

ROOT = os.path.join(os.path.dirname(__file__), "..")
PIECES = ("gm_stage", "quad_stage", "load_filter", "level_shifter", "bias_gen")


# budgets, just inside and just past

@pytest.mark.parametrize("kind, inside, past", [("lead", 2.0, 2.001), ("return", 1.999, 2.001),
                                                ("series", 1.999, 2.001)])
def test_lead_and_return_budget(kind, inside, past):
    assert spans.judge("t", "s", kind, [inside / 2, inside / 2]).ok
    assert not spans.judge("t", "s", kind, [past / 2, past / 2]).ok


@pytest.mark.parametrize("halves", [([1.0], [1.499]), ([1.499], [1.0])])
def test_pair_budget_in_both_orders(halves):
    a, b = halves
    assert spans.judge("t", "s", "pair", (a, b)).ok
    past = (a, [b[0] + 0.002]) if b[0] > a[0] else ([a[0] + 0.002], b)
    span = spans.judge("t", "s", "pair", past)
    assert not span.ok and span.ohm == pytest.approx(0.501)


def test_mirror_budget_is_one_percent_of_the_resistor():
    assert spans.judge("t", "rt", "mirror", [0.6, 0.6495], 125.0).ok
    assert not spans.judge("t", "rt", "mirror", [0.6, 0.6505], 125.0).ok
    assert spans.judge("t", "rt", "mirror", [1.25], 125.0).budget == pytest.approx(1.25)


@pytest.mark.parametrize("kind, parts, value, message", [
    ("lead", [], math.nan, "no part"),
    ("lead", [-0.1], math.nan, "a part of"),
    ("lead", [math.nan], math.nan, "a part of"),
    ("pair", ([1.0],), math.nan, "two halves"),
    ("mirror", [1.0], math.nan, "resistor's value"),
    ("mirror", [1.0], 0.0, "resistor's value"),
    ("wire", [1.0], math.nan, "kind"),
])
def test_garbled_parts_fail_with_the_span_name(kind, parts, value, message):
    with pytest.raises(spans.SpanError, match=f"t s: .*{message}"):
        spans.judge("t", "s", kind, parts, value)


def test_worst_is_the_same_in_both_orders():
    found = [spans.judge("t", "a", "lead", [1.9]), spans.judge("t", "b", "pair", ([1.0], [1.45])),
             spans.judge("t", "c", "mirror", [1.2], 125.0)]
    assert spans.worst(found).name == "c"
    assert spans.worst(found[::-1]).name == "c"
    broken = found + [spans.Span("t", "d", "lead", error="no label")]
    assert spans.worst(broken).name == spans.worst(broken[::-1]).name == "d"
    with pytest.raises(spans.SpanError):
        spans.worst([])


# the built tiles

@pytest.fixture(scope="module")
def tables(built, sizes):
    return {(t, w): spans.measure(t, os.path.join(built, "gds", f"{t}.gds"), sizes, wires=w)
            for t in PIECES for w in spans.CORNERS}


@pytest.mark.parametrize("wires", spans.CORNERS)
def test_every_piece_span_is_measured_and_within_budget(tables, wires):
    for (tile, corner), table in tables.items():
        if corner != wires:
            continue
        assert [s.name for s in table.spans] == list(spans.NAMES[tile]), tile
        assert all(s.ohm > 0.001 or s.kind == "pair" for s in table.spans), table.text()
        assert table.ok, table.text()


def test_high_end_interconnect_raises_every_span(tables):
    """Every sheet and cut is higher at the high-end values, so no lead, return, mirror or
    series span may fall (a swapped corner would show here)."""
    for tile in PIECES:
        typ, high = tables[(tile, "typ")], tables[(tile, "high")]
        for a, b in zip(typ.spans, high.spans):
            if a.kind != "pair":
                assert b.ohm > a.ohm, (tile, a.name, a.ohm, b.ohm)


def test_main_prints_both_corners(built, sizes, capsys):
    assert spans.main(["quad_stage"], str(built), os.path.join(ROOT, "designs", "sizes.toml")) in (0, 1)
    out = capsys.readouterr().out
    assert "quad_stage spans at typ interconnect" in out and "quad_stage spans at high interconnect" in out
    assert "2 tables" in out.splitlines()[-1] and "(1 tiles at typ and high interconnect)" in out
    assert spans.main(["quad_stage"], str(built), os.path.join(ROOT, "designs", "sizes.toml"), ()) == 1
    assert "no interconnect corner" in capsys.readouterr().err


def test_pair_tile_has_no_span(built, sizes):
    table = spans.measure("pair_tile", os.path.join(built, "gds", "pair_tile.gds"), sizes)
    assert table.ok and not table.spans and "no piece of the mixer" in table.text()


def test_a_missing_gds_fails_every_span_by_name(tmp_path, sizes):
    table = spans.measure("gm_stage", str(tmp_path / "none.gds"), sizes)
    assert not table.ok
    for name in spans.NAMES["gm_stage"]:
        assert f"{name} " in table.text()
    assert all("no such file" in s.error for s in table.spans)


def test_an_unknown_tile_and_garbled_sizes_fail(tmp_path, capsys):
    with pytest.raises(spans.SpanError, match="nokit_tile"):
        spans.measure("nokit_tile", "x.gds", {})
    bad = tmp_path / "sizes.toml"
    bad.write_text("[gm_stage\n")
    assert spans.main(["gm_stage"], str(tmp_path), str(bad)) == 1
    assert "sizes.toml" in capsys.readouterr().err


def _edited(built, tmp_path, edit, tile="gm_stage"):
    ly, top = kit.read_gds(os.path.join(built, "gds", f"{tile}.gds"), tile, RuntimeError)
    edit(ly, top)
    path = str(tmp_path / f"{tile}.gds")
    ly.write(path)
    return path


def test_a_terminal_not_found_fails_its_spans_only(built, tmp_path, sizes):
    def drop_rfin(ly, top):
        for metal in ("TopMetal1", "TopMetal2"):
            shapes = top.shapes(kit.layer(ly, metal + ".text"))
            for shape in [s for s in shapes.each() if s.is_text() and s.text_string == "RFIN"]:
                shapes.erase(shape)
    table = spans.measure("gm_stage", _edited(built, tmp_path, drop_rfin), sizes)
    failed = {s.name: s.error for s in table.spans if not s.ok}
    assert set(failed) == {"q1_base", "cc"}, table.text()
    assert "no label RFIN" in failed["q1_base"] and "no label RFIN" in failed["cc"]


def test_common_mode_caps_hang_on_the_vcc_port(built, tmp_path, sizes):
    """CM1 and CM2 run from their output ports to VCC: without VCC's label they fail with the
    loads, and the pole caps, which never reach VCC, still pass."""
    def drop_vcc(ly, top):
        shapes = top.shapes(kit.layer(ly, "Metal5.text"))
        for shape in [s for s in shapes.each() if s.is_text() and s.text_string == "VCC"]:
            shapes.erase(shape)
    table = spans.measure("load_filter", os.path.join(built, "gds", "load_filter.gds"), sizes)
    assert {s.name: s.kind for s in table.spans if s.name.startswith("cm")} == {"cm1": "series", "cm2": "series"}
    table = spans.measure("load_filter", _edited(built, tmp_path, drop_vcc, "load_filter"), sizes)
    failed = {s.name: s.error for s in table.spans if not s.ok}
    assert set(failed) == {"loads", "cm1", "cm2"}, table.text()
    assert all("VCC" in e for e in failed.values())


def test_an_open_span_fails_by_name(built, tmp_path, sizes):
    def cut_the_bus(ly, top):
        shapes = top.shapes(kit.layer(ly, "Metal5"))
        gap = db.Box(63500, 0, 69500, 12000)     # between CD's plate and RT's far end
        for shape in [s for s in shapes.each() if s.bbox().overlaps(gap)]:
            shapes.insert(db.Region(shape.bbox()) - db.Region(gap))
            shapes.erase(shape)
    table = spans.measure("gm_stage", _edited(built, tmp_path, cut_the_bus), sizes)
    failed = {s.name: s.error for s in table.spans if not s.ok}
    assert set(failed) == {"cd_return", "cd"}, table.text()
    assert "no conductor joins it" in failed["cd_return"] and "no conductor joins it" in failed["cd"]



def _cut(ly, top, metal, gap):
    shapes = top.shapes(kit.layer(ly, metal))
    for shape in [s for s in shapes.each() if s.bbox().overlaps(gap)]:
        shapes.insert(db.Region(shape.bbox()) - db.Region(gap))
        shapes.erase(shape)


def test_level_shifter_sinks_are_found_through_rk(tables):
    """Each sink_drops half runs from the IF port to RK's pad and from RK's far pad to the sink's
    collector, so both of its parts are real wire and no collector lies on the IF port."""
    for wires in spans.CORNERS:
        found = {s.name: s for s in tables[("level_shifter", wires)].spans}
        assert all(side > 1.0 for side in found["sink_drops"].sides), found["sink_drops"].row()


def test_a_sink_cut_off_its_rk_fails_only_the_sink_spans(built, tmp_path, sizes):
    def cut_ck1(ly, top):
        _cut(ly, top, "Metal3", db.Box(0, 52500, 2000, 54000))   # ck1 between QS1's collector and RK1
    table = spans.measure("level_shifter", _edited(built, tmp_path, cut_ck1, "level_shifter"), sizes)
    failed = {s.name: s.error for s in table.spans if not s.ok}
    assert set(failed) == {"sink_drops", "re1"}, table.text()
    assert "0 sink collectors on RK1's far pad" in failed["sink_drops"]
    assert "0 sink collectors on RK1's far pad" in failed["re1"]


def test_a_follower_cut_off_its_rs_fails_only_the_follower_spans(built, tmp_path, sizes):
    def cut_fn(ly, top):
        for metal in ("Metal4", "Metal5"):
            _cut(ly, top, metal, db.Box(16500, 114000, 20000, 115000))   # fn between RS2 and QF2
    table = spans.measure("level_shifter", _edited(built, tmp_path, cut_fn, "level_shifter"), sizes)
    failed = {s.name: s.error for s in table.spans if not s.ok}
    assert set(failed) == {"followers", "drops"}, table.text()
    assert "0 follower emitters on RS2" in failed["followers"]

# planted cases: an old drawing, a patch on a copy of the designs

def _planted_rows(tmp_path, capsys, patch, tile):
    """The FAIL rows of `tafgrid spans` on a tile built from a patched copy of designs/."""
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "designs"), copy / "designs")
    with open(os.path.join(ROOT, "tests", "faults", f"{patch}.patch")) as f:
        subprocess.run(["patch", "-d", str(copy), "-p1", "--forward", "--quiet"], stdin=f, check=True)
    from tafgrid import cli
    out = str(tmp_path / "build")
    assert cli.main(["build", str(copy / "designs" / f"{tile}.toml"), "--out", out]) == 0
    capsys.readouterr()
    assert spans.main([tile], out, str(copy / "designs" / "sizes.toml")) == 1
    return [line for line in capsys.readouterr().out.splitlines() if "FAIL" in line and line.startswith("  ")]


# the spans each case fails, at typ and then at high; CD's thin return is in its series span too
@pytest.mark.parametrize("patch, failed", [("tail_strap_narrow", ["tail"] * 2),
                                           ("cd_return_thin", ["cd_return", "cd"] * 2)])
def test_planted_case_fails_the_span_check(tmp_path, patch, failed, capsys):
    rows = _planted_rows(tmp_path, capsys, patch, "gm_stage")
    assert [r.split()[0] for r in rows] == failed, rows


def test_planted_cf1_path_fails_the_series_span(tmp_path, capsys):
    """load_filter's pole caps on thin links (single TopVia1 and TopVia2 cuts): CF1's path fails
    by name at both corners, and CF2's with it, since the patch thins both; the loads and the
    common-mode caps pass."""
    rows = _planted_rows(tmp_path, capsys, "cf1_series_thin", "load_filter")
    assert [r.split()[0] for r in rows] == ["cf1", "cf2", "cf1", "cf2"], rows
    assert all(r.split()[1] == "series" for r in rows)
