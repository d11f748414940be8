import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# writes one GDS file for each named layout: {"name": {"layer/datatype": [[x1, y1, x2, y2] in um]}}
BUILD = """
import json, sys
import klayout.db as db
folder, layouts = sys.argv[1], json.loads(sys.argv[2])
for name, layers in layouts.items():
    layout = db.Layout()
    layout.dbu = 0.001
    if layers is not None:
        cell = layout.create_cell("top")
        for layer, boxes in layers.items():
            index = layout.layer(*map(int, layer.split("/")))
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
    layout.write(f"{folder}/{name}.gds")
"""

ACTIV, PSD, NWELL = "1/0", "14/0", "31/0"
TIE = [0, 0, 2, 2]
METAL1, METAL2_TO_5 = "8/0", {"Metal2": "10/0", "Metal3": "30/0", "Metal4": "50/0", "Metal5": "67/0"}


def latch_up(nplus, ties=(TIE,)):
    return {ACTIV: list(nplus) + list(ties), PSD: list(ties)}


LAYOUTS = {
    # the far corner (22, 20) of the N+ box lies sqrt(20^2 + 18^2) from the tie's corner (2, 2)
    "lub_far": latch_up([[10, 10, 22, 20]]),
    # the far corner (10, 0) lies 8 um from the tie; an N+ box inside an n-well is no N+ part
    "lub_clean": {**latch_up([[4, 0, 10, 2], [40, 0, 42, 2]]), NWELL: [[39, -1, 43, 3]]},
    # 23 um beside 12 um from the tie, then the same two swapped in place and in the file's order
    "lub_left_far": latch_up([[-23, 0, -10, 2], [10, 0, 14, 2]]),
    "lub_right_far": latch_up([[10, 0, 25, 2], [-12, 0, -10, 2]]),
    # the farthest point is no corner but (15, 7) on the top edge, halfway between two ties
    "lub_between": latch_up([[4, 6, 26, 7]], [[-2, 0, 0, 2], [30, 0, 32, 2]]),
    # the same 25.495 um from two ties 50 um apart, and a corner 30 um above a third tie
    "lub_two_kinds": latch_up([[4, 6, 46, 7], [0, 130, 2, 132]], [[-2, 0, 0, 2], [50, 0, 52, 2], [0, 100, 2, 102]]),
    # a 0.16 um line 0.2 um from a 0.5 um wide one over 3 um, and the same with a 0.9 um run
    "m1_wide": {METAL1: [[0, 0, 5, 0.5], [1, 0.7, 4, 0.86]]},
    "m1_short_run": {METAL1: [[0, 0, 5, 0.5], [1, 0.7, 1.9, 0.86]]},
    # two 0.3 um lines (not wider than 0.3 um) 0.2 um apart over 5 um
    "m1_narrow": {METAL1: [[0, 0, 5, 0.3], [0, 0.5, 5, 0.8]]},
    # two wide lines facing each other 0.2 um apart: one spacing, counted once
    "m1_two_wide": {METAL1: [[0, 0, 5, 0.5], [0, 0.7, 5, 1.2]]},
    # a 0.16 um line 0.3 um from a wide one: within the rule
    "m1_clean": {METAL1: [[0, 0, 5, 0.5], [1, 0.8, 4, 0.96]]},
    # a 2 um TopMetal2 line 4 um from a 6 um wide one over 60 um
    "tm2_wide": {"134/0": [[0, 0, 60, 6], [0, 10, 60, 12]]},
    "no_cell": None,
    "empty_cell": {},
}
for _name, _layer in METAL2_TO_5.items():
    # 0.23 um beside a 0.5 um wide line, and between two 0.39 um lines
    LAYOUTS[f"{_name}_wide"] = {_layer: [[0, 0, 5, 0.5], [1, 0.73, 4, 0.93]]}
    LAYOUTS[f"{_name}_narrow"] = {_layer: [[0, 0, 5, 0.39], [0, 0.62, 5, 1.01]]}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    built = subprocess.run([KLAYOUT_PYTHON, "-c", BUILD, str(folder), json.dumps(LAYOUTS)],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stderr
    return lambda name: folder / f"{name}.gds"


def run(path, *options):
    return subprocess.run([KLAYOUT_PYTHON, str(SCRIPT), str(path), *options], capture_output=True, text=True,
                          timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)
    return {name: float(value) for name, value in found}


def test_known_latch_up_violation(gds):
    result = run(gds("lub_far"))
    found = figures(result)
    assert found["lub_worst_um"] == pytest.approx(math.hypot(20, 18), abs=1e-3)
    assert found["lub_violations"] == 1
    assert "(22.000, 20.000)" in result.stdout


def test_clean_layout_passes(gds):
    found = figures(run(gds("lub_clean")))
    assert found["lub_worst_um"] == pytest.approx(8.0, abs=1e-3)
    assert found["lub_violations"] == 0
    assert found["wide_space_violations"] == 0
    assert "wide_space_min_um" not in found


@pytest.mark.parametrize("name", ["lub_left_far", "lub_right_far"])
def test_worst_of_two_parts_in_either_order(gds, name):
    found = figures(run(gds(name)))
    assert found["lub_worst_um"] == pytest.approx(23.0, abs=1e-3)
    assert found["lub_violations"] == 1


def test_farthest_point_between_two_ties(gds):
    found = figures(run(gds("lub_between")))
    assert found["lub_worst_um"] == pytest.approx(math.hypot(15, 5), abs=1e-3)
    assert found["lub_violations"] == 0


def test_each_part_beyond_lub_measured(gds):
    result = run(gds("lub_two_kinds"))
    found = figures(result)
    assert found["lub_worst_um"] == pytest.approx(30.0, abs=1e-3)
    assert found["lub_violations"] == 2
    assert f"reaches {math.hypot(25, 5):.3f} um" in result.stdout


def test_metal1_wide_spacing_violation(gds):
    result = run(gds("m1_wide"))
    found = figures(result)
    assert found["wide_space_violations"] == 1
    assert found["wide_space_min_um"] == pytest.approx(0.2, abs=1e-6)
    assert "M1.e: Metal1 spacing 0.200 um" in result.stdout


@pytest.mark.parametrize("name", sorted(METAL2_TO_5))
def test_upper_metal_wide_spacing_violation(gds, name):
    result = run(gds(f"{name}_wide"))
    found = figures(result)
    assert found["wide_space_violations"] == 1
    assert found["wide_space_min_um"] == pytest.approx(0.23, abs=1e-6)
    assert f"{name} spacing 0.230 um" in result.stdout


def test_topmetal2_wide_spacing_violation(gds):
    result = run(gds("tm2_wide"))
    found = figures(result)
    assert found["wide_space_violations"] == 1
    assert found["wide_space_min_um"] == pytest.approx(4.0, abs=1e-6)
    assert "TM2.bR: TopMetal2 spacing 4.000 um" in result.stdout


@pytest.mark.parametrize("name", ["m1_narrow"] + [f"{layer}_narrow" for layer in sorted(METAL2_TO_5)])
def test_narrow_lines_at_the_same_spacing_pass(gds, name):
    found = figures(run(gds(name)))
    assert found["wide_space_violations"] == 0
    assert "wide_space_min_um" not in found


def test_short_parallel_run_passes(gds):
    found = figures(run(gds("m1_short_run")))
    assert found["wide_space_violations"] == 0


def test_two_wide_lines_counted_once(gds):
    found = figures(run(gds("m1_two_wide")))
    assert found["wide_space_violations"] == 1
    assert found["wide_space_min_um"] == pytest.approx(0.2, abs=1e-6)


def test_wide_line_with_a_legal_neighbour(gds):
    found = figures(run(gds("m1_clean")))
    assert found["wide_space_violations"] == 0
    assert found["wide_space_min_um"] == pytest.approx(0.3, abs=1e-6)


def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "absent.gds" in result.stderr
    assert " = " not in result.stdout


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    result = run(path)
    assert result.returncode != 0
    assert result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("name", ["no_cell", "empty_cell"])
def test_layout_without_shapes_fails(gds, name):
    result = run(gds(name))
    assert result.returncode != 0
    assert result.stderr
    assert " = " not in result.stdout


def test_cell_named_by_the_netlist(gds, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* extracted\n.subckt top A B\n.ends\n")
    found = figures(run(gds("lub_far"), "--netlist", str(netlist)))
    assert found["lub_violations"] == 1
    netlist.write_text("* extracted\n.subckt other A B\n.ends\n")
    assert run(gds("lub_far"), "--netlist", str(netlist)).returncode != 0


def test_netlist_without_a_subcircuit_fails(gds, tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    result = run(gds("lub_far"), "--netlist", str(netlist))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert run(gds("lub_far"), "--netlist", str(tmp_path / "absent.spice")).returncode != 0
