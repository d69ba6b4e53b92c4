import numpy as np

from .settle import check_trace
from .table import MeasureError


def largest_departure(time, signal, start, stop):
    """Largest distance of signal from its value at stop, within [start, stop], over that value."""
    time, signal = check_trace(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("window outside the trace")
    final = np.interp(stop, time, signal)
    if final == 0:
        raise MeasureError("final value is zero")
    window = (time >= start) & (time <= stop)
    return float(np.max(np.abs(signal[window] - final)) / abs(final))
