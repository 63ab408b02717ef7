#!/usr/bin/env python3
"""Laws of the Verilog-A model, their fits to block simulations, and the model bench's measures."""
import math

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN_OVER_Q = 8.617333262e-5
# A fitted parameter closer than this share of its range to its start or to a bound has not been set by
# the data, so the fit fails.
SETTLED_SHARE = 1e-4


class FitError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# CHECKED LEAST SQUARES

def settled_fit(residual, names, start, lower, upper, **options):
    """Least squares within bounds that fails unless every parameter has left its start and its bounds.

    Returns the scipy result. The check is made in the fit's own coordinates (decades for a parameter
    fitted on a log scale), and every parameter that fails is named.
    """
    start, lower, upper = (np.asarray(values, dtype=float) for values in (start, lower, upper))
    if not (len(names) == len(start) == len(lower) == len(upper)):
        raise ValueError("names, start and bounds differ in length")
    if np.any(start <= lower) or np.any(start >= upper):
        raise ValueError("every start must lie inside its bounds")
    result = least_squares(residual, start, bounds=(lower, upper), **options)
    if result.status <= 0:
        raise FitError(f"least squares stopped without converging: {result.message}")
    tolerance = SETTLED_SHARE * (upper - lower)
    problems = []
    for name, value, first, low, high, margin in zip(names, result.x, start, lower, upper, tolerance):
        if abs(value - first) <= margin:
            problems.append(f"{name} ends at its start ({first:g})")
        elif value - low <= margin:
            problems.append(f"{name} ends at its lower bound ({low:g})")
        elif high - value <= margin:
            problems.append(f"{name} ends at its upper bound ({high:g})")
    if problems:
        raise FitError(", ".join(problems))
    return result


def worst_correlation(jacobian, names):
    """Largest correlation between two fitted parameters at the solution: (|correlation|, name, name)."""
    jacobian = np.asarray(jacobian, dtype=float)
    if jacobian.ndim != 2 or jacobian.shape[1] != len(names) or len(names) < 2:
        raise ValueError("the jacobian needs one column per parameter and two parameters at least")
    covariance = np.linalg.pinv(jacobian.T @ jacobian)
    spread = np.sqrt(np.diag(covariance))
    if not np.all(spread > 0):
        raise FitError("a parameter has no effect on the residual")
    correlation = np.abs(covariance / np.outer(spread, spread))
    worst = (0.0, "", "")
    for first in range(len(names)):
        for second in range(first + 1, len(names)):
            if correlation[first, second] > worst[0]:
                worst = (float(correlation[first, second]), names[first], names[second])
    return worst


# READING NGSPICE TABLES

def read_table(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into a list of numpy arrays (x, then values)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise ValueError(f"{path}:{number}: expected {2 * columns} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: value is not finite")
            if any(values[2 * k] != values[0] for k in range(columns)):
                raise ValueError(f"{path}:{number}: the vectors disagree on their scale")
            rows.append([values[0]] + [values[2 * k + 1] for k in range(columns)])
    if len(rows) < 3:
        raise ValueError(f"{path}: too few points")
    table = np.array(rows)
    return [table[:, k] for k in range(columns + 1)]


# DIODE

def diode_voltage(current, params, vt):
    """Forward voltage of esd_diode at a current: junction, flooded base and R_sp in series."""
    current = np.asarray(current, dtype=float)
    voltage = params["n"] * vt * np.log1p(current / params["is"]) + params["rsp"] * current
    if params["nhi"] > 0:
        voltage = voltage + params["nhi"] * vt * np.log1p(current / params["ikf"])
    return voltage


# Below about 20 mA the pad current is shared with the MOS drain's own junction behind the kit's bulk
# network, which the law leaves out, so only the ESD range is fitted. There the junction and the flooded
# base add to one log slope: n is held at 1, the ideal junction of the high-current branch, and nhi takes
# the rest. The knee ikf lies below the fitted range, where the curve cannot place it, and is held at
# 1 mA, near the knee of the flooded base in both high-current junctions (1.03 and 0.40 mA in
# cells/rx_pad.spice).
DIODE_FIT_FROM = 0.02
DIODE_HELD = {"n": 1.0, "ikf": 1e-3}
DIODE_NAMES = ["log10_is", "nhi", "rsp"]


def fit_diode(current, voltage, vt):
    """Fit is, nhi and rsp to a forward curve (positive currents, volts) from 20 mA up, with n and ikf held."""
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if current.shape != voltage.shape or np.any(current <= 0):
        raise ValueError("fit_diode needs one voltage per positive current")
    used = current >= DIODE_FIT_FROM
    if np.count_nonzero(used) < 8 or np.max(current) < 1.0:
        raise ValueError("fit_diode needs at least 8 points from 20 mA, reaching 1 A")
    current, voltage = current[used], voltage[used]

    def unpack(x):
        return dict(DIODE_HELD, **{"is": 10.0 ** x[0], "nhi": x[1], "rsp": x[2]})

    def residual(x):
        return diode_voltage(current, unpack(x), vt) - voltage

    top = current >= 0.75 * np.max(current)
    slope = np.polyfit(current[top], voltage[top], 1)[0]
    start = [-18.0, 1.0, max(0.5 * slope, 1e-3)]
    lower = [-30.0, 0.0, 0.0]
    upper = [-6.0, 5.0, 100.0]
    try:
        result = settled_fit(residual, DIODE_NAMES, start, lower, upper, x_scale=[1, 0.5, 0.5],
                             xtol=1e-12, ftol=1e-12, max_nfev=4000)
    except FitError as error:
        raise FitError(f"diode fit: {error}") from None
    params = unpack(result.x)
    params["rms_mv"] = 1e3 * float(np.sqrt(np.mean(result.fun ** 2)))
    return params


# CLAMP

def clamp_current(vgs, vds, params, vt):
    """Drain current of esd_clamp (amperes), the same law as models/esd_clamp.va."""
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    scale = 2.0 * params["nsub"] * vt
    overdrive = scale * np.logaddexp(0.0, (vgs - params["vth"]) / scale)
    saturated = params["beta"] * overdrive ** 2 / (1.0 + params["beta"] * overdrive / params["gsat"])
    vdsat = params["alpha"] * overdrive + params["vdmin"]
    return saturated * np.tanh(vds / vdsat) * (1.0 + params["lambda"] * np.abs(vds))


CLAMP_NAMES = ["vth", "nsub", "beta", "gsat", "alpha", "vdmin", "lambda"]
CLAMP_FITTED = ["vth", "nsub", "log10_beta", "log10_gsat", "alpha", "vdmin", "lambda"]


def fit_clamp(vgs, vds, current, vt):
    """Fit the clamp law to a grid of drain currents.

    Each parameter has its own feature: vth and nsub the turn-on, beta the square law at low overdrive,
    gsat the transconductance at high overdrive, alpha and vdmin the knee, lambda the slope past it.
    The error is relative down to 0.01 % of the largest current, and points with the gate more than
    0.3 V from the drain count 0.3 as much: the driver holds GATE at the rail whenever the clamp is on,
    and the release on a collapsed rail turns on a few tens of milliamperes near threshold.
    """
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (vgs.shape == vds.shape == current.shape):
        raise ValueError("fit_clamp needs one current per gate and drain voltage")
    if len(current) < 20 or not np.all(np.isfinite(current)) or not np.any(current > 0):
        raise ValueError("fit_clamp needs a grid with conducting points")
    if np.ptp(vgs) < 1.0 or np.ptp(vds) < 1.0:
        raise ValueError("fit_clamp needs gate and drain spans of 1 V at least")
    floor = 1e-4 * np.max(np.abs(current))
    weight = np.where(np.abs(vgs - vds) <= 0.3, 1.0, 0.3)

    def unpack(x):
        return {"vth": x[0], "nsub": x[1], "beta": 10.0 ** x[2], "gsat": 10.0 ** x[3],
                "alpha": x[4], "vdmin": x[5], "lambda": x[6]}

    def residual(x):
        return weight * (clamp_current(vgs, vds, unpack(x), vt) - current) / (np.abs(current) + floor)

    start = [0.5, 2.0, 0.0, 0.0, 0.5, 0.05, 0.02]
    lower = [0.0, 1.0, -3.0, -3.0, 0.01, 1e-3, 0.0]
    upper = [2.0, 4.0, 3.0, 3.0, 5.0, 1.0, 1.0]
    try:
        result = settled_fit(residual, CLAMP_FITTED, start, lower, upper, x_scale="jac",
                             xtol=1e-12, ftol=1e-12, max_nfev=8000)
    except FitError as error:
        raise FitError(f"clamp fit: {error}") from None
    params = unpack(result.x)
    params["rms_pct"] = 100.0 * float(np.sqrt(np.mean(result.fun ** 2)))
    correlation, first, second = worst_correlation(result.jac, CLAMP_FITTED)
    params["correlation"] = correlation
    params["correlated"] = (first, second)
    return params


# TRIGGER

def time_constant(time, trig, rail):
    """Time for TRIG to reach 1 - 1/e of the final rail, from the first time the rail passes half its final value."""
    final = rail[-1]
    if final <= 0:
        raise ValueError("the rail never rises")
    start = first_crossing(time, rail, 0.5 * final, rising=True)
    return first_crossing(time, trig, (1.0 - math.exp(-1.0)) * final, rising=True) - start


def rc_follow(time, rail, tau):
    """TRIG of the model's detector, a first-order lag of the rail with time constant tau."""
    time = np.asarray(time, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if tau <= 0:
        raise ValueError("tau must be positive")
    trig = np.zeros_like(rail)
    for index in range(1, len(time)):
        decay = math.exp(-(time[index] - time[index - 1]) / tau)
        trig[index] = decay * trig[index - 1] + (1.0 - decay) * 0.5 * (rail[index] + rail[index - 1])
    return trig


def trip_law(rails, ratios):
    """Straight-line trip ratio against the rail: (ratio at 1.2 V, slope per volt)."""
    rails = np.asarray(rails, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if len(rails) < 2 or np.ptp(rails) < 0.02:
        raise ValueError("trip_law needs release points at two rails at least 20 mV apart")
    slope, offset = np.polyfit(rails, ratios, 1)
    ratio = float(offset + slope * 1.2)
    if not 0.0 < ratio < 1.0:
        raise FitError(f"trip law: ratio {ratio:g} at 1.2 V lies outside 0 to 1")
    return ratio, float(slope)


def release_point(time, rail, trig, gate, supply):
    """The clamp's release on a step from `supply` through a resistor: (collapsed rail, TRIG over it, time).

    The collapsed rail is read where GATE/rail first drops 2 % below its on-level, before the rail jumps
    back, and TRIG where the rail has risen halfway back to the supply, which is when the supply
    current has halved, as the on-time bench counts it.
    """
    live = rail > 0.25 * np.max(rail)
    drive = np.where(live, gate / np.where(live, rail, 1.0), 0.0)
    on = np.nonzero(drive > 0.5)[0]
    if len(on) == 0:
        raise ValueError("the clamp never turned on")
    on_level = float(np.median(drive[on]))
    full = on[0] + int(np.argmax(drive[on[0]:] >= 0.98 * on_level))
    below = np.nonzero(drive[full + 1:] < 0.98 * on_level)[0]
    if len(below) == 0:
        raise ValueError("the clamp never let go")
    start = full + 1 + int(below[0])
    collapsed = rail[start - 1] + _share(drive - 0.98 * on_level, start) * (rail[start] - rail[start - 1])
    if not collapsed < supply:
        raise ValueError("the rail never collapsed below the supply")
    middle = 0.5 * (collapsed + supply)
    after = np.nonzero(rail[start:] >= middle)[0]
    if len(after) == 0:
        raise ValueError("the rail never came back")
    index = start + int(after[0])
    share = _share(rail - middle, index)
    at = trig[index - 1] + share * (trig[index] - trig[index - 1])
    return collapsed, at / collapsed, time[index - 1] + share * (time[index] - time[index - 1])


def first_crossing(time, values, level, rising):
    """Interpolated time where values first pass level in the given direction."""
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            return time[index - 1] + _share(np.asarray(values) - level, index) * (time[index] - time[index - 1])
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def _share(values, index):
    before, after = values[index - 1], values[index]
    return 0.0 if after == before else -before / (after - before)


def bisect(function, low, high, steps, name):
    """Smallest x in [low, high] where the increasing predicate function(x) is true, to within (high-low)/2**steps.

    An answer in the first or last step of the range is at a bound and fails, naming the parameter.
    """
    if function(low):
        raise FitError(f"{name}: already true at the low end {low:g}")
    if not function(high):
        raise FitError(f"{name}: still false at the high end {high:g}")
    first, last = low, high
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle):
            high = middle
        else:
            low = middle
    if low == first:
        raise FitError(f"{name} ends at its lower bound ({first:g})")
    if high == last:
        raise FitError(f"{name} ends at its upper bound ({last:g})")
    return 0.5 * (low + high)


# FIGURES

def error_pct(model, reference):
    """Absolute difference of the model from the reference, in percent of the reference."""
    if not (math.isfinite(model) and math.isfinite(reference)) or reference == 0:
        raise ValueError(f"cannot compare {model!r} with {reference!r}")
    return 100.0 * abs(model - reference) / abs(reference)
