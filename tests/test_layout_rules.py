import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pendant_ramp import layout_rules
from pendant_ramp.layout_rules import LayoutError

ROOT = Path(__file__).resolve().parents[1]

ORIENTATIONS = {
    "right": db.DTrans.R0,
    "left": db.DTrans.M90,
    "above": db.DTrans.R90,
    "below": db.DTrans.R270,
}


def n_plus(x0, y0, x1, y1):
    return [("Activ", (x0, y0, x1, y1))]


def tie(x0, y0, x1, y1, contact=True):
    shapes = [("Activ", (x0, y0, x1, y1)), ("pSD", (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))]
    if contact:
        xc, yc = 0.5 * (x0 + x1), 0.5 * (y0 + y1)
        shapes.append(("Cont", (xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)))
    return shapes


def write_gds(path, shapes, transform=db.DTrans.R0, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, box in shapes:
        cell.shapes(layout.layer(*layout_rules.LAYERS[name])).insert(db.DBox(*box).transformed(db.DTrans(transform)))
    layout.write(str(path))
    return path


def distance(path):
    return layout_rules.tie_distance(*layout_rules.read_top(path))[0]


def places(path):
    return layout_rules.wide_space_places(*layout_rules.read_top(path))


# layer table against the kit

def test_layers_match_the_kit():
    lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    pairs = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)</source>", lyp.read_text()))
    for name, (number, datatype) in layout_rules.LAYERS.items():
        kit_name = name if "." in name else name + ".drawing"
        assert pairs[kit_name] == f"{number}/{datatype}", name


# tie distance

@pytest.mark.parametrize("gap, expected", [(18.0, 19.0), (20.0, 21.0)])
def test_tie_distance_known_answer(tmp_path, gap, expected):
    path = write_gds(tmp_path / "a.gds", n_plus(0, 0, 1, 1) + tie(1 + gap, 0, 2 + gap, 1))
    assert distance(path) == pytest.approx(expected, abs=0.01)


def test_tie_distance_is_euclidean(tmp_path):
    path = write_gds(tmp_path / "a.gds", n_plus(0, 0, 1, 1) + tie(14, 14, 15, 15))
    assert distance(path) == pytest.approx(14 * math.sqrt(2), abs=0.01)


@pytest.mark.parametrize("length, expected", [(36.0, 19.0), (40.0, 21.0)])
def test_tie_distance_inside_a_strip_tied_at_both_ends(tmp_path, length, expected):
    path = write_gds(tmp_path / "a.gds", n_plus(0, 0, length, 1) + tie(-2, 0, -1, 1) + tie(length + 1, 0, length + 2, 1))
    assert distance(path) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("side", ORIENTATIONS)
def test_tie_distance_takes_the_worst_area_on_either_side(tmp_path, side):
    shapes = tie(0, 0, 1, 1) + n_plus(-19, 0, -18, 1) + n_plus(13, 0, 14, 1)
    path = write_gds(tmp_path / "a.gds", shapes, ORIENTATIONS[side])
    assert distance(path) == pytest.approx(19.0, abs=0.01)


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = n_plus(0, 0, 1, 1) + tie(3, 0, 4, 1, contact=False) + tie(19, 0, 20, 1)
    assert distance(write_gds(tmp_path / "a.gds", shapes)) == pytest.approx(19.0, abs=0.01)


def test_p_plus_in_nwell_does_not_count(tmp_path):
    shapes = n_plus(0, 0, 1, 1) + tie(3, 0, 4, 1) + [("NWell", (2, -1, 5, 2))] + tie(19, 0, 20, 1)
    assert distance(write_gds(tmp_path / "a.gds", shapes)) == pytest.approx(19.0, abs=0.01)


def test_n_plus_in_nwell_is_not_measured(tmp_path):
    shapes = n_plus(0, 0, 1, 1) + tie(5, 0, 6, 1) + n_plus(60, 0, 61, 1) + [("NWell", (59, -1, 62, 2))]
    assert distance(write_gds(tmp_path / "a.gds", shapes)) == pytest.approx(5.0, abs=0.01)


def test_tie_in_a_subcell_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    ring = layout.create_cell("ring")
    for name, box in n_plus(0, 0, 1, 1):
        top.shapes(layout.layer(*layout_rules.LAYERS[name])).insert(db.DBox(*box))
    for name, box in tie(0, 0, 1, 1):
        ring.shapes(layout.layer(*layout_rules.LAYERS[name])).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(db.DVector(19, 0))))
    path = tmp_path / "a.gds"
    layout.write(str(path))
    assert distance(path) == pytest.approx(19.0, abs=0.01)


# wide-line spacing

def metal2_pair(space, run=3.0, width=1.0):
    return [("Metal2", (0, 0, width, 5)), ("Metal2", (width + space, 1, width + space + 0.2, 1 + run))]


@pytest.mark.parametrize("side", ORIENTATIONS)
@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_metal2_space_beside_a_wide_line(tmp_path, side, space, expected):
    path = write_gds(tmp_path / "a.gds", metal2_pair(space), ORIENTATIONS[side])
    assert len(places(path)) == expected


@pytest.mark.parametrize("run, expected", [(0.99, 0), (1.01, 1)])
def test_parallel_run_threshold(tmp_path, run, expected):
    assert len(places(write_gds(tmp_path / "a.gds", metal2_pair(0.23, run=run)))) == expected


@pytest.mark.parametrize("width, expected", [(0.39, 0), (0.40, 1)])
def test_metal2_width_threshold(tmp_path, width, expected):
    assert len(places(write_gds(tmp_path / "a.gds", metal2_pair(0.23, width=width)))) == expected


@pytest.mark.parametrize("layer", ["Metal3", "Metal4", "Metal5"])
def test_upper_metals_follow_metal2(tmp_path, layer):
    shapes = [(layer, box) for _, box in metal2_pair(0.23)]
    found = places(write_gds(tmp_path / "a.gds", shapes))
    assert [name for name, _ in found] == [layer]


@pytest.mark.parametrize("width, space, expected", [(0.31, 0.21, 1), (0.31, 0.23, 0), (0.30, 0.21, 0)])
def test_metal1_wide_space(tmp_path, width, space, expected):
    shapes = [("Metal1", box) for _, box in metal2_pair(space, width=width)]
    assert len(places(write_gds(tmp_path / "a.gds", shapes))) == expected


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
@pytest.mark.parametrize("width, run, space, expected", [
    (11, 11, 0.5, 1),
    (11, 11, 0.65, 0),
    (11, 9, 0.5, 0),
    (9.9, 11, 0.5, 0),
])
def test_ten_micron_rule(tmp_path, layer, width, run, space, expected):
    shapes = [(layer, (0, 0, width, 12)), (layer, (width + space, 0.5, width + space + 0.5, 0.5 + run))]
    assert len(places(write_gds(tmp_path / "a.gds", shapes))) == expected


@pytest.mark.parametrize("width, run, space, expected", [
    (6, 55, 4.9, 1),
    (6, 55, 5.1, 0),
    (6, 45, 4.9, 0),
    (4.9, 55, 4.9, 0),
])
def test_topmetal2_wide_space(tmp_path, width, run, space, expected):
    shapes = [("TopMetal2", (0, 0, width, 60)), ("TopMetal2", (width + space, 2, width + space + 2, 2 + run))]
    assert len(places(write_gds(tmp_path / "a.gds", shapes))) == expected


def test_space_between_two_wide_lines_counts_once(tmp_path):
    shapes = [("Metal2", (0, 0, 1, 5)), ("Metal2", (1.23, 0, 2.23, 5))]
    assert len(places(write_gds(tmp_path / "a.gds", shapes))) == 1


def test_space_short_of_both_rules_counts_once(tmp_path):
    shapes = [("Metal2", (0, 0, 11, 12)), ("Metal2", (11.2, 0, 22.2, 12))]
    assert len(places(write_gds(tmp_path / "a.gds", shapes))) == 1


def test_neighbours_on_both_sides_count_twice(tmp_path):
    shapes = metal2_pair(0.23) + [("Metal2", (-0.43, 1, -0.23, 4))]
    assert len(places(write_gds(tmp_path / "a.gds", shapes))) == 2


def test_slot_in_a_wide_plate_counts(tmp_path):
    plate = db.Region(db.DBox(0, 0, 3, 5).to_itype(0.001)) - db.Region(db.DBox(1, 1, 1.2, 4).to_itype(0.001))
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(*layout_rules.LAYERS["Metal2"])).insert(plate)
    path = tmp_path / "a.gds"
    layout.write(str(path))
    assert len(places(path)) == 1


def test_narrow_arm_of_a_wide_plate_is_no_space(tmp_path):
    shapes = [("Metal2", (0, 0, 3, 5)), ("Metal2", (3, 2, 8, 2.2)), ("Metal2", (3, 2.2, 3.2, 4))]
    assert len(places(write_gds(tmp_path / "a.gds", shapes))) == 0


def test_line_behind_a_short_neighbour_counts_once(tmp_path):
    shapes = metal2_pair(0.01) + [("Metal2", (1.22, 1, 1.42, 4))]
    assert len(places(write_gds(tmp_path / "a.gds", shapes))) == 1


# inputs that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutError):
        layout_rules.measure(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout")
    with pytest.raises(LayoutError):
        layout_rules.measure(path)


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "a.gds"
    db.Layout().write(str(path))
    with pytest.raises(LayoutError):
        layout_rules.measure(path)


def test_two_top_cells_fail_unless_one_is_named(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for top in ("first", "second"):
        cell = layout.create_cell(top)
        for name, box in n_plus(0, 0, 1, 1) + tie(5, 0, 6, 1) + metal2_pair(0.3):
            cell.shapes(layout.layer(*layout_rules.LAYERS[name])).insert(db.DBox(*box))
    path = tmp_path / "a.gds"
    layout.write(str(path))
    with pytest.raises(LayoutError):
        layout_rules.measure(path)
    assert layout_rules.measure(path, "second")["tie_distance_um"] == pytest.approx(5.0, abs=0.01)


def test_layout_without_such_layers_fails(tmp_path):
    path = write_gds(tmp_path / "a.gds", [("Metal2", (0, 0, 1, 5))])
    with pytest.raises(LayoutError):
        layout_rules.measure(path)


def test_n_plus_without_tie_fails(tmp_path):
    path = write_gds(tmp_path / "a.gds", n_plus(0, 0, 1, 1) + tie(5, 0, 6, 1, contact=False) + metal2_pair(0.3))
    with pytest.raises(LayoutError):
        layout_rules.measure(path)


def test_tie_without_n_plus_fails(tmp_path):
    path = write_gds(tmp_path / "a.gds", tie(5, 0, 6, 1) + metal2_pair(0.3))
    with pytest.raises(LayoutError):
        layout_rules.measure(path)


def test_layout_without_metal_fails(tmp_path):
    path = write_gds(tmp_path / "a.gds", n_plus(0, 0, 1, 1) + tie(5, 0, 6, 1))
    with pytest.raises(LayoutError):
        layout_rules.measure(path)


# the bench command

def run_bench(*arguments):
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    return subprocess.run([sys.executable, "benches/layout_rules.py", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_bench_prints_both_figures(tmp_path):
    path = write_gds(tmp_path / "a.gds", n_plus(0, 0, 1, 1) + tie(19, 0, 20, 1) + metal2_pair(0.23))
    result = run_bench(path)
    assert result.returncode == 0, result.stderr
    assert "tie_distance_um = 19.000" in result.stdout.splitlines()
    assert "wide_space_violations = 1" in result.stdout.splitlines()


def test_bench_checks_the_netlist(tmp_path):
    path = write_gds(tmp_path / "a.gds", n_plus(0, 0, 1, 1) + tie(19, 0, 20, 1) + metal2_pair(0.3), top="core")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT core vdda vssa\n.ends\n")
    assert run_bench(path, "--netlist", netlist).returncode == 0
    netlist.write_text("* extracted\n.subckt core_other vdda vssa\n.ends\n")
    assert run_bench(path, "--netlist", netlist).returncode != 0
    assert run_bench(path, "--netlist", tmp_path / "none.spice").returncode != 0


@pytest.mark.parametrize("content", [None, b"garbled", "metal only"])
def test_bench_fails_without_figures(tmp_path, content):
    path = tmp_path / "a.gds"
    if content == "metal only":
        write_gds(path, [("Metal2", (0, 0, 1, 5))])
    elif content is not None:
        path.write_bytes(content)
    result = run_bench(path)
    assert result.returncode != 0
    assert " = " not in result.stdout
