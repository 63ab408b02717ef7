import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import driver_trip  # noqa: E402

SCRIPT = ROOT / "scripts" / "driver_trip.py"


def run_at(rail, ratio, on=True, falls=True, stop=12e-6, step=5e-9):
    """A held rail, TRIG from 1 to 11 us, n1 dropping to VSS once TRIG passes ratio times the rail."""
    rows = []
    for k in range(int(round(stop / step)) + 1):
        t = k * step
        trig = rail * min(1.0, max(0.0, (t - 1e-6) / 10e-6))
        high = on and not (falls and trig >= ratio * rail)
        rows.append((t, rail, trig, rail if on else 0.0, rail if high else 0.0))
    return [list(column) for column in zip(*rows)]


def write(path, columns):
    time = columns[0]
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            fields = []
            for values in columns[1:]:
                fields += [t, values[index]]
            handle.write(" ".join(f"{value:.10e}" for value in fields) + "\n")


# KNOWN ANSWERS
def test_trip_ratio_of_a_known_run():
    rail, on, ratio = driver_trip.trip(*run_at(1.2, 0.65))
    assert on and rail == pytest.approx(1.2)
    assert ratio == pytest.approx(0.65, abs=0.002)


def test_driver_that_never_turns_on_is_reported_off():
    rail, on, ratio = driver_trip.trip(*run_at(0.7, 0.7, on=False))
    assert not on and ratio is None


def test_lowest_ratio_is_picked_in_either_order():
    runs = [driver_trip.trip(*run_at(rail, ratio)) for rail, ratio in ((1.0, 0.78), (1.75, 0.62), (3.0, 0.70))]
    for order in (runs, runs[::-1]):
        figures = driver_trip.measure(order)
        assert figures["trip_ratio_min"] == pytest.approx(0.62, abs=0.002)
        assert figures["trip_ratio_min_rail_v"] == pytest.approx(1.75)


def test_off_levels_are_counted_but_not_judged():
    runs = [driver_trip.trip(*run_at(0.7, 0.1, on=False)), driver_trip.trip(*run_at(1.2, 0.66))]
    figures = driver_trip.measure(runs)
    assert (figures["levels"], figures["levels_on"]) == (2, 1)
    assert figures["lowest_on_rail_v"] == pytest.approx(1.2)
    assert figures["trip_ratio_min"] == pytest.approx(0.66, abs=0.002)


# FAILURES
def test_n1_that_never_falls_fails():
    with pytest.raises(ValueError):
        driver_trip.trip(*run_at(1.2, 0.65, falls=False))


def test_no_level_on_fails():
    with pytest.raises(ValueError):
        driver_trip.measure([driver_trip.trip(*run_at(0.7, 0.7, on=False))])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "driver_trip_1.2"
    write(path, run_at(1.2, 0.65))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        driver_trip.read_columns(path)


def test_run_that_stops_before_the_ramp_fails(tmp_path):
    path = tmp_path / "driver_trip_1.2"
    write(path, run_at(1.2, 0.65, stop=0.9e-6))
    with pytest.raises(ValueError):
        driver_trip.read_columns(path)


def test_command_prints_figures_and_fails_without_files(tmp_path):
    for rail, ratio in ((0.8, 0.85), (1.75, 0.62)):
        write(tmp_path / f"driver_trip_{rail}", run_at(rail, ratio))
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["trip_ratio_min"]) == pytest.approx(0.62, abs=0.002)
    empty = tmp_path / "empty"
    empty.mkdir()
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=empty, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(empty)})
    assert done.returncode != 0
