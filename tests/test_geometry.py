import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "geometry.py"
sys.path.insert(0, str(ROOT / "scripts"))
import geometry  # noqa: E402

LAYERS = dict(geometry.LAYERS, **{f"{name}_label": value for name, value in geometry.LABELS.items()})


def draw(path, shapes, labels, children=()):
    """shapes: (layer, x1, y1, x2, y2) um; labels: (layer, text, x, y); children: (name, shapes, labels, dx, dy)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def paint(cell, items, texts):
        for name, x1, y1, x2, y2 in items:
            cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
        for name, text, x, y in texts:
            cell.shapes(layout.layer(*LAYERS[f"{name}_label"])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    paint(top, shapes, labels)
    for name, items, texts, dx, dy in children:
        child = layout.create_cell(name)
        paint(child, items, texts)
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(dx, dy))))
    layout.write(str(path))
    return str(path)


def array(layer, x1, y1, columns, rows, size, pitch):
    return [(layer, x1 + i * pitch, y1 + j * pitch, x1 + i * pitch + size, y1 + j * pitch + size)
            for i in range(columns) for j in range(rows)]


def printed(output, key):
    for line in output.splitlines():
        if f" {key} = " in line:
            return float(line.split(" = ")[1].split()[0])
    raise AssertionError(f"{key} not printed:\n{output}")


# BUS MESH: ONE STRIP, END TO END
def test_strip_resistance_is_its_squares(tmp_path):
    ends = [("start", [("Metal5", 0, 0, 2, 10)], [], 0, 0), ("end", [("Metal5", 0, 0, 2, 10)], [], 98, 0)]
    path = draw(tmp_path / "strip.gds", [("Metal5", 0, 0, 100, 10)], [("Metal5", "VDD", 50, 5)], ends)
    cell = geometry.Cell(path)
    value = geometry.mesh_resistance(cell, "VDD", ["Metal5"], geometry.placed(cell, "start"),
                                     geometry.placed(cell, "end"), "typical")
    # 96 um between the terminals plus a third of each 2 um terminal, 10 um wide
    assert value == pytest.approx(0.088 * (96 + 4 / 3) / 10, rel=0.02)


# BUS MESH: TOP METAL STRAP LANDED ON VIA ARRAYS
@pytest.mark.parametrize("vias", [10, 40])
def test_strap_on_via_arrays(tmp_path, vias):
    ends = []
    for name, dx in (("start", 0), ("end", 96)):
        cuts = array("TopVia1", 0.5, 0.5, vias // 10, 10, 0.42, 0.9)
        ends.append((name, [("Metal5", 0, 0, 4, 10)] + cuts, [], dx, 0))
    path = draw(tmp_path / "strap.gds", [("TopMetal1", 0, 0, 100, 10)], [("TopMetal1", "VDD", 50, 5)], ends)
    cell = geometry.Cell(path)
    value = geometry.mesh_resistance(cell, "VDD", ["Metal5", "TopMetal1"], geometry.placed(cell, "start"),
                                     geometry.placed(cell, "end"), "typical")
    expected = 2 * 2.2 / vias + 0.018 * 96 / 10
    assert value == pytest.approx(expected, rel=0.08)


def test_terminals_that_do_not_meet_fail(tmp_path):
    ends = [("start", [("Metal5", 0, 0, 2, 10)], [], 0, 0), ("end", [("Metal5", 0, 0, 2, 10)], [], 98, 0)]
    path = draw(tmp_path / "open.gds", [("Metal5", 0, 0, 40, 10), ("Metal5", 60, 0, 100, 10)],
                [("Metal5", "VDD", 20, 5), ("Metal5", "VDD", 80, 5)], ends)
    cell = geometry.Cell(path)
    with pytest.raises(SystemExit):
        geometry.mesh_resistance(cell, "VDD", ["Metal5"], geometry.placed(cell, "start"),
                                 geometry.placed(cell, "end"), "typical")


# DIODE PATH: KNOWN CONTACT AND VIA ARRAYS
def diode_side(net, y, contacts, vias, height=1):
    shapes = [("Activ", 0, y, 10, y + height), ("Metal1", 0, y, 10, y + height)]
    shapes += array("Cont", 0.2, y + 0.42, contacts, 1, 0.16, 0.34)
    for level, (cut, metal) in enumerate((("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"),
                                          ("Via4", "Metal5"))):
        shapes += array(cut, 0.2, y + 0.4, vias[level], 1, 0.19, 0.41)
        shapes.append((metal, 0, y, 10, y + height))
    return shapes


def gate(length):
    """One finger of the given width, apart from both sides, so the script reads the diode's width."""
    return [("Activ", 0, 20, length, 21), ("GatPoly", 0, 20.3, length, 20.7)]


def test_diode_path_counts_every_cut_in_parallel(tmp_path):
    shapes = diode_side("PAD", 0, 20, (20, 10, 10, 5)) + diode_side("VDD", 5, 25, (20, 20, 20, 20)) + gate(10)
    path = draw(tmp_path / "diode.gds", shapes, [("Metal5", "PAD", 5, 0.5), ("Metal5", "VDD", 5, 5.5)])
    result = subprocess.run([sys.executable, str(SCRIPT), path, "--diode", "PAD", "VDD"],
                            capture_output=True, text=True, timeout=120)
    assert "PAD cuts Cont=20 Via1=20 Via2=10 Via3=10 Via4=5" in result.stdout
    cuts = 17 / 20 + 9 / 20 + 9 / 10 + 9 / 10 + 9 / 5 + 17 / 25 + 4 * 9 / 20
    # each 10 um by 1 um Metal1 and Metal2 line, fed from both ends, is 10 squares over 12
    lines = 2 * (0.110 + 0.088) * 10 / 12
    assert printed(result.stdout, "path_ohm_typical") == pytest.approx(cuts + lines, rel=0.01)
    assert printed(result.stdout, "rsp_ohm_um_typical") == pytest.approx(10 * (cuts + lines), rel=0.01)


# PULSED CURRENT PER CUT
@pytest.mark.parametrize("contacts, vias, fails", [(20, (20, 10, 10, 5), True), (80, (60, 60, 60, 60), False)])
def test_cut_over_its_pulsed_limit_fails(tmp_path, contacts, vias, fails):
    # 3 um stripes carry the 610 mA at each end, so only the cuts decide
    shapes = diode_side("PAD", 0, contacts, vias, 3) + diode_side("VDD", 5, 80, (60, 60, 60, 60), 3)
    width = 30
    shapes = [(layer, x1, y1, width if layer in ("Activ",) or layer.startswith("Metal") else x2, y2)
              for layer, x1, y1, x2, y2 in shapes] + gate(width)
    path = draw(tmp_path / "pulsed.gds", shapes, [("Metal5", "PAD", 5, 0.5), ("Metal5", "VDD", 5, 5.5)])
    result = subprocess.run([sys.executable, str(SCRIPT), path, "--diode", "PAD", "VDD"],
                            capture_output=True, text=True, timeout=120)
    assert (result.returncode != 0) == fails, result.stdout
    assert ("OVER" in result.stdout) == fails


def test_missing_net_fails(tmp_path):
    shapes = diode_side("PAD", 0, 20, (20, 10, 10, 5)) + gate(10)
    path = draw(tmp_path / "half.gds", shapes, [("Metal5", "PAD", 5, 0.5)])
    result = subprocess.run([sys.executable, str(SCRIPT), path, "--diode", "PAD", "VDD"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and "no net 'VDD'" in result.stderr


def test_diode_without_gate_fails(tmp_path):
    shapes = diode_side("PAD", 0, 20, (20, 10, 10, 5)) + diode_side("VDD", 5, 25, (20, 20, 20, 20))
    path = draw(tmp_path / "gateless.gds", shapes, [("Metal5", "PAD", 5, 0.5), ("Metal5", "VDD", 5, 5.5)])
    result = subprocess.run([sys.executable, str(SCRIPT), path, "--diode", "PAD", "VDD"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and "has no gate" in result.stderr


# PULSED CURRENT AT A STRIPE END
@pytest.mark.parametrize("height, fails", [(1, True), (3, False)])
def test_narrow_stripe_over_its_pulsed_limit_fails(tmp_path, height, fails):
    # one stripe takes the 1.22 A peak, 610 mA at each end, against about 300 mA per um of Metal1 and Metal2
    shapes = diode_side("PAD", 0, 80, (60, 60, 60, 60), height) + diode_side("VDD", 5, 80, (60, 60, 60, 60), 3)
    shapes = [(layer, x1, y1, 30 if layer == "Activ" or layer.startswith("Metal") else x2, y2)
              for layer, x1, y1, x2, y2 in shapes] + gate(30)
    path = draw(tmp_path / "stripe.gds", shapes, [("Metal5", "PAD", 5, 0.5), ("Metal5", "VDD", 5, 5.5)])
    result = subprocess.run([sys.executable, str(SCRIPT), path, "--diode", "PAD", "VDD"],
                            capture_output=True, text=True, timeout=120)
    assert (result.returncode != 0) == fails, result.stdout
    assert ("PAD stripe end peak" in result.stdout) and (("OVER" in result.stdout) == fails)


# PULSED LINE LIMIT FROM THE KIT'S STACK
def test_line_limit_follows_thickness_and_sheet():
    limits = geometry.line_limits_ma_per_um()
    # same sheet resistance times thickness, so the limit scales with the thickness alone
    assert limits["Metal5"] == pytest.approx(limits["Metal2"])
    assert limits["TopMetal2"] / limits["Metal2"] == pytest.approx(
        3.0 / 0.49 * (0.088 * 0.49 / (0.011 * 3.0)) ** 0.5, rel=1e-3)


# BUS MESH: CURRENT PER UM OF WIDTH
@pytest.mark.parametrize("width", [10, 5])
def test_strip_share_is_peak_over_width(tmp_path, width):
    ends = [("start", [("Metal5", 0, 0, 2, width)], [], 0, 0), ("end", [("Metal5", 0, 0, 2, width)], [], 98, 0)]
    path = draw(tmp_path / "share.gds", [("Metal5", 0, 0, 100, width)], [("Metal5", "VDD", 50, 1)], ends)
    cell = geometry.Cell(path)
    shares = {}
    geometry.mesh_resistance(cell, "VDD", ["Metal5"], geometry.placed(cell, "start"), geometry.placed(cell, "end"),
                             "typical", shares=shares)
    assert shares["Metal5"] == pytest.approx(1220 / width, rel=0.02)
    limits = geometry.line_limits_ma_per_um()
    assert geometry.check_shares("strip", shares, limits) == (1220 / width > limits["Metal5"])


# PAD METAL OUTSIDE THE LEAVES
def test_outside_capacitance_of_a_landing(tmp_path):
    table = geometry.magic_capacitance()
    leaf = [("diode_up", [("Metal5", 0, 0, 5, 5)], [("Metal5", "PAD", 2, 2)], 100, 100)]
    # a 10 um TopMetal2 landing over a 6 um VSS plate on Metal5, both drawn in the top cell
    shapes = [("TopMetal2", 0, 0, 10, 10), ("Metal5", 2, 2, 8, 8)]
    labels = [("TopMetal2", "PAD", 9, 9), ("Metal5", "VSS", 5, 5)]
    path = draw(tmp_path / "landing.gds", shapes, labels, leaf)
    cell = geometry.Cell(path)
    expected = (36 * table["overlap"][("TopMetal2", "Metal5")] + 64 * table["area"]["TopMetal2"]
                + 40 * table["perimeter"]["TopMetal2"] + 24 * table["sideoverlap"][("Metal5", "TopMetal2")]) * 1e-3
    assert geometry.outside_capacitance(cell, "PAD", ["diode_up"]) == pytest.approx(expected, rel=0.01)


def test_leaf_metal_drawn_again_adds_nothing(tmp_path):
    # the top cell repeats a leaf's PAD plate exactly, as a landing for vias does
    leaf = [("diode_up", [("Metal5", 0, 0, 5, 5)], [("Metal5", "PAD", 2, 2)], 0, 0)]
    path = draw(tmp_path / "repeat.gds", [("Metal5", 0, 0, 5, 5)], [("Metal5", "PAD", 1, 1)], leaf)
    cell = geometry.Cell(path)
    assert geometry.outside_capacitance(cell, "PAD", ["diode_up"]) == pytest.approx(0.0, abs=1e-6)


# LANDING TOPVIA2
@pytest.mark.parametrize("columns", [2, 5])
def test_landing_cuts_are_counted_under_the_landing_only(tmp_path, capsys, columns):
    cuts = array("TopVia2", 1, 1, columns, 4, 0.9, 2.0)
    outside = array("TopVia2", 31, 1, 3, 3, 0.9, 2.0)
    shapes = [("TopMetal2", 0, 0, 10, 10), ("TopMetal1", 0, 0, 40, 10), ("TopMetal2", 30, 0, 40, 10)] + cuts + outside
    path = draw(tmp_path / "cuts.gds", shapes, [("TopMetal2", "PAD", 5, 5), ("TopMetal2", "PAD", 35, 5)])
    cell = geometry.Cell(path)
    # the landing is every PAD TopMetal2 of the top cell, here both squares
    geometry.report_landing_cuts(cell, "PAD")
    output = capsys.readouterr().out
    assert printed(output, "landing TopVia2 cuts") == 4 * columns + 9
    assert printed(output, "landing_tv2_ohm_high") == pytest.approx(2.2 / (4 * columns + 9), rel=1e-3)


def test_landing_without_cuts_fails(tmp_path):
    path = draw(tmp_path / "bare.gds", [("TopMetal2", 0, 0, 10, 10)], [("TopMetal2", "PAD", 5, 5)])
    with pytest.raises(SystemExit):
        geometry.report_landing_cuts(geometry.Cell(path), "PAD")
