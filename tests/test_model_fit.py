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


# CHECKED FITS

def test_settled_fit_recovers_a_line_from_a_start_away():
    x = np.linspace(0.0, 1.0, 20)
    result = model_fit.settled_fit(lambda p: p[0] * x + p[1] - (3.0 * x + 0.5), ["gain", "offset"],
                                   [1.0, 0.0], [-10.0, -10.0], [10.0, 10.0])
    assert result.x == pytest.approx([3.0, 0.5], abs=1e-6)


def test_settled_fit_fails_at_a_bound_and_names_it():
    x = np.linspace(0.0, 1.0, 20)
    with pytest.raises(model_fit.FitError, match="gain ends at its upper bound"):
        model_fit.settled_fit(lambda p: p[0] * x + p[1] - (30.0 * x + 0.5), ["gain", "offset"],
                              [1.0, 0.0], [-10.0, -10.0], [10.0, 10.0])


def test_settled_fit_fails_where_a_parameter_stays_at_its_start():
    x = np.linspace(0.0, 1.0, 20)
    with pytest.raises(model_fit.FitError, match="unused ends at its start") as failure:
        model_fit.settled_fit(lambda p: p[0] * x - 3.0 * x + 0.0 * p[1], ["gain", "unused"],
                              [1.0, 2.0], [-10.0, -10.0], [10.0, 10.0])
    assert "gain" not in str(failure.value)


def test_settled_fit_refuses_a_start_on_its_bound():
    with pytest.raises(ValueError):
        model_fit.settled_fit(lambda p: p, ["gain"], [0.0], [0.0], [1.0])


def test_worst_correlation_is_the_same_in_either_order():
    x = np.linspace(0.0, 1.0, 50)
    columns = [np.ones_like(x), x, x + 0.01 * x ** 2]
    names = ["offset", "gain", "near_gain"]
    forward = model_fit.worst_correlation(np.column_stack(columns), names)
    backward = model_fit.worst_correlation(np.column_stack(columns[::-1]), names[::-1])
    assert forward[0] == pytest.approx(backward[0])
    assert forward[0] > 0.99
    assert set(forward[1:]) == set(backward[1:]) == {"gain", "near_gain"}


def test_worst_correlation_refuses_a_dead_parameter():
    x = np.linspace(0.0, 1.0, 50)
    with pytest.raises(model_fit.FitError):
        model_fit.worst_correlation(np.column_stack([x, np.zeros_like(x)]), ["gain", "dead"])


# DIODE

ESD_CURRENT = np.arange(0.02, 3.001, 0.02)


def held_diode(**values):
    return dict(model_fit.DIODE_HELD, **values)


def test_diode_fit_recovers_known_curve_from_a_start_away():
    known = held_diode(**{"is": 5e-21, "nhi": 1.8, "rsp": 0.45})
    fitted = model_fit.fit_diode(ESD_CURRENT, model_fit.diode_voltage(ESD_CURRENT, known, VT), VT)
    assert math.log10(fitted["is"]) == pytest.approx(math.log10(known["is"]), abs=0.01)
    assert fitted["nhi"] == pytest.approx(known["nhi"], rel=0.005)
    assert fitted["rsp"] == pytest.approx(known["rsp"], rel=0.001)
    assert fitted["rms_mv"] < 0.01


def test_diode_fit_holds_the_pad_voltage_with_another_knee():
    known = {"is": 5e-21, "n": 1.0, "ikf": 5e-3, "nhi": 1.8, "rsp": 0.45}
    fitted = model_fit.fit_diode(ESD_CURRENT, model_fit.diode_voltage(ESD_CURRENT, known, VT), VT)
    probe = np.array([0.05, 0.3, 1.33, 2.67])
    assert model_fit.diode_voltage(probe, fitted, VT) == pytest.approx(
        model_fit.diode_voltage(probe, known, VT), abs=2e-3)


def test_diode_fit_ignores_the_current_below_its_range():
    known = held_diode(**{"is": 5e-21, "nhi": 1.8, "rsp": 0.45})
    low = np.logspace(-9, -2, 70)
    current = np.concatenate([low, ESD_CURRENT])
    voltage = model_fit.diode_voltage(current, known, VT)
    voltage[: len(low)] -= 0.3
    fitted = model_fit.fit_diode(current, voltage, VT)
    assert fitted["rsp"] == pytest.approx(known["rsp"], rel=0.001)


def test_diode_fit_tells_twice_the_resistance():
    doubled = held_diode(**{"is": 5e-21, "nhi": 1.8, "rsp": 0.9})
    fitted = model_fit.fit_diode(ESD_CURRENT, model_fit.diode_voltage(ESD_CURRENT, doubled, VT), VT)
    assert fitted["rsp"] == pytest.approx(0.9, rel=0.002)


def test_diode_fit_fails_where_the_base_term_ends_at_its_bound():
    # a plain junction and resistor leave nothing for nhi, which then sits on its lower bound of 0
    plain = held_diode(**{"is": 5e-21, "nhi": 0.0, "rsp": 0.45})
    with pytest.raises(model_fit.FitError, match="diode fit: nhi ends at its lower bound"):
        model_fit.fit_diode(ESD_CURRENT, model_fit.diode_voltage(ESD_CURRENT, plain, VT), VT)


def test_diode_fit_refuses_reverse_current():
    current = np.linspace(-1.0, 1.0, 20)
    with pytest.raises(ValueError):
        model_fit.fit_diode(current, np.linspace(0.0, 1.0, 20), VT)


@pytest.mark.parametrize("current", [np.arange(0.02, 0.15, 0.02), np.arange(0.02, 0.5, 0.02),
                                     np.logspace(-9, -2, 70)])
def test_diode_fit_refuses_a_curve_short_of_the_esd_range(current):
    known = held_diode(**{"is": 5e-21, "nhi": 1.8, "rsp": 0.45})
    with pytest.raises(ValueError):
        model_fit.fit_diode(current, model_fit.diode_voltage(current, known, VT), VT)


def test_diode_fit_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        model_fit.fit_diode(ESD_CURRENT, np.ones(len(ESD_CURRENT) - 1), VT)


# CLAMP

def clamp_grid(step=0.05):
    gate, drain = np.meshgrid(np.arange(0.0, 3.501, step), np.arange(0.0, 4.001, step))
    return gate.ravel(), drain.ravel()


CLAMP_KNOWN = [
    {"vth": 0.72, "nsub": 1.6, "beta": 9.0, "gsat": 6.5, "alpha": 0.15, "vdmin": 0.12, "lambda": 0.08},
    {"vth": 0.55, "nsub": 1.4, "beta": 3.0, "gsat": 15.0, "alpha": 0.3, "vdmin": 0.08, "lambda": 0.15},
]


@pytest.mark.parametrize("known", CLAMP_KNOWN)
def test_clamp_fit_recovers_every_parameter_from_a_start_away(known):
    gate, drain = clamp_grid(0.1)
    fitted = model_fit.fit_clamp(gate, drain, model_fit.clamp_current(gate, drain, known, VT), VT)
    # the fit starts from beta = gsat = 1, vth = 0.5, nsub = 2, alpha = 0.5, vdmin = 0.05, lambda = 0.02
    assert fitted["vth"] == pytest.approx(known["vth"], abs=2e-3)
    for name in ("nsub", "beta", "gsat", "alpha", "vdmin", "lambda"):
        assert fitted[name] == pytest.approx(known[name], rel=0.01), name
    assert fitted["rms_pct"] < 0.01


def test_clamp_fit_tells_beta_from_gsat():
    gate, drain = clamp_grid(0.1)
    low, high = dict(CLAMP_KNOWN[0]), dict(CLAMP_KNOWN[0])
    low["beta"] = 4.5
    high["gsat"] = 13.0
    for known in (low, high):
        fitted = model_fit.fit_clamp(gate, drain, model_fit.clamp_current(gate, drain, known, VT), VT)
        assert fitted["beta"] == pytest.approx(known["beta"], rel=0.01)
        assert fitted["gsat"] == pytest.approx(known["gsat"], rel=0.01)


def test_clamp_fit_fails_where_the_output_slope_ends_at_its_bound():
    gate, drain = clamp_grid(0.1)
    flat = dict(CLAMP_KNOWN[0], **{"lambda": 0.0})
    with pytest.raises(model_fit.FitError, match="clamp fit: lambda ends at its lower bound"):
        model_fit.fit_clamp(gate, drain, model_fit.clamp_current(gate, drain, flat, VT), VT)


def test_clamp_current_is_odd_in_drain_voltage():
    params = CLAMP_KNOWN[0]
    assert model_fit.clamp_current(2.0, -1.0, params, VT) == pytest.approx(
        -model_fit.clamp_current(2.0, 1.0, params, VT))


def test_clamp_current_runs_from_square_law_to_constant_transconductance():
    # a sharp turn-on leaves the overdrive at Vgs - vth
    params = dict(CLAMP_KNOWN[0], nsub=0.05, vdmin=1e-3, alpha=1e-3, **{"lambda": 0.0})
    low = model_fit.clamp_current(params["vth"] + 0.02, 4.0, params, VT)
    assert low == pytest.approx(params["beta"] * 0.02 ** 2, rel=0.05)
    # far beyond the grid, where only the asymptote is left
    slope = model_fit.clamp_current(41.0, 50.0, params, VT) - model_fit.clamp_current(40.0, 50.0, params, VT)
    assert slope == pytest.approx(params["gsat"], rel=0.002)


def test_clamp_fit_refuses_a_dead_grid():
    gate, drain = clamp_grid(0.5)
    with pytest.raises(ValueError):
        model_fit.fit_clamp(gate, drain, np.zeros(gate.size), VT)


def test_clamp_fit_refuses_a_short_grid():
    gate, drain = clamp_grid(0.1)
    current = model_fit.clamp_current(gate, drain, CLAMP_KNOWN[0], VT)
    with pytest.raises(ValueError):
        model_fit.fit_clamp(gate[:10], drain[:10], current[:10], VT)


def test_clamp_fit_refuses_a_garbled_grid():
    gate, drain = clamp_grid(0.1)
    current = model_fit.clamp_current(gate, drain, CLAMP_KNOWN[0], VT)
    current[100] = float("nan")
    with pytest.raises(ValueError):
        model_fit.fit_clamp(gate, drain, current, VT)
    with pytest.raises(ValueError):
        model_fit.fit_clamp(gate, drain[:-1], current[:-1], VT)


def test_clamp_fit_refuses_a_grid_without_an_output_curve():
    gate = np.arange(0.0, 3.501, 0.05)
    drain = np.full_like(gate, 3.0)
    current = model_fit.clamp_current(gate, drain, CLAMP_KNOWN[0], VT)
    with pytest.raises(ValueError):
        model_fit.fit_clamp(gate, drain, current, VT)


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


def test_trip_law_fails_with_a_ratio_beyond_the_rail():
    with pytest.raises(model_fit.FitError, match="ratio"):
        model_fit.trip_law([0.7, 0.9], [1.4, 1.5])


def test_bisect_finds_the_threshold():
    assert model_fit.bisect(lambda x: x >= 0.7, 0.2, 1.6, 12, "vtrip") == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("low, high", [(0.8, 1.6), (0.2, 0.6)])
def test_bisect_refuses_a_range_without_the_threshold(low, high):
    with pytest.raises(model_fit.FitError, match="vtrip"):
        model_fit.bisect(lambda x: x >= 0.7, low, high, 6, "vtrip")


@pytest.mark.parametrize("threshold, bound", [(0.21, "lower"), (1.59, "upper")])
def test_bisect_fails_at_a_bound_and_names_it(threshold, bound):
    with pytest.raises(model_fit.FitError, match=f"vtrip ends at its {bound} bound"):
        model_fit.bisect(lambda x: x >= threshold, 0.2, 1.6, 6, "vtrip")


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
