import numpy as np
import pytest

from measure.edges import crossings
from measure.table import MeasureError, read_table
from postrun import CASES, run_post


def test_pins_one_clean_edge(tmp_path):
    code, figures, _ = run_post("pins", "pins_one", tmp_path)
    assert code == 0
    # the supply rises from 2 nA to 6 nA across the open window, and is far higher on either side
    assert figures["idd_open_na"] == [pytest.approx(4.0, rel=1e-3)]
    assert figures["enable_crossings"] == [1]
    assert figures["first_crossing_us"] == [pytest.approx(80.0, abs=0.05)]
    assert figures["peak_ratio"] == pytest.approx([1.2, 2.6, 1.0, 1.7], rel=1e-6)


def test_pins_three_noisy_edges(tmp_path):
    code, figures, _ = run_post("pins", "pins_three", tmp_path)
    assert code == 0
    assert figures["enable_crossings"] == [3]
    assert figures["first_crossing_us"] == [pytest.approx(50.0, abs=1.0)]
    # spikes after the first crossing count, the one on out2 before it does not
    assert figures["peak_ratio"] == pytest.approx([3.0, 1.0, 1.4, 1.0], rel=1e-6)


def test_pins_noisy_edges_cross_mid_rail_many_times():
    trace = read_table(CASES / "pins_three" / "pins.txt")
    ramp = (trace["time"] >= 31e-6) & (trace["time"] <= 131e-6)
    above = trace["v_enable_on"][ramp] > trace["v_supply"][ramp] / 2
    assert np.count_nonzero(np.diff(above.astype(int))) > 6


def test_pins_enable_on_stuck_at_mid_rail_never_crosses(tmp_path):
    code, figures, _ = run_post("pins", "pins_none", tmp_path)
    assert code == 0
    assert figures["enable_crossings"] == [0]
    assert "first_crossing_us" not in figures
    assert len(figures["peak_ratio"]) == 4 and all(np.isnan(figures["peak_ratio"]))


@pytest.mark.parametrize(
    "case, message",
    [
        ("pins_garbled", "not a number"),
        ("pins_no_supply", "v_supply"),
        ("pins_no_ramp_end", "ramp_to_us"),
        ("pins_ramp_past_trace", "outside the trace"),
        ("pins_no_trace", "no such file"),
    ],
)
def test_pins_broken_input_fails(tmp_path, case, message):
    code, figures, error = run_post("pins", case, tmp_path)
    assert code != 0 and not figures
    assert message in error


def test_crossings_of_a_sine():
    time = np.linspace(0, 10e-6, 10001)
    signal = 0.9 + 0.9 * np.sin(2 * np.pi * 300e3 * time)
    expected = [k / 600e3 for k in range(1, 6)]
    assert crossings(time, signal, 0.9, 0.18) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("direction", [1, -1])
def test_crossing_either_way(direction):
    time = np.linspace(0, 4e-6, 4001)
    signal = 0.9 + direction * 0.9 * np.clip((time - 1e-6) / 2e-6, -0.5, 0.5) * 2
    assert crossings(time, signal, 0.9, 0.18) == pytest.approx([1e-6], abs=2e-9)


def test_crossing_level_follows_a_trace():
    time = np.linspace(0, 4e-6, 4001)
    supply = np.full_like(time, 1.6)
    signal = 1.8 * time / 4e-6
    # mid-rail of a 1.6 V supply is 0.8 V, reached at 1.78 us
    assert crossings(time, signal, supply / 2, 0.1 * supply) == pytest.approx([0.8 / 1.8 * 4e-6], abs=2e-9)


def test_start_inside_the_band_is_no_crossing():
    time = np.linspace(0, 4e-6, 4001)
    signal = 0.9 + 0.9 * np.clip((time - 1e-6) / 2e-6, 0, 1)
    assert crossings(time, signal, 0.9, 0.18) == []


def test_noise_inside_the_band_counts_once():
    time = np.linspace(0, 40e-6, 40001)
    noise = 0.05 * np.random.default_rng(3).standard_normal(time.size)
    signal = 1.8 * np.clip((time - 10e-6) / 20e-6, 0, 1) + noise
    times = crossings(time, signal, 0.9, 0.18)
    assert len(times) == 1
    assert times[0] == pytest.approx(20e-6, abs=1e-6)


@pytest.mark.parametrize("band", [0.0, -0.1, np.nan])
def test_crossings_bad_band_fails(band):
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        crossings(time, time * 1e6, 0.5, band)


def test_crossings_garbled_signal_fails():
    time = np.linspace(0, 1e-6, 11)
    signal = time * 1e6
    signal[4] = np.nan
    with pytest.raises(MeasureError):
        crossings(time, signal, 0.5, 0.1)
