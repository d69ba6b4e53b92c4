import math

from .table import MeasureError

REFERENCE_C = 27.0


def reference_index(temperatures):
    matches = [index for index, temperature in enumerate(temperatures) if temperature == REFERENCE_C]
    if len(matches) != 1:
        raise MeasureError(f"temperatures {temperatures} hold {REFERENCE_C:g} C {len(matches)} times, not once")
    return matches[0]


def check_currents(temperatures, currents):
    if len(temperatures) < 2 or len(set(temperatures)) != len(temperatures):
        raise MeasureError(f"temperatures {temperatures} are fewer than two or repeat")
    if len(currents) != len(temperatures):
        raise MeasureError(f"{len(currents)} currents for {len(temperatures)} temperatures")
    if not all(math.isfinite(value) and value > 0 for value in currents):
        raise MeasureError(f"currents {currents} are not all positive")


def code_figures(temperatures, currents):
    """Current at 27 C, end-to-end slope in ppm/K and the signed largest change from the 27 C
    value in percent, for one code's currents at the given temperatures."""
    check_currents(temperatures, currents)
    reference = currents[reference_index(temperatures)]
    coldest = min(range(len(temperatures)), key=lambda index: temperatures[index])
    hottest = max(range(len(temperatures)), key=lambda index: temperatures[index])
    span = temperatures[hottest] - temperatures[coldest]
    slope = (currents[hottest] - currents[coldest]) / (reference * span) * 1e6
    changes = [(value / reference - 1) * 100 for value in currents]
    spread = max(changes, key=abs)
    return reference, slope, spread


def least_step(slopes):
    """Least fall of the slope from each code to the next, so slopes that rise with the code read negative."""
    if len(slopes) < 2:
        raise MeasureError("a step needs two codes or more")
    return min(slopes[index] - slopes[index + 1] for index in range(len(slopes) - 1))
