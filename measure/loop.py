import numpy as np

from .table import MeasureError


def tian_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the two runs of a Tian probe.

    Run one drives the probe's series source, run two its shunt source; v is the
    node voltage on the driver side and i the current through the series source.
    """
    arrays = [np.asarray(x, dtype=complex) for x in (v_voltage, i_voltage, v_current, i_current)]
    if len({array.shape for array in arrays}) != 1:
        raise MeasureError("probe runs differ in length")
    v1, i1, v2, i2 = arrays
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def margins(frequency, gain):
    """Phase margin at the worst unity-gain crossing, that crossing's frequency, and the gain margin."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise MeasureError("frequency and gain differ in shape, or too few points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must rise from above zero")

    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} degrees, so the loop is not negative feedback")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")

    # a gain that peaks back above one crosses again, and the worst crossing sets the margin
    falling = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falling.size == 0:
        raise MeasureError("loop gain never falls below one")
    crossings = []
    for k in falling:
        x = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        ugf = float(np.exp(np.log(frequency[k]) + x * np.log(frequency[k + 1] / frequency[k])))
        pm = float(180 + phase[k] + x * (phase[k + 1] - phase[k]))
        crossings.append((pm, ugf))
    pm, ugf = min(crossings)

    result = {"ugf_hz": ugf, "pm_deg": pm}
    below = np.flatnonzero((phase[:-1] > -180) & (phase[1:] <= -180))
    if below.size:
        j = below[0]
        y = (-180 - phase[j]) / (phase[j + 1] - phase[j])
        level = np.exp(np.log(magnitude[j]) + y * np.log(magnitude[j + 1] / magnitude[j]))
        result["gm_db"] = float(-20 * np.log10(level))
    return result
