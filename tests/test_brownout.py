import numpy as np
import pytest

from measure.dips import windows
from measure.settle import peak_ratio
from measure.table import MeasureError
from postrun import run_post

TAUS = ((0.5e-6, 1e-6, 2e-6, 0.8e-6), (1e-6, 2e-6, 0.5e-6, 5e-6), (2e-6, 0.5e-6, 1e-6, 0.3e-6))
BUMPS = ((1.2, 0.3), (0.3, 1.2), (0.8, 0.1), (0.1, 0.8))
BUMP_TIME = 4e-6
BUMP_WIDTH = 0.3e-6
CREEP_TAU = 15e-6
# from the supply's return to 100 ns before the next dip or the end of the trace
WINDOW = 39.9e-6


def test_brownout_recovery_per_dip_and_output(tmp_path):
    code, figures, _ = run_post("brownout", "brownout_recovery", tmp_path)
    assert code == 0
    # dips in order, outputs in order within each
    expected = [tau * np.log(100) * 1e6 for dip in TAUS for tau in dip]
    assert figures["settle_us"] == pytest.approx(expected, rel=0.02)
    # output 4 is still 3.4e-4 short of its level when the third dip starts
    short = np.exp(-WINDOW / 5e-6)
    fractions = [1.0] * 12
    fractions[7] = 1 - short
    fractions[11] = 1 / (1 - short)
    assert figures["final_fraction"] == pytest.approx(fractions, rel=1e-4)
    assert figures["peak_ratio"] == pytest.approx(fractions, abs=2e-4)


def test_brownout_peak_is_the_larger_overshoot_in_either_order(tmp_path):
    code, figures, _ = run_post("brownout", "brownout_overshoot", tmp_path)
    assert code == 0
    # overshoots halve at each dip; output 1's spike while the first dip falls is outside the window
    expected = [1 + 0.5**dip * max(bumps) for dip in range(3) for bumps in BUMPS]
    assert figures["peak_ratio"] == pytest.approx(expected, rel=1e-4)
    assert figures["final_fraction"] == pytest.approx([1.0] * 12, rel=1e-6)


def test_brownout_recovery_ends_with_the_later_overshoot_in_either_order(tmp_path):
    code, figures, _ = run_post("brownout", "brownout_overshoot", tmp_path)
    assert code == 0
    expected = [(BUMP_TIME + BUMP_WIDTH * np.sqrt(np.log(100 * 0.5**dip * bumps[1]))) * 1e6
                for dip in range(3) for bumps in BUMPS]
    assert figures["settle_us"] == pytest.approx(expected, abs=0.01)


def test_brownout_output_that_stays_off_or_creeps_has_no_time(tmp_path):
    code, figures, _ = run_post("brownout", "brownout_off", tmp_path)
    assert code == 0
    # output 3 stays off from the second dip on, output 2 creeps back after the third
    assert figures["off"] == [3]
    assert figures["off_before"] == [3]
    assert figures["not_settled"] == [2]
    settle = figures["settle_us"]
    missing = (6, 9, 10)
    assert all(np.isnan(settle[index]) for index in missing)
    timed = [index for index in range(12) if index not in missing]
    expected = [TAUS[index // 4][index % 4] * np.log(100) * 1e6 for index in timed]
    assert [settle[index] for index in timed] == pytest.approx(expected, rel=0.02)
    fractions = figures["final_fraction"]
    assert fractions[6] == 0
    assert fractions[9] == pytest.approx(1 - np.exp(-WINDOW / CREEP_TAU), rel=1e-4)
    assert np.isnan(fractions[10]) and np.isnan(figures["peak_ratio"][10])
    assert figures["peak_ratio"][6] == 0


def test_brownout_missing_return_fails(tmp_path):
    code, figures, error = run_post("brownout", "brownout_no_return", tmp_path)
    assert code != 0 and not figures
    assert "dip_return_us" in error


def test_brownout_garbled_trace_fails(tmp_path):
    code, figures, error = run_post("brownout", "brownout_garbled", tmp_path)
    assert code != 0 and not figures
    assert "not a number" in error


def test_brownout_trace_ending_inside_a_dip_fails(tmp_path):
    code, figures, error = run_post("brownout", "brownout_short", tmp_path)
    assert code != 0 and not figures
    assert "outside the trace" in error


def test_dip_edges_out_of_order_fail():
    with pytest.raises(MeasureError):
        windows([40e-6], [48e-6], [47e-6], 100e-6)
    with pytest.raises(MeasureError):
        windows([], [], [], 100e-6)


def test_peak_ratio_reads_magnitude_against_a_given_level():
    time = np.linspace(0, 10e-6, 1001)
    signal = -20e-6 * (1 + 0.5 * np.exp(-(((time - 5e-6) / 0.5e-6) ** 2)))
    assert peak_ratio(time, signal, 2e-6, 8e-6, final=-20e-6) == pytest.approx(1.5, rel=1e-6)
    assert peak_ratio(time, signal, 6.5e-6, 8e-6, final=20e-6) == pytest.approx(1 + 0.5 * np.exp(-9), rel=1e-6)
    with pytest.raises(MeasureError):
        peak_ratio(time, signal, 2e-6, 8e-6, final=0.0)
