import numpy as np
import pytest

from measure.settle import peak_ratio, peak_step, settle_time, step_extremes
from measure.table import MeasureError

TAU = 1e-6


def rising(start=0.0, final=20e-6):
    time = np.linspace(0, 20 * TAU, 20001)
    signal = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / TAU)))
    return time, signal


def test_exponential_settles_in_tau_ln100():
    time, signal = rising()
    assert settle_time(time, signal, 0.0) == pytest.approx(TAU * np.log(100), rel=2e-3)


def test_band_is_relative_to_final():
    time, signal = rising()
    assert settle_time(time, signal, 0.0, tolerance=0.1) == pytest.approx(TAU * np.log(10), rel=2e-3)


def test_measured_from_start():
    time, signal = rising(start=3 * TAU)
    assert settle_time(time, signal, 3 * TAU) == pytest.approx(TAU * np.log(100), rel=2e-3)


def test_negative_final_and_falling_edge():
    time, signal = rising(final=-5e-6)
    assert settle_time(time, signal, 0.0) == pytest.approx(TAU * np.log(100), rel=2e-3)


def glitches(first, second):
    time = np.linspace(0, 10e-6, 10001)
    signal = np.full_like(time, 20e-6)
    signal[(time > 2e-6) & (time < 2.5e-6)] *= 1 + first
    signal[(time > 5e-6) & (time < 5.5e-6)] *= 1 + second
    return time, signal


@pytest.mark.parametrize("first, second", [(0.2, 0.03), (0.03, 0.2), (-0.2, 0.03), (0.03, -0.2)])
def test_last_exit_counts_whichever_glitch_is_larger(first, second):
    time, signal = glitches(first, second)
    assert settle_time(time, signal, 1e-6) == pytest.approx(4.5e-6, abs=2e-9)


def test_already_settled_is_zero():
    time = np.linspace(0, 1e-6, 11)
    assert settle_time(time, np.full(11, 1.0), 0.0) == 0.0


@pytest.mark.parametrize(
    "time, signal, start",
    [
        (np.linspace(0, 1, 10), np.ones(9), 0.0),
        (np.linspace(0, 1, 10), np.r_[np.ones(9), np.nan], 0.0),
        (np.linspace(1, 0, 10), np.ones(10), 0.5),
        (np.linspace(0, 1, 10), np.zeros(10), 0.5),
        (np.linspace(0, 1, 10), np.ones(10), 2.0),
        (np.array([0.0]), np.array([1.0]), 0.0),
    ],
)
def test_bad_trace_fails(time, signal, start):
    with pytest.raises(MeasureError):
        settle_time(time, signal, start)


def test_still_moving_at_the_end_fails():
    time = np.linspace(0, 1e-6, 101)
    signal = np.linspace(0, 1, 101)
    signal[-1] = 0.5
    with pytest.raises(MeasureError):
        settle_time(time, signal, 0.0)


def test_peak_step_both_signs():
    time = np.linspace(0, 10e-6, 1001)
    base = np.full_like(time, 0.5)
    bump = 0.03 * np.exp(-(((time - 4e-6) / 0.3e-6) ** 2))
    assert peak_step(time, base + bump, 2e-6, 8e-6) == pytest.approx(0.03, rel=1e-3)
    assert peak_step(time, base - 2 * bump, 2e-6, 8e-6) == pytest.approx(0.06, rel=1e-3)


def test_peak_step_window_outside_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        peak_step(time, np.ones(11), 0.5, 2.0)



def step(overshoot=0.0, reversal=0.0, up=True):
    """20 uA to 80 uA (or back) at 2 us, with an optional spike above the top and below zero."""
    time = np.linspace(0, 10e-6, 1001)
    before, after = (20e-6, 80e-6) if up else (80e-6, 20e-6)
    signal = np.where(time < 2e-6, before, after)
    if reversal:
        signal[(time > 2e-6) & (time < 2.1e-6)] = -reversal * 20e-6
    if overshoot:
        signal[(time > 2.1e-6) & (time < 2.2e-6)] = (1 + overshoot) * 80e-6
    return time, signal


@pytest.mark.parametrize("up", [True, False])
def test_clean_step_gives_one(up):
    time, signal = step(up=up)
    assert step_extremes(time, signal, 1e-6, 10e-6) == pytest.approx((1.0, 1.0))


@pytest.mark.parametrize("up", [True, False])
def test_overshoot_and_reversal(up):
    time, signal = step(overshoot=0.4, reversal=0.5, up=up)
    assert step_extremes(time, signal, 1e-6, 10e-6) == pytest.approx((1.4, -0.5))


@pytest.mark.parametrize("first, second", [(2.5, 1.2), (1.2, 2.5)])
def test_peak_takes_the_larger_spike(first, second):
    time = np.linspace(0, 10e-6, 1001)
    signal = np.full_like(time, 40e-6)
    signal[(time > 2e-6) & (time < 2.2e-6)] = first * 40e-6
    signal[(time > 5e-6) & (time < 5.2e-6)] = second * 40e-6
    assert step_extremes(time, signal, 1e-6, 10e-6)[0] == pytest.approx(2.5)


def test_negative_currents_read_by_magnitude():
    time, signal = step(overshoot=0.4, reversal=0.5)
    assert step_extremes(time, -signal, 1e-6, 10e-6) == pytest.approx((1.4, -0.5))


def test_zero_level_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        step_extremes(time, np.zeros(11), 0.0, 1e-6)


def test_clean_rise_has_peak_ratio_one():
    time, signal = rising()
    assert peak_ratio(time, signal, 0.0) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.0, 0.3), (0.3, 1.0)])
def test_peak_ratio_takes_the_larger_overshoot(first, second):
    time, signal = glitches(first, second)
    assert peak_ratio(time, signal, 1e-6) == pytest.approx(2.0, rel=1e-9)


def test_peak_ratio_of_a_negative_current():
    time, signal = glitches(0.5, 0.0)
    assert peak_ratio(time, -signal, 1e-6) == pytest.approx(1.5, rel=1e-9)


def test_peak_ratio_judges_only_its_window():
    time, signal = glitches(1.0, 0.3)
    assert peak_ratio(time, signal, 3e-6) == pytest.approx(1.3, rel=1e-9)
    assert peak_ratio(time, signal, 1e-6, 4e-6) == pytest.approx(2.0, rel=1e-9)


def test_peak_ratio_of_a_zero_final_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        peak_ratio(time, np.zeros(11), 0.0)


def test_peak_ratio_window_outside_trace_fails():
    time, signal = rising()
    with pytest.raises(MeasureError):
        peak_ratio(time, signal, 30 * TAU)
