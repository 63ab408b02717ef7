#!/usr/bin/env python3
"""Laws of the Verilog-A model, their fits to block simulations, and the model bench's measures."""
import math

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN_OVER_Q = 8.617333262e-5


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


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


def fit_diode(current, voltage, vt):
    """Fit is, n, ikf, nhi and rsp to a forward curve (positive currents, volts)."""
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if len(current) < 8 or np.any(current <= 0):
        raise ValueError("fit_diode needs at least 8 points of positive current")

    def unpack(x):
        return {"is": 10.0 ** x[0], "n": x[1], "ikf": 10.0 ** x[2], "nhi": x[3], "rsp": x[4]}

    def residual(x):
        return diode_voltage(current, unpack(x), vt) - voltage

    slope = np.polyfit(current[-len(current) // 4:], voltage[-len(current) // 4:], 1)[0]
    start = [-18.0, 1.0, -2.0, 1.0, max(0.5 * slope, 1e-3)]
    lower = [-30.0, 0.9, -6.0, 0.0, 0.0]
    upper = [-6.0, 3.0, 2.0, 5.0, 100.0]
    result = least_squares(residual, start, bounds=(lower, upper), x_scale=[1, 0.1, 1, 0.5, 0.5],
                           xtol=1e-12, ftol=1e-12, max_nfev=4000)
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
    saturated = params["beta"] * overdrive ** 2 / (1.0 + params["theta"] * overdrive)
    vdsat = params["alpha"] * overdrive + params["vdmin"]
    return saturated * np.tanh(vds / vdsat) * (1.0 + params["lambda"] * np.abs(vds))


CLAMP_NAMES = ["vth", "nsub", "beta", "theta", "alpha", "vdmin", "lambda"]


def fit_clamp(vgs, vds, current, vt):
    """Fit the clamp law to a grid of drain currents.

    The error is relative down to 0.01 % of the largest current, and points with the gate more than
    0.3 V from the drain count 0.3 as much: the driver holds GATE at the rail whenever the clamp is on,
    and the release on a collapsed rail turns on a few tens of milliamperes near threshold.
    """
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(current) < 20 or not np.any(current > 0):
        raise ValueError("fit_clamp needs a grid with conducting points")
    floor = 1e-4 * np.max(np.abs(current))
    weight = np.where(np.abs(vgs - vds) <= 0.3, 1.0, 0.3)

    def unpack(x):
        return dict(zip(CLAMP_NAMES, x))

    def residual(x):
        return weight * (clamp_current(vgs, vds, unpack(x), vt) - current) / (np.abs(current) + floor)

    start = [0.7, 1.5, 10.0, 0.5, 0.5, 0.05, 0.02]
    lower = [0.0, 1.0, 1e-6, 0.0, 0.05, 1e-3, 0.0]
    upper = [2.0, 4.0, 1e4, 20.0, 5.0, 1.0, 1.0]
    result = least_squares(residual, start, bounds=(lower, upper), xtol=1e-12, ftol=1e-12, max_nfev=8000)
    params = unpack(result.x)
    params["rms_pct"] = 100.0 * float(np.sqrt(np.mean(result.fun ** 2)))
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
    return float(offset + slope * 1.2), float(slope)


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


def bisect(function, low, high, steps):
    """Smallest x in [low, high] where the increasing predicate function(x) is true, to within (high-low)/2**steps."""
    if function(low):
        raise ValueError(f"already true at the low end {low:g}")
    if not function(high):
        raise ValueError(f"still false at the high end {high:g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# FIGURES

def error_pct(model, reference):
    """Absolute difference of the model from the reference, in percent of the reference."""
    if not (math.isfinite(model) and math.isfinite(reference)) or reference == 0:
        raise ValueError(f"cannot compare {model!r} with {reference!r}")
    return 100.0 * abs(model - reference) / abs(reference)
