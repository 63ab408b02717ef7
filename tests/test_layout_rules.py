import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest


ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"
LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def draw(path, shapes, child=None):
    """shapes: (layer, x1, y1, x2, y2) in um; child: (name, shapes, dx, dy) placed in the top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def paint(cell, items):
        for name, x1, y1, x2, y2 in items:
            index = layout.layer(*LAYERS[name])
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    paint(top, shapes)
    if child:
        name, items, dx, dy = child
        cell = layout.create_cell(name)
        paint(cell, items)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
    layout.write(str(path))
    return path


def run(path, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    for line in output.splitlines():
        if f" {name} " in line + " " and "=" in line:
            return line.split("=")[1].split()[0]
    raise AssertionError(f"{name} not printed:\n{output}")


# WIDE-METAL SPACING
@pytest.mark.parametrize("layer, width, gap, length, fails, rule", [
    ("Metal1", 0.5, 0.20, 5, True, "Metal1_wide0.3_run1_space0.22"),
    ("Metal1", 0.5, 0.23, 5, False, "Metal1_wide0.3_run1_space0.22"),
    ("Metal1", 0.25, 0.20, 5, False, "Metal1_wide0.3_run1_space0.22"),
    ("Metal1", 0.5, 0.20, 0.8, False, "Metal1_wide0.3_run1_space0.22"),
    ("Metal2", 0.5, 0.23, 5, True, "Metal2_wide0.39_run1_space0.24"),
    ("Metal2", 0.5, 0.25, 5, False, "Metal2_wide0.39_run1_space0.24"),
    ("Metal3", 12, 0.5, 20, True, "Metal3_wide10_run10_space0.6"),
    ("Metal3", 12, 0.7, 20, False, "Metal3_wide10_run10_space0.6"),
    ("TopMetal2", 6, 4, 60, True, "TopMetal2_wide5_run50_space5"),
    ("TopMetal2", 6, 5.5, 60, False, "TopMetal2_wide5_run50_space5"),
    ("TopMetal2", 6, 4, 40, False, "TopMetal2_wide5_run50_space5"),
])
def test_wide_metal_spacing(tmp_path, layer, width, gap, length, fails, rule):
    path = draw(tmp_path / "wide.gds", [(layer, 0, 0, length, width),
                                        (layer, 0, width + gap, length, 2 * width + gap)])
    code, output = run(path)
    assert (int(figure(output, rule)) > 0) == fails, output
    assert (code != 0) == fails, output


def test_narrow_line_beside_a_wide_one_counts_once_from_either_side(tmp_path):
    first = draw(tmp_path / "first.gds", [("Metal1", 0, 0, 5, 0.5), ("Metal1", 0, 0.7, 5, 0.9)])
    second = draw(tmp_path / "second.gds", [("Metal1", 0, 0, 5, 0.2), ("Metal1", 0, 0.4, 5, 0.9)])
    for path in (first, second):
        code, output = run(path)
        assert code != 0 and int(figure(output, "Metal1_wide0.3_run1_space0.22")) >= 1, output


# LU.B
@pytest.mark.parametrize("distance, contacted, fails", [(15, True, False), (25, True, True), (15, False, True)])
def test_latchup_tie_distance(tmp_path, distance, contacted, fails):
    shapes = [("Activ", 0, 0, 2, 2), ("Activ", 2 + distance, 0, 4 + distance, 2), ("pSD", 1.8 + distance, -0.2, 4.2 + distance, 2.2)]
    if contacted:
        shapes.append(("Cont", 2.8 + distance, 0.8, 3.0 + distance, 1.0))
    code, output = run(draw(tmp_path / "latchup.gds", shapes))
    assert (float(figure(output, "LU.b")) > 0) == fails, output
    assert (code != 0) == fails


def test_nplus_inside_a_well_needs_no_substrate_tie(tmp_path):
    code, output = run(draw(tmp_path / "well.gds", [("Activ", 0, 0, 2, 2), ("NWell", -1, -1, 3, 3)]))
    assert code == 0 and float(figure(output, "LU.b")) == 0, output


# GUARD-RING DISTANCE
@pytest.mark.parametrize("gap, limit, fails", [(12, 15, True), (16, 15, False)])
def test_guard_distance_from_the_placed_drain(tmp_path, gap, limit, fails):
    child = ("drain", [("Activ", 0, 0, 5, 2), ("Activ", 0, -6, 5, -4), ("pSD", -0.2, -6.2, 5.2, -3.8),
                       ("Cont", 1, -5.1, 1.2, -4.9)], 100, 100)
    path = draw(tmp_path / "guard.gds", [("NWell", 105 + gap, 90, 130, 110)], child)
    code, output = run(path, "--guard", f"drain:{limit}")
    assert float(figure(output, "guard_drain_um")) == pytest.approx(gap, abs=0.01)
    assert (code != 0) == fails, output


def test_guard_check_fails_when_the_cell_is_not_placed(tmp_path):
    code, output = run(draw(tmp_path / "none.gds", [("Activ", 0, 0, 2, 2)]), "--guard", "drain:15")
    assert code != 0 and ("not placed" in output or "no cell" in output)


def test_guard_check_fails_without_a_guard_ring(tmp_path):
    child = ("drain", [("Activ", 0, 0, 5, 2), ("Activ", 0, -6, 5, -4), ("pSD", -0.2, -6.2, 5.2, -3.8),
                       ("Cont", 1, -5.1, 1.2, -4.9)], 100, 100)
    code, output = run(draw(tmp_path / "bare.gds", [], child), "--guard", "drain:15")
    assert code != 0 and "no n-well" in output, output
