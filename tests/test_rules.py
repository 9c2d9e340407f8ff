# Layout rule measurement tests

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
FIGURE = re.compile(r"^[a-z0-9_]+ = (-?[0-9]+(\.[0-9]+)?|no [A-Za-z0-9 .+]+)$")

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL2 = (10, 0)


def write_gds(path, shapes, cell="core4"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def tie(left, bottom, right, top, contact=True):
    shapes = [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]
    if contact:
        x, y = (left + right) / 2, (bottom + top) / 2
        shapes.append((CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)))
    return shapes


def farthest(area, box):
    left, bottom, right, top = box
    corners = [(x, y) for x in area[0::2] for y in area[1::2]]
    return max(math.hypot(max(left - x, 0, x - right), max(bottom - y, 0, y - top)) for x, y in corners)


def run_rules(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stderr.strip())
    print(result.stdout.strip())
    return result


def figures(path):
    result = run_rules(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines and all(FIGURE.match(line) for line in lines), result.stdout
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values[name] = value if value.startswith("no ") else float(value)
    return values


def assert_failed(result, text):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert text in result.stderr


TIE = (0, 0, 1, 1)


def test_distance_to_one_tie(tmp_path):
    area = (11, 0, 13, 2)
    values = figures(write_gds(tmp_path / "one.gds", tie(*TIE) + nplus(*area)))
    expected = math.hypot(12, 1)
    assert farthest(area, TIE) == pytest.approx(expected)
    assert values["lub_max_um"] == pytest.approx(expected, abs=0.003)
    assert values["lub_margin_um"] == pytest.approx(20 - expected, abs=0.003)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_worst_of_two_areas(tmp_path, order):
    near, far = (5, 0, 6, 1), (14, 3, 16, 4)
    areas = [near, far] if order == "near first" else [far, near]
    shapes = tie(*TIE) + nplus(*areas[0]) + nplus(*areas[1])
    values = figures(write_gds(tmp_path / "two.gds", shapes))
    assert values["lub_max_um"] == pytest.approx(farthest(far, TIE), abs=0.003)


def test_area_inside_nwell_is_ignored(tmp_path):
    near = (5, 0, 6, 1)
    shapes = tie(*TIE) + nplus(*near) + nplus(40, 0, 42, 1) + [(NWELL, (39, -1, 43, 2))]
    values = figures(write_gds(tmp_path / "well.gds", shapes))
    assert values["lub_max_um"] == pytest.approx(farthest(near, TIE), abs=0.003)


def test_uncontacted_pplus_is_not_a_tie(tmp_path):
    area = (10, 0, 11, 1)
    shapes = tie(*TIE) + nplus(*area) + tie(11.5, 0, 12.5, 1, contact=False)
    values = figures(write_gds(tmp_path / "floating.gds", shapes))
    assert values["lub_max_um"] == pytest.approx(farthest(area, TIE), abs=0.003)


def test_distance_inside_a_tie_ring(tmp_path):
    ring = [(0, 0, 22, 1), (0, 21, 22, 22), (0, 1, 1, 21), (21, 1, 22, 21)]
    shapes = [(ACTIV, box) for box in ring] + [(PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)) for x0, y0, x1, y1 in ring]
    shapes += nplus(9, 9, 13, 13)
    shapes += [(NWELL, (3, 3, 19, 19)), (CONT, (0.42, 0.42, 0.58, 0.58))] + nplus(2, 10, 2.5, 12)
    values = figures(write_gds(tmp_path / "ring.gds", shapes))
    assert values["lub_max_um"] == pytest.approx(1.5, abs=0.003)


def test_no_tie_fails(tmp_path):
    path = write_gds(tmp_path / "untied.gds", nplus(0, 0, 2, 1) + tie(5, 0, 6, 1, contact=False))
    assert_failed(run_rules(path), "no contacted p+ active")


def test_no_activ_fails(tmp_path):
    path = write_gds(tmp_path / "metal.gds", [(METAL2, (0, 0, 5, 0.5))])
    assert_failed(run_rules(path), "no Activ")


def test_wide_metal2_lines(tmp_path):
    shapes = tie(*TIE) + [(METAL2, (0, 5, 5, 5.5)), (METAL2, (0, 5.8, 5, 6.3))]
    values = figures(write_gds(tmp_path / "wide.gds", shapes))
    assert values["metal2_wide_space_um"] == pytest.approx(0.3)
    assert values["metal2_wide_rule_um"] == pytest.approx(0.24)
    assert values["metal2_wide_margin_um"] == pytest.approx(0.06)
    assert values["metal2_wide10_space_um"] == "no wide line"
    assert values["metal1_wide_space_um"] == "no wide line"
    assert values["topmetal2_wide_space_um"] == "no wide line"


def test_wide_metal2_short_run(tmp_path):
    shapes = tie(*TIE) + [(METAL2, (0, 5, 5, 5.5)), (METAL2, (4.2, 5.8, 9.2, 6.3))]
    values = figures(write_gds(tmp_path / "short.gds", shapes))
    assert values["metal2_wide_space_um"] == "no run above 1 um"
    assert values["metal2_wide_margin_um"] == "no run above 1 um"


def test_narrow_metal2_lines(tmp_path):
    shapes = tie(*TIE) + [(METAL2, (0, 5, 5, 5.39)), (METAL2, (0, 5.6, 5, 5.99))]
    values = figures(write_gds(tmp_path / "narrow.gds", shapes))
    assert values["metal2_wide_space_um"] == "no wide line"


def test_very_wide_metal2_lines(tmp_path):
    shapes = tie(*TIE) + [(METAL2, (0, 5, 15, 17)), (METAL2, (0, 17.7, 15, 29.7)), (METAL2, (0, 30, 5, 30.4))]
    values = figures(write_gds(tmp_path / "plates.gds", shapes))
    assert values["metal2_wide_space_um"] == pytest.approx(0.3)
    assert values["metal2_wide10_space_um"] == pytest.approx(0.7)
    assert values["metal2_wide10_margin_um"] == pytest.approx(0.1)


def test_missing_file_fails(tmp_path):
    assert_failed(run_rules(tmp_path / "absent.gds"), "no such file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_failed(run_rules(path), "cannot read")


def test_truncated_file_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", tie(*TIE) + nplus(5, 0, 6, 1))
    blob = path.read_bytes()
    path.write_bytes(blob[:len(blob) // 2])
    assert_failed(run_rules(path), "cannot read")


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "other.gds", tie(*TIE), cell="core")
    assert_failed(run_rules(path, "core4"), "no cell core4")
