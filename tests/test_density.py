# Metal coverage tests

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import density  # noqa: E402


def write_cell(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_coverage_of_known_shares(tmp_path, capsys):
    print("density: a quarter of Metal4 and three quarters of TopMetal2, overlaps merged")
    path = write_cell(tmp_path / "block.gds", [
        ((1, 0), (0, 0, 10, 10)),
        ((50, 0), (0, 0, 5, 5)),
        ((50, 0), (2, 2, 5, 5)),
        ((134, 0), (0, 0, 10, 7.5)),
    ])
    assert density.main([str(path), "block"]) == 0
    out = capsys.readouterr().out
    assert "metal4_density_pct = 25.0  (outside 35 to 60 %)" in out
    assert "topmetal2_density_pct = 75.0  (outside 25 to 70 %)" in out
    assert "metal1_density_pct = 0.0" in out


def test_missing_cell_fails(tmp_path):
    print("density: a cell that is not in the file fails")
    path = write_cell(tmp_path / "block.gds", [((50, 0), (0, 0, 5, 5))])
    assert density.main([str(path), "core4"]) == 1


def test_missing_file_fails(tmp_path):
    print("density: a missing file fails")
    with pytest.raises(Exception):
        density.main([str(tmp_path / "none.gds"), "block"])
