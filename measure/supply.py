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


def ripple_peak(frequency, ripple, low, high):
    """Largest ripple from low to high, and its frequency; both ends must lie inside the sweep."""
    frequency, ripple = check_trace(frequency, ripple)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"sweep from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses {low:.3g} to {high:.3g} Hz")
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 2:
        raise MeasureError("fewer than two points in the band")
    index = np.argmax(np.where(band, ripple, -np.inf))
    return float(ripple[index]), float(frequency[index])


def ripple_at(frequency, ripple, at):
    frequency, ripple = check_trace(frequency, ripple)
    if not np.all(frequency > 0):
        raise MeasureError("sweep holds a frequency that is not positive")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"sweep from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses {at:.3g} Hz")
    return float(np.interp(np.log(at), np.log(frequency), ripple))
