import numpy as np
import pytest
from scipy.optimize import brentq

from measure.loop import margins, tian_gain
from measure.table import MeasureError

FREQUENCY = np.logspace(2, 9, 1401)


def probe_runs(amplifier, zout, zload):
    """Both runs of a Tian probe between a driver (gain -amplifier, output impedance zout) and its load."""
    denominator = zload * (1 + amplifier) + zout
    i1 = -1 / denominator
    v1 = 1 + i1 * zload
    i2 = zout / denominator
    v2 = i2 * zload
    return v1, i1, v2, i2


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_tian_recovers_loop_gain_with_loading():
    s = 2j * np.pi * FREQUENCY
    amplifier = 300 / (1 + s / (2 * np.pi * 1e4))
    zout = 50e3 + 0 * s
    zload = 1 / (s * 2e-12 + 1 / 200e3)
    expected = amplifier * zload / (zload + zout)
    gain = tian_gain(*probe_runs(amplifier, zout, zload))
    assert np.allclose(gain, expected, rtol=1e-9)


def test_tian_rejects_runs_of_unequal_length():
    with pytest.raises(MeasureError):
        tian_gain(np.ones(3), np.ones(3), np.ones(3), np.ones(4))


def test_two_pole_margin():
    gain = two_pole(1000, 1e3, 2e6)
    crossover = brentq(lambda f: abs(1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 2e6))) - 1, 1e4, 1e8)
    phase = -np.degrees(np.arctan(crossover / 1e3) + np.arctan(crossover / 2e6))
    result = margins(FREQUENCY, gain)
    assert result["ugf_hz"] == pytest.approx(crossover, rel=5e-3)
    assert result["pm_deg"] == pytest.approx(180 + phase, abs=0.2)
    assert "gm_db" not in result


def test_margin_moves_with_second_pole():
    wide = margins(FREQUENCY, two_pole(1000, 1e3, 4e6))["pm_deg"]
    narrow = margins(FREQUENCY, two_pole(1000, 1e3, 1e6))["pm_deg"]
    assert wide > 70 > 55 > narrow


def test_three_pole_gain_margin():
    s = 2j * np.pi * FREQUENCY
    gain = 4 / (1 + s / (2 * np.pi * 1e5)) ** 3
    result = margins(FREQUENCY, gain)
    assert result["gm_db"] == pytest.approx(20 * np.log10(2), abs=0.05)


@pytest.mark.parametrize(
    "gain",
    [
        -two_pole(1000, 1e3, 2e6),
        two_pole(0.5, 1e3, 2e6),
        two_pole(1e12, 1e3, 1e12) * 0 + 10,
        np.r_[two_pole(1000, 1e3, 2e6)[:-1], np.nan],
    ],
)
def test_bad_loop_gain_fails(gain):
    with pytest.raises(MeasureError):
        margins(FREQUENCY, gain)


def test_frequency_must_rise():
    with pytest.raises(MeasureError):
        margins(FREQUENCY[::-1], two_pole(1000, 1e3, 2e6))


# the magnitude falls through one at 10^3.9012 Hz, rises back above it at 10^5.0988 Hz
# and falls through it again at 10^5.9012 Hz; the phase is piecewise linear in log frequency
CROSSINGS = (3.9012, 5.9012)


def peaking_gain(phase_knots, phase_values):
    decade = np.log10(FREQUENCY)
    magnitude = np.interp(decade, [2, 4.5, 5.5, 9], [1.9012, -0.5988, 0.4012, -3.0988])
    phase = np.interp(decade, phase_knots, phase_values)
    return 10**magnitude * np.exp(1j * np.radians(phase)), lambda u: np.interp(u, phase_knots, phase_values)


@pytest.mark.parametrize(
    "phase_knots, phase_values, worst",
    [
        ([2, 4, 9], [-45, -145, -45], 0),
        ([2, 9], [-45, -185], 1),
    ],
    ids=["worse_first", "worse_last"],
)
def test_lowest_margin_over_every_crossing(phase_knots, phase_values, worst):
    gain, phase_at = peaking_gain(phase_knots, phase_values)
    margin = [180 + phase_at(u) for u in CROSSINGS]
    assert abs(margin[0] - margin[1]) > 20
    result = margins(FREQUENCY, gain)
    assert result["pm_deg"] == pytest.approx(min(margin), abs=0.01)
    assert result["ugf_hz"] == pytest.approx(10 ** CROSSINGS[worst], rel=1e-4)
