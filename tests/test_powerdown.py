import numpy as np
import pytest

from measure.settle import NotSettled, fall_time
from measure.table import MeasureError
from postrun import run_post

WAKE_TAUS = (1e-6, 2e-6, 0.5e-6, 1.5e-6)
OFF_TAUS = (0.1e-6, 0.05e-6, 0.2e-6, 0.3e-6)


def wake_times(wake, fall):
    """Wake after the edges at 30 us and 90 us, then after the 100 ns pulse, in us."""
    depth = 1 - np.exp(-0.1e-6 / fall)
    return [wake * np.log(100) * 1e6, wake * np.log(100) * 1e6, wake * np.log(100 * depth) * 1e6]


def test_powerdown_edges(tmp_path):
    code, figures, _ = run_post("powerdown", "powerdown_edges", tmp_path)
    assert code == 0
    expected = [time for wake, fall in zip(WAKE_TAUS, OFF_TAUS) for time in wake_times(wake, fall)]
    assert figures["wake_us"] == pytest.approx(expected, rel=0.03)
    assert figures["off_us"] == pytest.approx([fall * np.log(100) * 1e6 for fall in OFF_TAUS], rel=0.03)
    assert figures["idd_ramp_off_na"] == pytest.approx([3], rel=1e-3)
    assert figures["idd_off_na"] == pytest.approx([5], rel=1e-3)
    # each output's own leakage after the ramp and after enable falls, outputs in order
    assert figures["out_off_na"] == pytest.approx([0.3, 0.3, 0.6, 0.6, 0.9, 0.9, 1.2, 1.2], rel=1e-3)
    assert figures["final_fraction"] == pytest.approx([1.0] * 12, abs=2e-3)


def test_powerdown_locked_and_stuck_outputs_have_no_value(tmp_path):
    code, figures, _ = run_post("powerdown", "powerdown_locked", tmp_path)
    assert code == 0
    assert figures["locked"] == [2, 2]
    assert figures["still_on"] == [3]
    wake = figures["wake_us"]
    assert np.isnan(wake[4]) and np.isnan(wake[5])
    assert wake[3] == pytest.approx(WAKE_TAUS[1] * np.log(100) * 1e6, rel=0.03)
    off = figures["off_us"]
    assert np.isnan(off[2])
    assert [off[0], off[1], off[3]] == pytest.approx([fall * np.log(100) * 1e6 for k, fall in enumerate(OFF_TAUS) if k != 2], rel=0.03)


def test_powerdown_locked_output_reads_its_final(tmp_path):
    code, figures, _ = run_post("powerdown", "powerdown_locked", tmp_path)
    assert code == 0
    # output 2 ends its second and third time on at its leakage alone
    assert figures["final_fraction"][3:6] == pytest.approx([1.0, 0.6e-9 / 20e-6, 0.6e-9 / 20e-6], rel=2e-3)


def test_powerdown_without_supply_column_fails(tmp_path):
    code, figures, error = run_post("powerdown", "powerdown_no_supply", tmp_path)
    assert code != 0 and not figures
    assert "i_vdd" in error


def test_powerdown_missing_edge_fails(tmp_path):
    code, figures, error = run_post("powerdown", "powerdown_no_pulse", tmp_path)
    assert code != 0 and not figures
    assert "edge_pulse_us" in error


def test_fall_time_of_a_decay():
    time = np.linspace(0, 20e-6, 4001)
    for sign in (1, -1):
        signal = sign * 5e-6 * np.exp(-np.clip(time - 2e-6, 0, None) / 0.4e-6)
        assert fall_time(time, signal, 2e-6, 5e-6) == pytest.approx(0.4e-6 * np.log(100), rel=0.01)


def test_fall_time_never_falling():
    time = np.linspace(0, 20e-6, 401)
    with pytest.raises(NotSettled):
        fall_time(time, np.full_like(time, 5e-6), 2e-6, 5e-6)


def test_fall_time_zero_level_fails():
    time = np.linspace(0, 20e-6, 401)
    with pytest.raises(MeasureError):
        fall_time(time, np.zeros_like(time), 2e-6, 0.0)


PULSE_PEAKS = ((1.0, 1.3, 1.0, 2.5, 1.0), (1.8, 1.0, 1.0, 1.0, 1.0), (1.0, 1.0, 1.0, 1.0, 3.2), (1.0, 1.0, 1.2, 1.0, 1.0))


def test_powerdown_peak_after_every_rise(tmp_path):
    code, figures, _ = run_post("powerdown", "powerdown_pulses", tmp_path)
    assert code == 0
    # after the ramp, after enable low, and after the pulses of 100 ns, 20 ns and 1 us, outputs in order
    assert figures["peak_ratio"] == pytest.approx([peak for peaks in PULSE_PEAKS for peak in peaks], rel=1e-6)
    # each spike ends 1.5 us after its rise, and a wake without one is settled at once
    wakes = [1.5 if peak != 1.0 else 0.0 for peaks in PULSE_PEAKS for peak in peaks]
    assert figures["wake_us"] == pytest.approx(wakes, abs=0.02)
    assert figures["final_fraction"] == pytest.approx([1.0] * 20, rel=1e-6)


def test_powerdown_clean_wakes_peak_at_one(tmp_path):
    code, figures, _ = run_post("powerdown", "powerdown_edges", tmp_path)
    assert code == 0
    assert figures["peak_ratio"] == pytest.approx([1.0] * 12, abs=1e-3)


def test_powerdown_locked_output_has_no_peak(tmp_path):
    code, figures, _ = run_post("powerdown", "powerdown_locked", tmp_path)
    assert code == 0
    peaks = figures["peak_ratio"]
    assert np.isnan(peaks[4]) and np.isnan(peaks[5])
