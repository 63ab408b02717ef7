import math
import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# JUNCAP2 terms at the drawn drains (per um2 and per um of STI edge), the knee and the flooded base
BRANCHES = {
    "up": dict(bottom=(3.0606e-20 * 75.6 * 0.38 / 2, 1.0641), edge=(3.6127e-21 * 14 * 0.38, 1.3946),
               ikf=11.7e-3, base_is=1.03e-3, base_n=0.82),
    "down": dict(bottom=(5.397e-20 * 70 * 0.38 / 2, 1.1984), edge=(4.0612e-21 * 14 * 0.38, 1.006),
                 ikf=5.4e-3, base_is=0.40e-3, base_n=0.82),
}


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def band_gap(phig, kelvin):
    return phig - 7.02e-4 * kelvin**2 / (1108 + kelvin)


def saturation(current_21c, phig, kelvin):
    reference = 294.15
    return current_21c * (kelvin / reference) ** 3 * math.exp(
        band_gap(phig, reference) / thermal_voltage(reference) - band_gap(phig, kelvin) / thermal_voltage(kelvin))


def branch_voltage(name, current, celsius):
    """Bottom and STI junctions in parallel, each with its own high-injection knee, plus the flooded base."""
    branch = BRANCHES[name]
    kelvin = celsius + 273.15
    phit = thermal_voltage(kelvin)
    parts = [saturation(*branch[part], kelvin) for part in ("bottom", "edge")]
    reference = [branch[part][0] for part in ("bottom", "edge")]
    knees = [branch["ikf"] * value / sum(reference) for value in reference]

    def junction_current(volts):
        total = 0.0
        for saturation_current, knee in zip(parts, knees):
            ideal = saturation_current * math.expm1(volts / phit)
            total += ideal / (1 + math.sqrt(ideal / knee))
        return total

    # bisection on the junction voltage, 80 halvings
    low, high = 0.0, 3.0
    for _ in range(80):
        middle = (low + high) / 2
        if junction_current(middle) < current:
            low = middle
        else:
            high = middle
    base = branch["base_n"] * phit * math.log(1 + current / branch["base_is"])
    return (low + high) / 2 + base


@pytest.fixture(scope="module")
def printed():
    result = subprocess.run(["ngspice", "-b", "junction_branch.sp"], cwd=BENCHES,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr[-2000:]
    values = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE))
    assert len(values) == 12, result.stdout[-2000:]
    return {key: float(value) for key, value in values.items()}


# KNOWN ANSWERS AT BOTH CURRENTS AND THREE TEMPERATURES
@pytest.mark.parametrize("name", ["up", "down"])
@pytest.mark.parametrize("current", [0.3, 1.22])
@pytest.mark.parametrize("celsius", [-40, 27, 105])
def test_branch_follows_its_law(printed, name, current, celsius):
    key = f"{name}_{current:g}a_{celsius}"
    assert printed[key] == pytest.approx(branch_voltage(name, current, celsius), abs=0.005)


# FORM OF THE HIGH-CURRENT LAW
# Above the knee high injection doubles the ideal slope and the flooded base adds its own n, so the
# drop per e-fold of current is (2 + n_base) phit. That holds whatever the knee and base currents are.
@pytest.mark.parametrize("name", ["up", "down"])
@pytest.mark.parametrize("celsius", [-40, 27, 105])
def test_slope_above_the_knee(printed, name, celsius):
    slope = (printed[f"{name}_1.22a_{celsius}"] - printed[f"{name}_0.3a_{celsius}"]) / math.log(1.22 / 0.3)
    expected = (2 + BRANCHES[name]["base_n"]) * thermal_voltage(celsius + 273.15)
    assert slope == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("name", ["up", "down"])
def test_slope_follows_absolute_temperature(printed, name):
    slopes = {celsius: (printed[f"{name}_1.22a_{celsius}"] - printed[f"{name}_0.3a_{celsius}"]) / (celsius + 273.15)
              for celsius in (-40, 27, 105)}
    assert slopes[-40] == pytest.approx(slopes[105], rel=0.03)
    assert slopes[27] == pytest.approx(slopes[105], rel=0.03)
