import numpy as np

from .table import MeasureError


def check_trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("time and signal differ in shape")
    if time.size < 2:
        raise MeasureError("trace has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("trace holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, signal


class NotSettled(MeasureError):
    """The signal is still outside its band within the hold time before the end of the trace."""


def settle_time(time, signal, start, tolerance=0.01, final=None, hold=None):
    """Time after start at which signal last enters the band of +-tolerance around final.

    The signal must then stay in the band for hold (a tenth of the trace after start by
    default), or the trace is too short to tell and the measurement fails.
    """
    time, signal = check_trace(time, signal)
    if final is None:
        final = signal[-1]
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("final value is zero, so the band is empty")
    return last_entry(time, np.abs(signal - final), band, start, hold,
                      "signal not settled long enough before the end of the trace")


def fall_time(time, signal, start, level, tolerance=0.01, hold=None):
    """Time after start at which the magnitude of signal last falls under tolerance times level.

    The signal must then stay under it for hold (a tenth of the trace after start by default),
    or it is taken as still on and NotSettled is raised.
    """
    time, signal = check_trace(time, signal)
    threshold = tolerance * abs(level)
    if threshold == 0:
        raise MeasureError("level is zero, so the threshold is empty")
    return last_entry(time, np.abs(signal), threshold, start, hold,
                      "signal not under its threshold long enough before the end of the trace")


def last_entry(time, distance, band, start, hold, late):
    """Time after start at which distance last comes within band, held there for hold."""
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} outside the trace")
    if hold is None:
        hold = 0.1 * (time[-1] - start)

    outside = (distance > band) & (time >= start)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last == time.size - 1 or time[last + 1] > time[-1] - hold:
        raise NotSettled(late)

    # interpolate the entry between the last sample outside and the next one
    error_out = distance[last] - band
    error_in = distance[last + 1] - band
    fraction = error_out / (error_out - error_in) if error_out != error_in else 1.0
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return max(entry - start, 0.0)


def peak_step(time, signal, start, stop):
    """Largest departure of signal from its value at start, within [start, stop]."""
    time, signal = check_trace(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("window outside the trace")
    before = np.interp(start, time, signal)
    window = (time >= start) & (time <= stop)
    return float(np.max(np.abs(signal[window] - before)))


def step_extremes(time, signal, start, stop):
    """Highest and lowest signal within [start, stop] against the levels before and after a step.

    The peak is taken over the larger level and the floor over the smaller one, so a step
    that moves cleanly from one level to the other gives 1 for both, an overshoot a peak
    above 1 and a reversal a negative floor.
    """
    time, signal = check_trace(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("window outside the trace")
    levels = np.abs([np.interp(start, time, signal), np.interp(stop, time, signal)])
    if levels.min() == 0:
        raise MeasureError("a level of the step is zero")
    window = (time >= start) & (time <= stop)
    peak = np.max(np.abs(signal[window])) / levels.max()
    floor = np.min(signal[window] * np.sign(signal[-1])) / levels.min()
    return float(peak), float(floor)


def peak_ratio(time, signal, start, stop=None, final=None):
    """Largest magnitude of signal within [start, stop] over the magnitude of final, which is the
    signal at stop (the end of the trace) unless given, so a clean rise gives 1 and an overshoot
    to twice the final 2."""
    time, signal = check_trace(time, signal)
    if stop is None:
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("window outside the trace")
    final = abs(np.interp(stop, time, signal) if final is None else final)
    if final == 0:
        raise MeasureError("final value is zero, so the ratio has no scale")
    window = (time >= start) & (time <= stop)
    return float(np.max(np.abs(signal[window])) / final)
