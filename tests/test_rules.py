# ---------------------------------------------------------------------------
# test_rules.py: own rule counts on small drawn GDS
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cobalt_trip import rules
from conftest import ROOT

LAYERS = dict(rules.LAYERS, TopMetal1=(126, 0), Label1=(8, 25))
UPPER  = ("Metal2", "Metal3", "Metal4", "Metal5")

# a P+ tie and a Metal1 box far from every case, so that each case has both layers
BASE = {"Activ": [(-200, -200, -199, -199)], "pSD": [(-200.1, -200.1, -198.9, -198.9)],
        "Metal1": [(-200, -200, -199, -199)]}


def draw(path, shapes, top="block", child=None, offset=(0, 0)):
    """GDS with shapes {layer: [(left, bottom, right, top) um]} in the top cell, and
    child shapes in one instance of a subcell placed at offset."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)

    def fill(target, table):
        for name, boxes in table.items():
            index = layout.layer(*LAYERS[name])
            for box in boxes:
                target.shapes(index).insert(db.DBox(*box))

    fill(cell, shapes)
    if child:
        sub = layout.create_cell(f"{top}_part")
        fill(sub, child)
        cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(path))
    return path


def with_base(shapes):
    merged = {name: list(boxes) for name, boxes in BASE.items()}
    for name, boxes in shapes.items():
        merged.setdefault(name, []).extend(boxes)
    return merged


@pytest.fixture(autouse=True)
def outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


def run(capsys, *paths):
    status = rules.main(["rules", *map(str, paths)])
    captured = capsys.readouterr()
    counts, notes = {}, []
    for line in captured.out.splitlines():
        if line.startswith("note: "):
            notes.append(line)
            continue
        name, value = line.split(" = ")
        counts[name] = int(value)
    return status, counts, notes, captured.err


def counts_of(tmp_path, capsys, shapes, **options):
    status, counts, _, _ = run(capsys, draw(tmp_path / "case.gds", with_base(shapes), **options))
    assert status == 0
    return counts


def only(counts, rule, value, block="block"):
    """rule counts value and every other rule of the block counts 0."""
    expected = {f"{name}_{block}": 0 for name in rules.RULE_NAMES}
    expected[f"{rule}_{block}"] = value
    assert counts == expected


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

NPLUS = {"Activ": [(0, 0, 1, 1)]}


def tie(left, bottom, size=1.0):
    return {"Activ": [(left, bottom, left + size, bottom + size)],
            "pSD": [(left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1)]}


def join(*tables):
    merged = {}
    for table in tables:
        for name, boxes in table.items():
            merged.setdefault(name, []).extend(boxes)
    return merged


def lu_count(tmp_path, capsys, shapes, **options):
    path = draw(tmp_path / "case.gds", with_base(shapes), **options)
    status, counts, _, _ = run(capsys, path)
    assert status == 0
    only(counts, "lu_b", counts["lu_b_block"])
    return counts["lu_b_block"]


# gap is the distance from the far edge of the N+ area to the tie
@pytest.mark.parametrize("gap, count", [(19.0, 0), (21.0, 1)])
@pytest.mark.parametrize("side", ["right", "left"])
def test_lu_b_tie_beside_nplus(tmp_path, capsys, gap, count, side):
    left = gap if side == "right" else -gap
    assert lu_count(tmp_path, capsys, join(NPLUS, tie(left, 0))) == count


@pytest.mark.parametrize("step, count", [(14.0, 0), (15.0, 1)])
def test_lu_b_distance_is_euclidean(tmp_path, capsys, step, count):
    # far corner to tie 19.8 um and 21.2 um, both under 20 um on either axis
    assert lu_count(tmp_path, capsys, join(NPLUS, tie(step, step))) == count


@pytest.mark.parametrize("length, count", [(18.0, 0), (30.0, 1)])
def test_lu_b_counts_the_far_part_of_a_long_area(tmp_path, capsys, length, count):
    shapes = join({"Activ": [(0, 0, length, 1)]}, tie(-2, 0))
    assert lu_count(tmp_path, capsys, shapes) == count


@pytest.mark.parametrize("order", [0, 1])
def test_lu_b_near_and_far_areas_in_both_orders(tmp_path, capsys, order):
    near, far = (0, 0, 1, 1), (50, 0, 51, 1)
    areas = [near, far] if order == 0 else [far, near]
    shapes = join({"Activ": areas}, tie(5, 0))
    assert lu_count(tmp_path, capsys, shapes) == 1


def test_lu_b_counts_each_far_area(tmp_path, capsys):
    shapes = join({"Activ": [(0, 0, 1, 1), (30, 0, 31, 1), (0, 30, 1, 31)]}, tie(-60, -60))
    assert lu_count(tmp_path, capsys, shapes) == 3


def test_lu_b_nplus_inside_nwell_is_not_counted(tmp_path, capsys):
    shapes = join(NPLUS, {"NWell": [(-1, -1, 2, 2)]})
    assert lu_count(tmp_path, capsys, shapes) == 0
    assert lu_count(tmp_path, capsys, NPLUS) == 1


def test_lu_b_pplus_inside_nwell_is_no_tie(tmp_path, capsys):
    shapes = join(NPLUS, tie(5, 0), {"NWell": [(4, -1, 7, 2)]})
    assert lu_count(tmp_path, capsys, shapes) == 1


@pytest.mark.parametrize("layer", ["nSD_block", "PWell_block"])
def test_lu_b_blocked_activ_is_not_counted(tmp_path, capsys, layer):
    assert lu_count(tmp_path, capsys, join(NPLUS, {layer: [(-0.1, -0.1, 1.1, 1.1)]})) == 0


@pytest.mark.parametrize("gap, count", [(19.0, 0), (21.0, 1)])
def test_lu_b_tie_in_a_subcell(tmp_path, capsys, gap, count):
    assert lu_count(tmp_path, capsys, NPLUS, child=tie(0, 0), offset=(gap, 0)) == count


def test_lu_b_kit_npn13g2_alone_is_clean(tmp_path, capsys):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
    source = db.Layout()
    source.read(str(kit))
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell("block")
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(source.cell("npn13G2"))
    top.insert(db.CellInstArray(npn.cell_index(), db.Trans()))
    path = tmp_path / "npn.gds"
    layout.write(str(path))

    status, counts, _, _ = run(capsys, path)
    assert status == 0
    only(counts, "lu_b", 0)

    # the same npn13G2 with its pSD removed is N+ everywhere and has no tie
    layout.clear_layer(layout.layer(14, 0))
    layout.write(str(path))
    status, counts, _, _ = run(capsys, path)
    assert status == 0 and counts["lu_b_block"] == 2


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

def beside(layer, width, space, run, side="right", thin=0.2, length=2.0):
    """A line of width and length beside one thin line at space, overlapping by run."""
    line = (0, 0, width, length)
    if side == "right":
        other = (width + space, 0, width + space + thin, run)
    else:
        other = (-space - thin, 0, -space, run)
    return {layer: [line, other]}


@pytest.mark.parametrize("space, count", [(0.23, 0), (0.21, 1)])
@pytest.mark.parametrize("side", ["right", "left"])
def test_metal1_beside_a_wide_line(tmp_path, capsys, space, count, side):
    only(counts_of(tmp_path, capsys, beside("Metal1", 0.35, space, 2.0, side)), "m1_wide_space", count)


@pytest.mark.parametrize("width, count", [(0.25, 0), (0.30, 0), (0.31, 1)])
def test_metal1_line_width_threshold(tmp_path, capsys, width, count):
    only(counts_of(tmp_path, capsys, beside("Metal1", width, 0.21, 2.0)), "m1_wide_space", count)


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_metal1_parallel_run_threshold(tmp_path, capsys, run, count):
    only(counts_of(tmp_path, capsys, beside("Metal1", 0.35, 0.21, run)), "m1_wide_space", count)


def test_metal1_run_is_the_overlap_of_the_lines(tmp_path, capsys):
    # a 2 um line shifted by 1.1 um faces the wide line over 0.9 um
    shapes = {"Metal1": [(0, 0, 0.35, 2), (0.56, 1.1, 0.76, 3.1)]}
    only(counts_of(tmp_path, capsys, shapes), "m1_wide_space", 0)
    shapes = {"Metal1": [(0, 0, 0.35, 2), (0.56, 0.9, 0.76, 2.9)]}
    only(counts_of(tmp_path, capsys, shapes), "m1_wide_space", 1)


def test_metal1_two_wide_lines_count_once(tmp_path, capsys):
    shapes = {"Metal1": [(0, 0, 0.35, 2), (0.56, 0, 0.91, 2)]}
    only(counts_of(tmp_path, capsys, shapes), "m1_wide_space", 1)


@pytest.mark.parametrize("order", [0, 1])
def test_metal1_each_close_neighbour_counts(tmp_path, capsys, order):
    close, clear = (0.56, 0, 0.76, 2), (-0.43, 0, -0.23, 2)
    lines = [close, clear] if order == 0 else [clear, close]
    shapes = {"Metal1": [(0, 0, 0.35, 2), *lines]}
    only(counts_of(tmp_path, capsys, shapes), "m1_wide_space", 1)
    shapes = {"Metal1": [(0, 0, 0.35, 2), close, (-0.41, 0, -0.21, 2)]}
    only(counts_of(tmp_path, capsys, shapes), "m1_wide_space", 2)


def test_metal1_wide_line_in_a_subcell(tmp_path, capsys):
    child = {"Metal1": [(0, 0, 0.35, 2)]}
    shapes = {"Metal1": [(10.56, 0, 10.76, 2)]}
    status, counts, _, _ = run(capsys, draw(tmp_path / "case.gds", with_base(shapes),
                                            child=child, offset=(10, 0)))
    assert status == 0
    only(counts, "m1_wide_space", 1)


@pytest.mark.parametrize("layer", UPPER)
@pytest.mark.parametrize("space, count", [(0.25, 0), (0.23, 1)])
@pytest.mark.parametrize("side", ["right", "left"])
def test_upper_metal_beside_a_wide_line(tmp_path, capsys, layer, space, count, side):
    only(counts_of(tmp_path, capsys, beside(layer, 0.45, space, 2.0, side)), "mx_wide_space", count)


@pytest.mark.parametrize("width, count", [(0.35, 0), (0.39, 0), (0.40, 1)])
def test_upper_metal_line_width_threshold(tmp_path, capsys, width, count):
    only(counts_of(tmp_path, capsys, beside("Metal2", width, 0.23, 2.0)), "mx_wide_space", count)


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.1, 1)])
def test_upper_metal_parallel_run_threshold(tmp_path, capsys, run, count):
    only(counts_of(tmp_path, capsys, beside("Metal4", 0.45, 0.23, run)), "mx_wide_space", count)


def test_metal1_takes_its_own_space(tmp_path, capsys):
    # 0.23 um beside a 0.45 um line passes on Metal1 and fails on Metal2
    only(counts_of(tmp_path, capsys, beside("Metal1", 0.45, 0.23, 2.0)), "m1_wide_space", 0)
    only(counts_of(tmp_path, capsys, beside("Metal2", 0.45, 0.23, 2.0)), "mx_wide_space", 1)


def test_upper_metals_add_up(tmp_path, capsys):
    shapes = {**beside("Metal2", 0.45, 0.23, 2.0), **beside("Metal5", 0.45, 0.23, 2.0),
              **beside("Metal3", 0.45, 0.25, 2.0)}
    only(counts_of(tmp_path, capsys, shapes), "mx_wide_space", 2)


@pytest.mark.parametrize("layer", ("Metal1",) + UPPER)
@pytest.mark.parametrize("space, count", [(0.61, 0), (0.59, 1)])
@pytest.mark.parametrize("side", ["right", "left"])
def test_huge_line_space(tmp_path, capsys, layer, space, count, side):
    shapes = beside(layer, 12.0, space, 12.0, side, thin=0.3, length=12.0)
    only(counts_of(tmp_path, capsys, shapes), "m_huge_space", count)


@pytest.mark.parametrize("width, run, count", [(12.0, 9.0, 0), (9.0, 12.0, 0), (10.0, 12.0, 0),
                                               (10.1, 10.1, 1)])
def test_huge_line_thresholds(tmp_path, capsys, width, run, count):
    shapes = beside("Metal3", width, 0.59, run, thin=0.3, length=12.0)
    only(counts_of(tmp_path, capsys, shapes), "m_huge_space", count)


def test_huge_line_too_close_breaks_both_rules(tmp_path, capsys):
    counts = counts_of(tmp_path, capsys, beside("Metal1", 12.0, 0.21, 12.0, thin=0.3, length=12.0))
    assert counts["m1_wide_space_block"] == 1 and counts["m_huge_space_block"] == 1


@pytest.mark.parametrize("space, count", [(5.1, 0), (4.9, 1)])
@pytest.mark.parametrize("side", ["right", "left"])
def test_topmetal2_beside_a_wide_line(tmp_path, capsys, space, count, side):
    shapes = beside("TopMetal2", 6.0, space, 60.0, side, thin=2.0, length=60.0)
    only(counts_of(tmp_path, capsys, shapes), "tm2_wide_space", count)


@pytest.mark.parametrize("width, run, count", [(4.5, 60.0, 0), (5.0, 60.0, 0), (6.0, 45.0, 0),
                                               (6.0, 51.0, 1)])
def test_topmetal2_thresholds(tmp_path, capsys, width, run, count):
    shapes = beside("TopMetal2", width, 4.9, run, thin=2.0, length=60.0)
    only(counts_of(tmp_path, capsys, shapes), "tm2_wide_space", count)


def test_topmetal1_is_not_judged_as_topmetal2(tmp_path, capsys):
    shapes = beside("TopMetal1", 6.0, 4.9, 60.0, thin=2.0, length=60.0)
    only(counts_of(tmp_path, capsys, shapes), "tm2_wide_space", 0)


# ---------------------------------------------------------------------------
# Blocks, notes and output
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_clean_and_dirty_blocks_in_both_orders(tmp_path, capsys, order):
    clean = draw(tmp_path / "clean.gds", with_base(beside("Metal1", 0.35, 0.23, 2.0)), top="clean")
    dirty = draw(tmp_path / "dirty.gds", with_base(join(beside("Metal1", 0.35, 0.21, 2.0),
                                                        {"Activ": [(40, 0, 41, 1)]})), top="dirty")
    paths = [clean, dirty] if order == 0 else [dirty, clean]
    status, counts, _, _ = run(capsys, *paths)
    assert status == 0
    assert len(counts) == 2 * len(rules.RULE_NAMES)
    assert counts["m1_wide_space_clean"] == 0 and counts["lu_b_clean"] == 0
    assert counts["m1_wide_space_dirty"] == 1 and counts["lu_b_dirty"] == 1


def test_absent_upper_metals_are_noted(tmp_path, capsys):
    path = draw(tmp_path / "case.gds", with_base(beside("Metal2", 0.45, 0.23, 2.0)))
    status, counts, notes, _ = run(capsys, path)
    assert status == 0
    assert counts["tm2_wide_space_block"] == 0 and counts["mx_wide_space_block"] == 1
    assert "note: tm2_wide_space_block is 0 because block has no TopMetal2" in notes
    assert any(note.startswith("note: mx_wide_space_block covers Metal2;") for note in notes)
    assert not any("m1_wide_space" in note for note in notes)


def test_places_go_to_stderr(tmp_path, capsys):
    path = draw(tmp_path / "case.gds", with_base(beside("Metal1", 0.35, 0.21, 2.0)))
    status, _, _, errors = run(capsys, path)
    assert status == 0
    assert "m1_wide_space_block: Metal1 (0.350, 0.000) to (0.560, 2.000) um" in errors


def test_default_files_from_the_command_line(tmp_path):
    folder = tmp_path / "build" / "gds"
    folder.mkdir(parents=True)
    for name in rules.DRAWN:
        draw(folder / f"{name}.gds", with_base({}), top=name)
    result = subprocess.run([sys.executable, "-m", "cobalt_trip.rules"], cwd=tmp_path, text=True,
                            capture_output=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("note: ")]
    assert lines == [f"{rule}_{block} = 0" for block in rules.DRAWN for rule in rules.RULE_NAMES]


# ---------------------------------------------------------------------------
# Files that can't be judged
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, capsys):
    good = draw(tmp_path / "good.gds", with_base({}), top="good")
    status, counts, _, errors = run(capsys, good, tmp_path / "absent.gds")
    assert status != 0
    assert "absent.gds: no such file" in errors
    assert set(counts) == {f"{rule}_good" for rule in rules.RULE_NAMES}


def test_default_files_missing_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    status, counts, _, _ = run(capsys)
    assert status != 0 and not counts


def test_unreadable_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    status, counts, _, _ = run(capsys, path)
    assert status != 0 and not counts


def test_gds_without_a_top_cell_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    status, counts, _, errors = run(capsys, path)
    assert status != 0 and not counts
    assert "no top cell" in errors


def test_gds_with_two_top_cells_fails(tmp_path, capsys):
    path = draw(tmp_path / "two.gds", with_base({}))
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("stray")
    layout.write(str(path))
    status, counts, _, _ = run(capsys, path)
    assert status != 0 and not counts


@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_gds_without_a_needed_layer_fails(tmp_path, capsys, layer):
    shapes = with_base(beside("Metal2", 0.45, 0.23, 2.0))
    del shapes[layer]
    status, counts, _, errors = run(capsys, draw(tmp_path / "case.gds", shapes))
    assert status != 0 and not counts
    assert f"has no {layer}" in errors


def test_metal1_text_alone_is_no_metal1(tmp_path, capsys):
    shapes = with_base({})
    del shapes["Metal1"]
    shapes["Label1"] = [(0, 0, 1, 1)]
    path = draw(tmp_path / "case.gds", shapes)
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(8, 0)).insert(db.DText("VSS", db.DTrans(0.5, 0.5)))
    layout.write(str(path))
    status, counts, _, _ = run(capsys, path)
    assert status != 0 and not counts


def test_same_top_cell_twice_fails(tmp_path, capsys):
    first = draw(tmp_path / "first.gds", with_base({}), top="twin")
    second = draw(tmp_path / "second.gds", with_base({}), top="twin")
    status, _, _, errors = run(capsys, first, second)
    assert status != 0
    assert "already read" in errors


# ---------------------------------------------------------------------------
# Under signoff
# ---------------------------------------------------------------------------

def test_blocks_of_the_netlist_are_judged(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT Block A B\nr1 A B 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    status, counts, _, _ = run(capsys, draw(tmp_path / "case.gds", with_base({})))
    assert status == 0 and counts["lu_b_block"] == 0


def test_block_outside_the_netlist_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other A B\nr1 A B 1k\n.ends\n* .subckt block A B\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    good = draw(tmp_path / "other.gds", with_base({}), top="other")
    status, counts, _, errors = run(capsys, good, draw(tmp_path / "case.gds", with_base({})))
    assert status != 0
    assert "no subcircuit" in errors
    assert set(counts) == {f"{rule}_other" for rule in rules.RULE_NAMES}


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    status, counts, _, _ = run(capsys, draw(tmp_path / "case.gds", with_base({})))
    assert status != 0 and not counts
