import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rule_check.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# The tests' venv has no klayout module, so layouts are drawn and measured by
# an interpreter that has one, in a subprocess.
DRAW = """
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
cells = {name: layout.create_cell(name) for name in spec["cells"]}
for name, content in spec["cells"].items():
    for layer, datatype, x1, y1, x2, y2 in content.get("boxes", []):
        box = db.DBox(x1, y1, x2, y2)
        cells[name].shapes(layout.layer(layer, datatype)).insert(box)
    for child, x, y in content.get("refs", []):
        trans = db.DCplxTrans(1, 0, False, x, y)
        cells[name].insert(db.DCellInstArray(cells[child].cell_index(), trans))
layout.write(spec["path"])
"""


def klayout_python():
    candidates = [os.environ.get("PYTHON_EXE"), "python3", sys.executable]
    for candidate in candidates:
        if not candidate:
            continue
        try:
            probe = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
        except OSError:
            continue
        if probe.returncode == 0:
            return candidate
    return None


@pytest.fixture(scope="session")
def python():
    found = klayout_python()
    if found is None:
        pytest.fail("no Python with the klayout module ($PYTHON_EXE, python3)")
    return found


@pytest.fixture
def draw(python, tmp_path):
    def draw_cells(cells, name="case.gds"):
        path = tmp_path / name
        spec = {"path": str(path), "cells": cells}
        subprocess.run([python, "-c", DRAW], input=json.dumps(spec), text=True, check=True)
        return path

    def draw_top(*boxes):
        return draw_cells({"TOP": {"boxes": [list(layer) + list(box) for layer, box in boxes]}})

    draw_top.cells = draw_cells
    return draw_top


@pytest.fixture
def check(python):
    def run(path, *options):
        result = subprocess.run([python, str(SCRIPT), str(path), *options],
                                capture_output=True, text=True)
        if result.returncode != 0:
            return result
        figures = {}
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        result.figures = figures
        return result
    return run


def measured(check, path):
    result = check(path)
    assert result.returncode == 0, result.stderr
    return result.figures


# layout pieces
def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def metal1_dot():
    return [(METAL1, (-50, -50, -49.8, -49.8))]


def lines(layer, width, gap, run, shift=0.0):
    # two vertical lines side by side, the second one shifted up by shift
    return [(layer, (0, 0, width, run)), (layer, (width + gap, shift, 2 * width + gap, shift + run))]


def activ_dot():
    return tie(-60, -60, -59.7, -59.7)


# LU.b
@pytest.mark.parametrize("far, violations", [(15.0, 0), (19.9, 0), (20.1, 1), (25.0, 1)])
def test_lub_distance_in_line(draw, check, far, violations):
    gds = draw(*tie(-1, 0, 0, 1), *nplus(far - 1, 0, far, 1), *metal1_dot())
    figures = measured(check, gds)
    assert figures["lub_far_um"] == pytest.approx(far, abs=0.005)
    assert figures["lub_violations"] == violations


@pytest.mark.parametrize("dx, dy, violations", [(9, 12, 0), (15, 20, 1)])
def test_lub_distance_is_euclidean(draw, check, dx, dy, violations):
    gds = draw(*tie(-1, -1, 0, 0), *nplus(dx - 0.5, dy - 0.5, dx, dy), *metal1_dot())
    figures = measured(check, gds)
    assert figures["lub_far_um"] == pytest.approx(math.hypot(dx, dy), abs=0.005)
    assert figures["lub_violations"] == violations


def test_lub_long_area_fails_by_its_far_end(draw, check):
    gds = draw(*tie(-1, 0, 0, 1), *nplus(1, 0, 30, 1), *metal1_dot())
    figures = measured(check, gds)
    assert figures["lub_far_um"] == pytest.approx(30.0, abs=0.005)
    assert figures["lub_violations"] == 1


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_lub_takes_the_farthest_area(draw, check, order):
    near = nplus(4, 0, 5, 1)
    far = nplus(-19, 0, -18, 1)
    areas = near + far if order == "near first" else far + near
    gds = draw(*tie(-1, 0, 0, 1), *areas, *metal1_dot())
    figures = measured(check, gds)
    assert figures["lub_far_um"] == pytest.approx(18.0, abs=0.005)
    assert figures["lub_violations"] == 0


def test_lub_no_tie_fails(draw, check):
    gds = draw(*nplus(0, 0, 1, 1), *nplus(5, 0, 6, 1), *metal1_dot())
    figures = measured(check, gds)
    assert figures["lub_far_um"] == math.inf
    assert figures["lub_violations"] == 2


def test_lub_ignores_nplus_in_nwell(draw, check):
    gds = draw(*tie(-1, 0, 0, 1), *nplus(24, 0, 25, 1), (NWELL, (22, -2, 27, 3)), *metal1_dot())
    figures = measured(check, gds)
    assert figures["lub_far_um"] == 0
    assert figures["lub_violations"] == 0


@pytest.mark.parametrize("well", [NWELL, PWELL_BLOCK])
def test_lub_tie_in_well_does_not_count(draw, check, well):
    gds = draw(*tie(-1, 0, 0, 1), (well, (-2, -1, 1, 2)), *nplus(4, 0, 5, 1), *metal1_dot())
    figures = measured(check, gds)
    assert figures["lub_far_um"] == math.inf
    assert figures["lub_violations"] == 1


def test_lub_sees_ties_in_placed_cells(draw, check):
    cells = {
        "TIE": {"boxes": [list(layer) + list(box) for layer, box in tie(0, 0, 1, 1)]},
        "TOP": {"boxes": [list(layer) + list(box) for layer, box in nplus(30, 0, 31, 1) + metal1_dot()],
                "refs": [["TIE", -1, 0], ["TIE", 45, 0]]},
    }
    figures = measured(check, draw.cells(cells))
    assert figures["lub_far_um"] == pytest.approx(15.0, abs=0.005)
    assert figures["lub_violations"] == 0


# wide-metal spacing
@pytest.mark.parametrize("layer, width, gap, run, violations", [
    (METAL1, 0.5, 0.25, 2, 0),
    (METAL1, 0.5, 0.22, 2, 0),
    (METAL1, 0.5, 0.21, 2, 1),
    (METAL1, 0.5, 0.20, 2, 1),
    (METAL1, 0.5, 0.11, 2, 1),
    (METAL1, 0.2, 0.20, 2, 0),
    (METAL1, 0.3, 0.20, 2, 0),
    (METAL1, 0.5, 0.20, 0.9, 0),
    (METAL3, 0.5, 0.24, 2, 0),
    (METAL3, 0.5, 0.23, 2, 1),
    (METAL3, 0.5, 0.12, 2, 1),
    (METAL3, 0.39, 0.20, 2, 0),
    (METAL3, 0.2, 0.20, 2, 0),
    (METAL1, 12, 0.6, 12, 0),
    (METAL1, 12, 0.5, 12, 1),
    (METAL1, 12, 0.3, 12, 1),
    (METAL1, 12, 0.5, 9, 0),
    (METAL3, 12, 0.6, 12, 0),
    (METAL3, 12, 0.5, 12, 1),
    (TOPMETAL2, 6, 5.0, 60, 0),
    (TOPMETAL2, 6, 4.9, 60, 1),
    (TOPMETAL2, 6, 2.5, 60, 1),
    (TOPMETAL2, 6, 4.0, 45, 0),
    (TOPMETAL2, 5, 4.0, 60, 0),
])
def test_wide_spacing(draw, check, layer, width, gap, run, violations):
    shapes = lines(layer, width, gap, run)
    if layer != METAL1:
        shapes += metal1_dot()
    figures = measured(check, draw(*shapes, *activ_dot()))
    name = {METAL1: "metal1", METAL3: "metal3", TOPMETAL2: "topmetal2"}[layer]
    assert figures[f"{name}_wide_spacing_violations"] == violations
    assert figures["wide_spacing_violations"] == violations


def test_wide_spacing_beside_narrow_line(draw, check):
    shapes = [(METAL1, (0, 0, 0.16, 2)), (METAL1, (0.36, 0, 0.86, 2))]
    figures = measured(check, draw(*shapes, *activ_dot()))
    assert figures["wide_spacing_violations"] == 1


def test_wide_spacing_run_is_the_overlap(draw, check):
    # lines 3 um long that overlap by 0.8 um only
    figures = measured(check, draw(*lines(METAL1, 0.5, 0.2, 3, shift=2.2), *activ_dot()))
    assert figures["wide_spacing_violations"] == 0
    figures = measured(check, draw(*lines(METAL1, 0.5, 0.2, 3, shift=1.8), *activ_dot()))
    assert figures["wide_spacing_violations"] == 1


def test_wide_spacing_counts_each_gap(draw, check):
    shapes = lines(METAL1, 0.5, 0.2, 2) + [(METAL1, (1.4, 0, 1.9, 2))]
    shapes += [(METAL3, (0, 0, 0.5, 2)), (METAL3, (0.7, 0, 1.2, 2))]
    figures = measured(check, draw(*shapes, *activ_dot()))
    assert figures["metal1_wide_spacing_violations"] == 2
    assert figures["metal3_wide_spacing_violations"] == 1
    assert figures["wide_spacing_violations"] == 3


# the gate that CI uses
def test_strict_fails_on_either_rule(draw, check):
    far = draw(*tie(-1, 0, 0, 1), *nplus(24, 0, 25, 1), *metal1_dot())
    result = check(far, "--strict")
    assert result.returncode == 1 and "1 N+ areas" in result.stderr
    close = draw(*lines(METAL1, 0.5, 0.2, 2), *activ_dot())
    result = check(close, "--strict")
    assert result.returncode == 1 and "1 wide-metal spaces" in result.stderr


def test_strict_passes_a_clean_layout(draw, check):
    result = check(draw(*tie(-1, 0, 0, 1), *nplus(10, 0, 11, 1), *lines(METAL1, 0.5, 0.25, 2)), "--strict")
    assert result.returncode == 0, result.stderr
    assert result.figures["lub_violations"] == 0 and result.figures["wide_spacing_violations"] == 0


# inputs that cannot be measured
def test_missing_gds_fails(check, tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "absent.gds" in result.stderr


def test_garbage_gds_fails(check, tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = check(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_truncated_gds_fails(draw, check, tmp_path):
    whole = draw(*tie(-1, 0, 0, 1), *nplus(5, 0, 6, 1), *metal1_dot()).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = check(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_activ_fails(draw, check):
    result = check(draw(*lines(METAL1, 0.5, 0.25, 2)))
    assert result.returncode != 0
    assert "Activ" in result.stderr


def test_no_metal1_fails(draw, check):
    result = check(draw(*tie(-1, 0, 0, 1), *nplus(5, 0, 6, 1)))
    assert result.returncode != 0
    assert "Metal1" in result.stderr


def test_required_layer_missing_fails(draw, check):
    gds = draw(*tie(-1, 0, 0, 1), *metal1_dot())
    assert check(gds).returncode == 0
    result = check(gds, "--require", "Metal2")
    assert result.returncode != 0
    assert "Metal2" in result.stderr


def test_several_top_cells_need_top(draw, check):
    boxes = [list(layer) + list(box) for layer, box in tie(-1, 0, 0, 1) + nplus(25, 0, 26, 1) + metal1_dot()]
    cells = {"NEAR": {"boxes": boxes[:2] + boxes[3:]}, "FAR": {"boxes": boxes}}
    gds = draw.cells(cells)
    result = check(gds)
    assert result.returncode != 0
    assert "--top" in result.stderr
    assert check(gds, "--top", "NEAR").figures["lub_violations"] == 0
    assert check(gds, "--top", "FAR").figures["lub_violations"] == 1
    assert check(gds, "--top", "nocell").returncode != 0
