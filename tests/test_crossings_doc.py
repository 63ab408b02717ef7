import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "crossings_doc.py"

CONFIG = """
[[spec]]
name = "ramp_false_trigger"
figure = "ramp.idd_peak_ua"
max = 5
unit = "uA"

[[spec]]
name = "clamp_on_time"
figure = "on_time.on_time_ns"
min = 300
unit = "ns"
"""


def run(tmp_path, values, verdict="SIGNOFF FAIL crossings (not signed off): 1 failed", config=CONFIG):
    path = tmp_path / "crossings.toml"
    path.write_text(config)
    table = tmp_path / "values.csv"
    table.write_text(values)
    log = tmp_path / "run.log"
    log.write_text("some check\n" + verdict + "\n")
    return subprocess.run([sys.executable, str(SCRIPT), str(path), str(table), str(log)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def test_values_and_misses_in_both_directions(tmp_path):
    result = run(tmp_path, "row,where,value,unit,netlist\n"
                           "ramp_false_trigger,tt_cold_high_supply,5.2,uA,schematic\n"
                           "clamp_on_time,tt_cold_high_supply,2400,ns,schematic\n"
                           "ramp_false_trigger,ff_hot_low_supply,3.1,uA,schematic\n"
                           "clamp_on_time,ff_hot_low_supply,250,ns,schematic\n")
    assert result.returncode == 0, result.stderr
    assert "| tt_cold_high_supply | **5.2 miss** | 2400 |" in result.stdout
    assert "| ff_hot_low_supply | 3.1 | **250 miss** |" in result.stdout
    assert "- ramp_false_trigger at tt_cold_high_supply: 5.2 uA" in result.stdout
    assert "- clamp_on_time at ff_hot_low_supply: 250 ns" in result.stdout
    assert "SIGNOFF FAIL" in result.stdout


def test_missing_value_is_listed_as_a_miss(tmp_path):
    result = run(tmp_path, "row,where,value,unit,netlist\nramp_false_trigger,tt,3,uA,schematic\n")
    assert result.returncode == 0
    assert "not run" in result.stdout and "- clamp_on_time at tt: no value" in result.stdout


def test_garbled_value_fails(tmp_path):
    result = run(tmp_path, "row,where,value,unit,netlist\nramp_false_trigger,tt,three,uA,schematic\n")
    assert result.returncode != 0 and "unparsed value" in result.stderr


def test_unknown_row_fails(tmp_path):
    result = run(tmp_path, "row,where,value,unit,netlist\npad_leakage,tt,3,nA,schematic\n")
    assert result.returncode != 0 and "not in" in result.stderr


def test_log_without_verdict_fails(tmp_path):
    result = run(tmp_path, "row,where,value,unit,netlist\nramp_false_trigger,tt,3,uA,schematic\n", verdict="crash")
    assert result.returncode != 0 and "no verdict" in result.stderr


def test_row_kept_to_named_corners_is_no_miss_elsewhere(tmp_path):
    config = tmp_path / "crossings.toml"
    result = run(tmp_path, "row,where,value,unit,netlist\n"
                           "ramp_false_trigger,tt_cold_high_supply,4.2,uA,schematic\n"
                           "clamp_on_time,tt_cold_high_supply,2400,ns,schematic\n"
                           "ramp_false_trigger,ff_hot_low_supply,3.1,uA,schematic\n",
                 config=CONFIG.replace('unit = "ns"', 'unit = "ns"\ncorners = ["tt_cold_high_supply"]'))
    assert result.returncode == 0, result.stderr
    assert "| ff_hot_low_supply | 3.1 | not run |" in result.stdout
    assert "- none" in result.stdout
    assert config.exists()
