import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_fit  # noqa: E402

CASES = ROOT / "tests" / "cases"
VT = model_fit.thermal_voltage(27.0)


# TABLES

def test_table_reads_scale_and_values():
    time, first, second = model_fit.read_table(CASES / "model_table_good.dat", 2)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(first) == [1.0, 1.1, 1.2]
    assert list(second) == [2.0, 2.1, 2.2]


@pytest.mark.parametrize("name", ["model_table_garbled.dat", "model_table_short_row.dat",
                                  "model_table_scales_differ.dat"])
def test_table_refuses_bad_files(name):
    with pytest.raises(ValueError):
        model_fit.read_table(CASES / name, 2)


def test_table_refuses_missing_file():
    with pytest.raises(FileNotFoundError):
        model_fit.read_table(CASES / "no_such_table.dat", 2)


def test_table_refuses_wrong_column_count():
    with pytest.raises(ValueError):
        model_fit.read_table(CASES / "model_table_good.dat", 1)


# DIODE

def test_diode_fit_recovers_known_curve():
    known = {"is": 5e-19, "n": 1.05, "ikf": 5e-3, "nhi": 1.8, "rsp": 0.45}
    current = np.concatenate([np.logspace(-9, -2, 70), np.linspace(0.02, 3.0, 150)])
    fitted = model_fit.fit_diode(current, model_fit.diode_voltage(current, known, VT), VT)
    assert fitted["rsp"] == pytest.approx(known["rsp"], rel=0.02)
    assert fitted["rms_mv"] < 1.0
    probe = np.array([1e-6, 0.3, 1.33, 2.67])
    assert model_fit.diode_voltage(probe, fitted, VT) == pytest.approx(
        model_fit.diode_voltage(probe, known, VT), abs=2e-3)


def test_diode_fit_tells_twice_the_resistance():
    known = {"is": 5e-19, "n": 1.0, "ikf": 5e-3, "nhi": 1.8, "rsp": 0.45}
    current = np.concatenate([np.logspace(-9, -2, 70), np.linspace(0.02, 3.0, 150)])
    doubled = dict(known, rsp=0.9)
    fitted = model_fit.fit_diode(current, model_fit.diode_voltage(current, doubled, VT), VT)
    assert fitted["rsp"] == pytest.approx(0.9, rel=0.02)


def test_diode_fit_refuses_reverse_current():
    current = np.linspace(-1.0, 1.0, 20)
    with pytest.raises(ValueError):
        model_fit.fit_diode(current, np.linspace(0.0, 1.0, 20), VT)


# CLAMP

def test_clamp_fit_recovers_known_grid():
    known = {"vth": 0.72, "nsub": 1.7, "beta": 9.0, "theta": 1.2, "alpha": 0.15, "vdmin": 0.12, "lambda": 0.08}
    gate, drain = np.meshgrid(np.arange(0.0, 3.51, 0.1), np.arange(0.0, 4.01, 0.1))
    gate, drain = gate.ravel(), drain.ravel()
    fitted = model_fit.fit_clamp(gate, drain, model_fit.clamp_current(gate, drain, known, VT), VT)
    assert fitted["vth"] == pytest.approx(0.72, abs=0.01)
    assert fitted["beta"] == pytest.approx(9.0, rel=0.03)
    for vgs, vds in ((0.8, 0.8), (1.5, 1.5), (3.0, 3.0), (1.0, 3.0)):
        assert model_fit.clamp_current(vgs, vds, fitted, VT) == pytest.approx(
            model_fit.clamp_current(vgs, vds, known, VT), rel=0.01)


def test_clamp_current_is_odd_in_drain_voltage():
    params = {"vth": 0.7, "nsub": 1.5, "beta": 10.0, "theta": 1.0, "alpha": 0.2, "vdmin": 0.1, "lambda": 0.05}
    assert model_fit.clamp_current(2.0, -1.0, params, VT) == pytest.approx(
        -model_fit.clamp_current(2.0, 1.0, params, VT))


def test_clamp_fit_refuses_a_dead_grid():
    gate, drain = np.meshgrid(np.arange(0.0, 3.5, 0.5), np.arange(0.0, 4.0, 0.5))
    with pytest.raises(ValueError):
        model_fit.fit_clamp(gate.ravel(), drain.ravel(), np.zeros(gate.size), VT)


# TRIGGER

def supply_step(tau=0.8e-6, collapsed=0.8, supply=1.2, release=1.5e-6, stop=3e-6, step=1e-9):
    """A rail collapsed by the clamp from 15 ns until the gate falls from `release` over 40 ns."""
    time = np.arange(0.0, stop, step)
    gate_share = np.clip(1.0 - (time - release) / 40e-9, 0.0, 1.0)
    rail = np.where(time < 15e-9, supply * time / 15e-9, collapsed + (supply - collapsed) * (1.0 - gate_share))
    gate = gate_share * rail
    trig = model_fit.rc_follow(time, rail, tau)
    return time, rail, trig, gate


def test_rc_follow_reaches_one_over_e_at_tau():
    time = np.linspace(0.0, 5e-6, 5001)
    rail = np.ones_like(time)
    trig = model_fit.rc_follow(time, rail, 1e-6)
    assert np.interp(1e-6, time, trig) == pytest.approx(1.0 - math.exp(-1.0), abs=2e-3)


def test_time_constant_of_a_known_lag():
    time = np.linspace(0.0, 4e-6, 4001)
    rail = np.minimum(time / 1e-9, 1.0) * 1.2
    trig = model_fit.rc_follow(time, rail, 0.75e-6)
    assert model_fit.time_constant(time, trig, rail) == pytest.approx(0.75e-6, rel=0.01)


def test_release_point_reads_collapsed_rail_and_half_current():
    time, rail, trig, gate = supply_step()
    collapsed, ratio, moment = model_fit.release_point(time, rail, trig, gate, 1.2)
    assert collapsed == pytest.approx(0.8, abs=0.01)
    assert moment == pytest.approx(1.52e-6, abs=3e-9)
    assert ratio == pytest.approx(np.interp(moment, time, trig) / collapsed, rel=0.01)


def test_release_point_refuses_a_clamp_that_never_lets_go():
    time, rail, trig, gate = supply_step(release=10e-6)
    with pytest.raises(ValueError):
        model_fit.release_point(time, rail, trig, gate, 1.2)


def test_release_point_refuses_a_clamp_that_never_turns_on():
    time, rail, trig, _ = supply_step()
    with pytest.raises(ValueError):
        model_fit.release_point(time, rail, trig, np.zeros_like(rail), 1.2)


def test_trip_law_recovers_a_line_in_either_order():
    rails = [0.7, 0.9]
    ratios = [0.95 - 0.5 * (rail - 0.7) for rail in rails]
    for order in (slice(None), slice(None, None, -1)):
        ratio, slope = model_fit.trip_law(rails[order], ratios[order])
        assert slope == pytest.approx(-0.5)
        assert ratio == pytest.approx(0.70)


def test_trip_law_refuses_one_rail():
    with pytest.raises(ValueError):
        model_fit.trip_law([0.8, 0.805], [0.9, 0.91])


def test_bisect_finds_the_threshold():
    assert model_fit.bisect(lambda x: x >= 0.7, 0.2, 1.6, 12) == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("low, high", [(0.8, 1.6), (0.2, 0.6)])
def test_bisect_refuses_a_range_without_the_threshold(low, high):
    with pytest.raises(ValueError):
        model_fit.bisect(lambda x: x >= 0.7, low, high, 6)


# FIGURES

def test_error_is_absolute_for_either_sign_of_the_difference():
    assert model_fit.error_pct(3.6, 4.0) == pytest.approx(10.0)
    assert model_fit.error_pct(4.4, 4.0) == pytest.approx(10.0)
    assert model_fit.error_pct(-4.4, -4.0) == pytest.approx(10.0)


def test_error_is_relative_to_the_reference():
    assert model_fit.error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert model_fit.error_pct(1.0, 2.0) == pytest.approx(50.0)


@pytest.mark.parametrize("model, reference", [(1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_error_refuses_what_cannot_be_compared(model, reference):
    with pytest.raises(ValueError):
        model_fit.error_pct(model, reference)
