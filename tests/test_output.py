import math

import pytest

from measure.output import current_times_resistance
from measure.table import MeasureError
from postrun import run_post


@pytest.mark.parametrize("hold, stepped", [(0.4, 0.45), (1.4, 1.35)])
def test_known_source_either_step(hold, stepped):
    # 20 uA from 10 Mohm reads 200 V, whichever way the output is stepped
    change = -(stepped - hold) / 10e6
    assert current_times_resistance(20e-6, change, hold, stepped) == pytest.approx(200)


def test_softer_source_reads_lower():
    assert current_times_resistance(80e-6, -5e-9, 0.4, 0.45) == pytest.approx(800)
    assert current_times_resistance(80e-6, -10e-9, 0.4, 0.45) == pytest.approx(400)


def test_current_that_rises_with_the_output_is_negative():
    assert current_times_resistance(20e-6, 1e-9, 0.4, 0.45) == pytest.approx(-1000)


@pytest.mark.parametrize(
    "current, change, hold, stepped",
    [
        (0.0, -1e-9, 0.4, 0.45),
        (-20e-6, -1e-9, 0.4, 0.45),
        (20e-6, 0.0, 0.4, 0.45),
        (20e-6, -1e-9, 0.4, 0.4),
        (20e-6, math.nan, 0.4, 0.45),
    ],
)
def test_bad_step_fails(current, change, hold, stepped):
    with pytest.raises(MeasureError):
        current_times_resistance(current, change, hold, stepped)


def test_post_reads_the_log(tmp_path):
    code, figures, _ = run_post("output_resistance", "output_resistance", tmp_path)
    assert code == 0
    assert figures["rout_v"] == pytest.approx([500], rel=1e-3)


def test_post_without_the_change_fails(tmp_path):
    code, figures, error = run_post("output_resistance", "output_resistance_no_change", tmp_path)
    assert code != 0 and not figures
    assert "step_change_a" in error
