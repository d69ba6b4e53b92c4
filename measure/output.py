import math

from .table import MeasureError


def current_times_resistance(current, change, hold, stepped):
    """I / (dI/dV) of a sourcing output: its current at the hold times -dV/dI over the step."""
    values = (current, change, hold, stepped)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a figure of the step is not finite")
    if not current > 0:
        raise MeasureError(f"output sources {current:.3g} A, not a current")
    if stepped == hold:
        raise MeasureError("output was not stepped")
    # no change at all would read as an infinite resistance, which no bench can show
    if change == 0:
        raise MeasureError("output current did not change with the step")
    return current * (stepped - hold) / -change
