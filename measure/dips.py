import numpy as np

from .table import MeasureError

# levels are read this long before the edge that ends them, clear of the edge's first step
READ_BEFORE = 0.1e-6


def windows(starts, rises, returns, end):
    """(start, rise, back, stop) of each dip: the supply starts to fall, starts to rise, is back
    at vdd, and the recovery window stops where the next dip starts or the trace ends."""
    if not starts:
        raise MeasureError("no dip in the log")
    if not len(starts) == len(rises) == len(returns):
        raise MeasureError("dip_start_us, dip_rise_us and dip_return_us differ in number")
    stops = list(starts[1:]) + [end]
    dips = list(zip(starts, rises, returns, stops))
    for start, rise, back, stop in dips:
        if not start < rise < back < stop - READ_BEFORE:
            raise MeasureError("dip edges out of order or outside the trace")
    return dips


def level_before(time, signal, edge):
    if not time[0] <= edge - READ_BEFORE:
        raise MeasureError("level read before the start of the trace")
    return float(np.interp(edge - READ_BEFORE, time, signal))

