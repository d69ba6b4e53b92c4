import numpy as np
import pytest

from measure.supply import largest_departure, ripple_at, ripple_peak
from measure.table import MeasureError
from postrun import run_post

STEP_DOWN = ((0.20, 0.2e-6), (0.10, 0.4e-6), (0.05, 0.8e-6), (0.40, 0.1e-6))
STEP_UP = ((-0.30, 0.3e-6), (0.08, 0.6e-6), (-0.02, 1.2e-6), (0.15, 0.15e-6))


def test_supply_step_settling_per_output_and_step(tmp_path):
    code, figures, _ = run_post("supply_step", "supply_step", tmp_path)
    assert code == 0
    expected = []
    for (depth_down, tau_down), (depth_up, tau_up) in zip(STEP_DOWN, STEP_UP):
        # an exponential recovery of depth d enters the 1% band after tau ln(100 d)
        expected += [tau_down * np.log(100 * abs(depth_down)) * 1e6, tau_up * np.log(100 * abs(depth_up)) * 1e6]
    assert figures["settle_us"] == pytest.approx(expected, rel=0.02)


def test_supply_step_departure_of_out1(tmp_path):
    code, figures, _ = run_post("supply_step", "supply_step", tmp_path)
    assert code == 0
    # a 20% dip on the way down and a 30% overshoot on the way up
    assert figures["departure_pct"] == pytest.approx([20, 30], rel=0.01)


@pytest.mark.parametrize("case, word", [("supply_step_no_up", "step_up_us"), ("supply_step_no_out3", "i_out3")])
def test_supply_step_missing_input_fails(tmp_path, case, word):
    code, figures, error = run_post("supply_step", case, tmp_path)
    assert code != 0 and not figures
    assert word in error


def test_supply_step_missing_folder_fails(tmp_path):
    code, figures, _ = run_post("supply_step", "no_such_case", tmp_path)
    assert code != 0 and not figures


def test_ripple_guard_fails_in_the_zero_state(tmp_path):
    code, figures, error = run_post("guard", "loop_zero_state", tmp_path)
    assert code != 0 and not figures
    assert "working state" in error


def test_ripple_guard_passes_at_the_working_point(tmp_path):
    code, figures, _ = run_post("guard", "loop_two_pole", tmp_path)
    assert code == 0
    assert figures["op_branch_checked_ua"] == [9.5]


@pytest.mark.parametrize("first, second", [(0.25, -0.1), (-0.1, 0.25), (-0.25, 0.1), (0.1, -0.25)])
def test_departure_takes_the_larger_excursion_either_sign(first, second):
    time = np.linspace(0, 10e-6, 10001)
    signal = np.full_like(time, 20e-6)
    signal[(time > 2e-6) & (time < 2.2e-6)] *= 1 + first
    signal[(time > 5e-6) & (time < 5.2e-6)] *= 1 + second
    assert largest_departure(time, signal, 1e-6, 10e-6) == pytest.approx(0.25)


def test_departure_is_relative_to_the_final_value():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.where(time < 3e-6, 10e-6, 20e-6)
    assert largest_departure(time, signal, 1e-6, 10e-6) == pytest.approx(0.5)
    assert largest_departure(time, -signal, 1e-6, 10e-6) == pytest.approx(0.5)


@pytest.mark.parametrize(
    "time, signal, start, stop",
    [
        (np.linspace(0, 1, 11), np.zeros(11), 0.0, 1.0),
        (np.linspace(0, 1, 11), np.ones(11), 0.5, 2.0),
        (np.linspace(0, 1, 11), np.r_[np.ones(10), np.nan], 0.0, 1.0),
        (np.linspace(0, 1, 11), np.ones(10), 0.0, 1.0),
    ],
)
def test_departure_bad_trace_fails(time, signal, start, stop):
    with pytest.raises(MeasureError):
        largest_departure(time, signal, start, stop)


def two_peaks(first, second):
    frequency = np.logspace(3, 7.3, 431)
    ripple = 2 + first * np.exp(-np.log(frequency / 30e3) ** 2) + second * np.exp(-np.log(frequency / 300e3) ** 2)
    return frequency, ripple


@pytest.mark.parametrize("first, second, where", [(9.0, 5.0, 30e3), (5.0, 9.0, 300e3)])
def test_ripple_peak_takes_the_larger_in_either_order(first, second, where):
    peak, frequency = ripple_peak(*two_peaks(first, second), 10e3, 1e6)
    assert peak == pytest.approx(11.0, rel=0.01)
    assert frequency == pytest.approx(where, rel=0.03)


def test_ripple_peak_ignores_what_lies_outside_the_band():
    frequency = np.logspace(3, 7.3, 431)
    ripple = np.where(frequency > 2e6, 50.0, 1.0) + np.where(frequency < 5e3, 40.0, 0.0)
    ripple[np.argmin(abs(frequency - 100e3))] = 7.0
    assert ripple_peak(frequency, ripple, 10e3, 1e6) == pytest.approx((7.0, 100e3), rel=0.01)


def test_ripple_at_interpolates_on_a_log_axis():
    frequency = np.array([1e6, 1e8])
    assert ripple_at(frequency, np.array([2.0, 6.0]), 1e7) == pytest.approx(4.0)


@pytest.mark.parametrize("low, high", [(100.0, 1e6), (10e3, 1e9)])
def test_ripple_band_outside_the_sweep_fails(low, high):
    with pytest.raises(MeasureError):
        ripple_peak(*two_peaks(1, 1), low, high)


def test_ripple_post_reads_the_sweep(tmp_path):
    code, figures, _ = run_post("ripple", "supply_ripple", tmp_path)
    assert code == 0
    assert figures["op_branch_checked_ua"] == [10.0]
    assert figures["ripple_pct_v"] == pytest.approx([11.0], rel=0.01)
    assert figures["ripple_peak_hz"] == pytest.approx([300e3], rel=0.03)
    assert figures["ripple_10meg_pct_v"] == pytest.approx([2.0], rel=0.01)


@pytest.mark.parametrize("case, word", [("supply_ripple_garbled", "ripple.txt"), ("loop_zero_state", "working state")])
def test_ripple_post_bad_input_fails(tmp_path, case, word):
    code, figures, error = run_post("ripple", case, tmp_path)
    assert code != 0 and not figures
    assert word in error
