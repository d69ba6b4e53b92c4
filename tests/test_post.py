import numpy as np
import pytest
from scipy.optimize import brentq

from postrun import run_post

TAUS = (0.5e-6, 1e-6, 2e-6, 0.25e-6)
RANGE_TAUS = (0.3e-6, 0.5e-6, 1e-6, 0.2e-6)


def test_startup_settling_per_output(tmp_path):
    code, figures, _ = run_post("startup", "startup_settling", tmp_path)
    assert code == 0
    expected = [tau * np.log(100) * 1e6 for tau in TAUS]
    assert figures["settle_us"] == pytest.approx(expected, rel=0.02)
    assert figures["peak_ratio"] == pytest.approx([1.0] * 4, abs=1e-3)


def test_startup_garbled_fails(tmp_path):
    code, figures, error = run_post("startup", "startup_garbled", tmp_path)
    assert code != 0 and not figures
    assert "t_ref_us" in error


def test_startup_unsettled_output_has_no_value(tmp_path):
    code, figures, _ = run_post("startup", "startup_unsettled", tmp_path)
    assert code == 0
    assert figures["not_settled"] == [3]
    settle = figures["settle_us"]
    assert np.isnan(settle[2])
    expected = [tau * np.log(100) * 1e6 for k, tau in enumerate(TAUS) if k != 2]
    assert [settle[0], settle[1], settle[3]] == pytest.approx(expected, rel=0.02)


def test_startup_all_zero_fails(tmp_path):
    code, figures, error = run_post("startup", "startup_all_zero", tmp_path)
    assert code != 0 and not figures
    assert "final value is zero" in error


def test_range_both_directions(tmp_path):
    code, figures, _ = run_post("range", "range_steps", tmp_path)
    assert code == 0
    expected = []
    for tau in RANGE_TAUS:
        # a 60 uA step, judged within 1% of 80 uA going up and of 20 uA going down
        expected += [tau * np.log(60 / 0.8) * 1e6, 1.5 * tau * np.log(60 / 0.2) * 1e6]
    assert figures["settle_us"] == pytest.approx(expected, rel=0.03)
    # clean exponential steps, no overshoot or reversal
    assert figures["peak_ratio"] == pytest.approx([1.0] * 8, rel=0.01)
    assert figures["floor_ratio"] == pytest.approx([1.0] * 8, rel=0.01)
    assert figures["vpm_step_mv"] == pytest.approx([30, 20], rel=0.02)
    assert figures["vpc_step_mv"] == pytest.approx([50, 40], rel=0.02)


def test_loop_margin(tmp_path):
    code, figures, _ = run_post("loop", "loop_two_pole", tmp_path)
    assert code == 0
    loop = lambda f: 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 2e6))
    crossover = brentq(lambda f: abs(loop(f)) - 1, 1e4, 1e8)
    assert figures["pm_deg"][0] == pytest.approx(180 + np.degrees(np.angle(loop(crossover))), abs=0.3)
    assert figures["ugf_hz"][0] == pytest.approx(crossover, rel=0.01)
    assert figures["dc_gain_db"][0] == pytest.approx(60, abs=0.01)


def test_loop_in_zero_state_fails(tmp_path):
    code, figures, error = run_post("loop", "loop_zero_state", tmp_path)
    assert code != 0 and not figures
    assert "working state" in error


def test_unknown_kind_fails(tmp_path):
    code, _, _ = run_post("nothing", "loop_two_pole", tmp_path)
    assert code == 2
