import numpy as np
import pytest

from measure.slope import code_figures, least_step
from measure.table import MeasureError
from postrun import run_post

SLOPES = (3400, 1800, 300, -1300)


def test_linear_codes_give_their_slopes(tmp_path):
    code, figures, _ = run_post("slope", "slope_linear", tmp_path)
    assert code == 0
    for number, slope in enumerate(SLOPES):
        assert figures[f"slope_code{number}_ppm_c"] == pytest.approx([slope], rel=1e-4)
        assert figures[f"iout_27_code{number}_ua"] == pytest.approx([20.0 + number], rel=1e-6)
        # a linear current moves furthest at 125 C, 98 K from 27 C
        assert figures[f"spread_code{number}_pct"] == pytest.approx([slope * 98e-4], rel=1e-4)
    assert figures["step_ppm_c"] == pytest.approx([1500], rel=1e-4)


def test_least_step_in_either_place(tmp_path):
    code, figures, _ = run_post("slope", "slope_first_step_least", tmp_path)
    assert code == 0
    assert figures["step_ppm_c"] == pytest.approx([1500], rel=1e-4)
    assert least_step([3400, 1800, 300]) == pytest.approx(1500)
    assert least_step([3400, 1900, 300]) == pytest.approx(1500)


def test_slopes_rising_with_the_code_read_negative(tmp_path):
    code, figures, _ = run_post("slope", "slope_rising", tmp_path)
    assert code == 0
    assert figures["step_ppm_c"] == pytest.approx([-1600], rel=1e-4)


def test_spread_keeps_the_sign_of_the_larger_change_in_both_orders():
    temperatures = [-40, 27, 125]
    assert code_figures(temperatures, [0.95, 1.0, 1.02])[2] == pytest.approx(-5.0)
    assert code_figures(temperatures, [0.98, 1.0, 1.05])[2] == pytest.approx(5.0)
    assert code_figures([125, 27, -40], [1.05, 1.0, 0.98])[1] == pytest.approx(0.07 / 165 * 1e6)


def test_factor_of_two_and_sign_are_caught():
    temperatures = [-40, 27, 125]
    slope = 2000e-6
    currents = [1 + slope * (temperature - 27) for temperature in temperatures]
    _, rate, spread = code_figures(temperatures, currents)
    assert rate == pytest.approx(2000, rel=1e-6)
    assert spread == pytest.approx(19.6, rel=1e-6)
    falling = [1 - slope * (temperature - 27) for temperature in temperatures]
    _, rate, spread = code_figures(temperatures, falling)
    assert rate == pytest.approx(-2000, rel=1e-6)
    assert spread == pytest.approx(-19.6, rel=1e-6)


def test_missing_code_fails(tmp_path):
    code, figures, error = run_post("slope", "slope_no_code2", tmp_path)
    assert code != 0 and not figures
    assert "slope_code2_ua" in error


def test_missing_reference_temperature_fails(tmp_path):
    code, figures, error = run_post("slope", "slope_no_27c", tmp_path)
    assert code != 0 and not figures
    assert "27" in error


@pytest.mark.parametrize("currents", [[1.0, 1.0], [1.0, -1.0, 1.0], [1.0, np.nan, 1.0]])
def test_garbled_currents_fail(currents):
    with pytest.raises(MeasureError):
        code_figures([-40, 27, 125], currents)


def test_code_step_both_directions(tmp_path):
    code, figures, _ = run_post("code_step", "code_step", tmp_path)
    assert code == 0
    expected = []
    for tau in (0.3e-6, 0.5e-6, 1e-6, 0.2e-6):
        # a 3 uA step on 20 uA, judged within 1% of 23 uA going up and of 20 uA going down
        expected += [tau * np.log(3 / 0.23) * 1e6, tau * np.log(3 / 0.20) * 1e6]
    assert figures["settle_us"] == pytest.approx(expected, rel=0.03)


def test_code_step_missing_trace_fails(tmp_path):
    code, figures, error = run_post("code_step", "slope_linear", tmp_path)
    assert code != 0 and not figures
