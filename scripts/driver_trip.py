#!/usr/bin/env python3
"""First-stage trip ratio of the driver at each held rail, from the driver_trip bench's data."""
import glob
import math
import os
import sys

COLUMNS = 4
RAMP_START = 1e-6   # TRIG leaves VSS here


def read_columns(path):
    """Return (time, rail, trig, gate, n1) lists from an ngspice wrdata file of four vectors."""
    columns = [[] for _ in range(COLUMNS + 1)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * COLUMNS:
                raise ValueError(f"{path}:{number}: expected {2 * COLUMNS} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: value is not finite")
            if any(values[2 * k] != values[0] for k in range(COLUMNS)):
                raise ValueError(f"{path}:{number}: the vectors disagree on time")
            if columns[0] and values[0] < columns[0][-1]:
                raise ValueError(f"{path}:{number}: time runs backwards")
            columns[0].append(values[0])
            for k in range(COLUMNS):
                columns[k + 1].append(values[2 * k + 1])
    if len(columns[0]) < 3:
        raise ValueError(f"{path}: too few points")
    if columns[0][-1] <= RAMP_START:
        raise ValueError(f"{path}: the run ends before TRIG ramps")
    return columns


def trip(time, rail, trig, gate, n1):
    """(held rail, driver on, trip ratio) for one run. The driver is on when GATE stands above half the
    rail as TRIG leaves VSS; the trip is TRIG over the rail where n1 then first falls through half the rail."""
    start = next(i for i in range(len(time)) if time[i] >= RAMP_START)
    level = rail[start]
    if level <= 0:
        raise ValueError("the rail is not held up")
    if gate[start] < 0.5 * level or n1[start] < 0.5 * level:
        return level, False, None
    half = 0.5 * level
    for index in range(start + 1, len(time)):
        if n1[index - 1] >= half > n1[index]:
            share = (n1[index - 1] - half) / (n1[index - 1] - n1[index])
            at = trig[index - 1] + share * (trig[index] - trig[index - 1])
            return level, True, at / level
    raise ValueError(f"n1 never falls at the {level:.3g} V rail")


def measure(runs):
    """Figures over runs, a list of (rail, on, ratio): the lowest ratio where the driver was on."""
    if not runs:
        raise ValueError("no runs")
    on = [(ratio, rail) for rail, state, ratio in runs if state]
    if not on:
        raise ValueError("the driver turned on at no rail")
    ratio, rail = min(on)
    return {"levels": len(runs), "levels_on": len(on), "lowest_on_rail_v": min(r for _, r in on),
            "trip_ratio_min": ratio, "trip_ratio_min_rail_v": rail}


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = argv[1:] or sorted(glob.glob(os.path.join(folder, "driver_trip_*")))
    try:
        if not paths:
            raise ValueError(f"no driver_trip_* files in {folder}")
        runs = sorted(trip(*read_columns(path)) for path in paths)
        figures = measure(runs)
    except (OSError, ValueError) as error:
        print(f"driver_trip: {error}", file=sys.stderr)
        return 1
    for rail, state, ratio in runs:
        text = f"{ratio:.4g}" if state else "off, GATE never rose"
        print(f"driver_trip: rail {rail:.3g} V, trip ratio {text}")
    print(f"levels = {figures['levels']}")
    print(f"levels_on = {figures['levels_on']}")
    print(f"lowest_on_rail_v = {figures['lowest_on_rail_v']:.4g}")
    print(f"trip_ratio_min = {figures['trip_ratio_min']:.4g}")
    print(f"trip_ratio_min_rail_v = {figures['trip_ratio_min_rail_v']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
