import numpy as np

from .settle import check_trace
from .table import MeasureError


def crossings(time, signal, level, band):
    """Times at which signal crosses level on its way from one side of level +- band to the other.

    A passage counts once it has left the band on the far side, so noise on a slow edge that
    recrosses level inside the band is not counted again. Its time is the first crossing of
    level within the passage. level and band may be numbers or traces sampled with signal.
    """
    time, signal = check_trace(time, signal)
    level = np.broadcast_to(np.asarray(level, dtype=float), signal.shape)
    band = np.broadcast_to(np.asarray(band, dtype=float), signal.shape)
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(band))):
        raise MeasureError("level or band holds a value that is not finite")
    if np.any(band <= 0):
        raise MeasureError("band must be positive")

    side = np.where(signal > level + band, 1, np.where(signal < level - band, -1, 0))
    outside = np.flatnonzero(side)
    changes = np.flatnonzero(np.diff(side[outside]) != 0)

    times = []
    for change in changes:
        first, last = outside[change], outside[change + 1]
        distance = signal[first:last + 1] - level[first:last + 1]
        beyond = np.flatnonzero(np.sign(distance) != np.sign(distance[0]))[0]
        before, after = first + beyond - 1, first + beyond
        fraction = distance[beyond - 1] / (distance[beyond - 1] - distance[beyond])
        times.append(float(time[before] + fraction * (time[after] - time[before])))
    return times
