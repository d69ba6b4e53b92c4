import os
import subprocess
import sys

import numpy as np
import pytest

from measure.table import MeasureError
from model import core, design
from model.characterise import Resistor, SimulationError, UnitCurves, read_noise, run_ngspice
from model.records import read_csv, spread, worst
from model.bench import model_error
from model.sweep import retarget
from postrun import CASES, ROOT

# the square law of tests/cases/make_cases.py
BETA = 100e-6
SHEET = 320.0
HEAD = 140.0


def square_law_case():
    folder = CASES / "model_square_law"
    return UnitCurves.read(folder / "unit_0.txt"), Resistor.read(folder / "resistor_0.txt")


def square_law_solution():
    unit, resistor = square_law_case()
    resistance = resistor.resistance()
    return unit, resistance, core.solve(unit, resistance)


def noise_of(**densities):
    """Every device silent except those named, which get their density; the second entry is
    the conductance, which only M3's and the pair's enter."""
    names = ("m1", "m2", "r", "m3", "pair", "load", "copy", "diode", "sink", "slice")
    noise = {name: (densities.get(name, 0.0), 1e-4) for name in names}
    return noise


def test_resistor_sheet_and_head():
    _, resistor = square_law_case()
    assert resistor.sheet == pytest.approx(SHEET, rel=1e-6)
    assert resistor.head == pytest.approx(HEAD, rel=1e-6)
    assert resistor.resistance() == pytest.approx(2 * HEAD + SHEET * 50.8 / 1.41, rel=1e-6)


def test_square_law_closed_form():
    unit, resistance, solution = square_law_solution()
    expected = 2 * (1 - 1 / np.sqrt(4)) ** 2 / (BETA * resistance**2)
    assert solution.branch == pytest.approx(expected, rel=2e-3)
    assert core.square_law_branch(BETA, resistance) == pytest.approx(expected, rel=1e-12)
    assert solution.output(0) == pytest.approx(2 * expected, rel=2e-3)
    assert solution.output(1) == pytest.approx(8 * expected, rel=2e-3)


def test_square_law_gm_r():
    # gm1 R = 2 (1 - 1/sqrt(K)) = 1, and the replica holds two unit widths at M1's density
    unit, resistance, solution = square_law_solution()
    assert core.gm_r(unit, solution.output(0), resistance, 0) == pytest.approx(2.0, rel=5e-3)
    assert core.gm_r(unit, solution.output(1), resistance, 1) == pytest.approx(8.0, rel=5e-3)


def test_k_enters_the_loop():
    unit, resistor = square_law_case()
    resistance = resistor.resistance()
    four = core.solve(unit, resistance, k=4).branch
    two = core.solve(unit, resistance, k=2).branch
    assert four / two == pytest.approx(0.25 / (1 - 1 / np.sqrt(2)) ** 2, rel=5e-3)


def test_temperature_slope_is_positive():
    # mobility falls faster than R squared rises, so the current rises with temperature while
    # gm*R stays near its square-law value; cold, M2 nears weak inversion, hence 3%
    folder = CASES / "model_temperature"
    results = []
    for index in (0, 1):
        unit = UnitCurves.read(folder / f"unit_{index}.txt")
        resistance = Resistor.read(folder / f"resistor_{index}.txt").resistance()
        solution = core.solve(unit, resistance)
        results.append((solution.output(0), core.gm_r(unit, solution.output(0), resistance), resistance))
    (cold, cold_gmr, cold_r), (hot, hot_gmr, hot_r) = results
    assert hot > cold
    beta_ratio = ((125 + 273.15) / (-40 + 273.15)) ** -1.5
    assert hot / cold == pytest.approx((cold_r / hot_r) ** 2 / beta_ratio, rel=0.03)
    assert hot_gmr == pytest.approx(cold_gmr, rel=0.03)


def test_output_noise_of_the_resistor():
    # square law, K = 4, gm1 R = 1: the branch carries twice R's noise current, the output four times
    unit, resistance, solution = square_law_solution()
    total, _ = core.output_noise(solution, unit, noise_of(r=1e-12))
    assert total == pytest.approx(4e-12, rel=1e-2)


def test_output_noise_of_m1():
    unit, resistance, solution = square_law_solution()
    total, parts = core.output_noise(solution, unit, noise_of(m1=1e-12))
    assert total == pytest.approx(4e-12, rel=1e-2)
    assert parts["r"] == 0


def test_output_noise_of_the_mirror_chain():
    unit, resistance, solution = square_law_solution()
    # the copy runs at Ib and reaches the output through the sinks' ratio of 2
    total, _ = core.output_noise(solution, unit, noise_of(copy=1e-12))
    assert total == pytest.approx(2e-12, rel=1e-9)
    total, _ = core.output_noise(solution, unit, noise_of(sink=3e-12, slice=4e-12))
    # the slice density stands for the vpm reference slice too
    assert total == pytest.approx(np.sqrt(9 + 16 + 16) * 1e-12, rel=1e-9)


@pytest.mark.parametrize("values, index, value", [([-1.5, 0.7], 0, -1.5), ([0.7, -1.5], 1, -1.5),
                                                  ([0.2, 1.1, -0.9], 1, 1.1), ([-0.9, 1.1, 0.2], 1, 1.1)])
def test_worst_pick_both_orders(values, index, value):
    assert worst(values) == (index, value)


def test_spread_both_orders():
    assert spread([3.0, -1.0, 2.0]) == (-1.0, 3.0)
    assert spread([2.0, -1.0, 3.0]) == (-1.0, 3.0)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(MeasureError):
        worst(values)


@pytest.mark.parametrize("name, message", [("unit_9.txt", "no such file"), ("unit_0.txt", "not a number"),
                                           ("unit_1.txt", "grid")])
def test_missing_garbled_or_truncated_unit_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        UnitCurves.read(CASES / "model_garbled" / name)


def test_resistor_without_long_column_fails():
    with pytest.raises(MeasureError, match="v_long"):
        Resistor.read(CASES / "model_garbled" / "resistor_1.txt")


def test_current_outside_the_curves_fails():
    unit, _ = square_law_case()
    with pytest.raises(MeasureError, match="outside"):
        unit.gate_voltage(1.0, 0.0)
    with pytest.raises(MeasureError, match="outside"):
        unit.gate_voltage(10e-6, 0.8)


def test_noise_lines():
    text = "noise run\ndevice_noise m1 2.0e-12 1.5e4\ndevice_noise r 1.1e-12 1.2e4\n"
    noise = read_noise(text, ["m1", "r"])
    assert noise["m1"] == pytest.approx((2.0e-12, 1 / 1.5e4))
    with pytest.raises(MeasureError, match="missing for m2"):
        read_noise(text, ["m1", "m2"])
    with pytest.raises(MeasureError, match="not a positive number"):
        read_noise("device_noise m1 nan 1.5e4\n", ["m1"])
    with pytest.raises(MeasureError, match="twice"):
        read_noise(text + "device_noise r 1.1e-12 1.2e4\n", ["m1", "r"])


def test_design_constants():
    assert design.K == 4
    assert design.output_ratio(0) == pytest.approx(2.0)
    assert design.output_ratio(1) == pytest.approx(8.0)


def test_retarget_header():
    text = "* tt\n.temp 27\n.param vdd=1.8\n"
    assert retarget(text, -40, 1.62) == "* tt\n.temp -40\n.param vdd=1.62\n"


def test_retarget_header_without_temperature_fails():
    with pytest.raises(Exception, match="temp"):
        retarget("* tt\n.param vdd=1.8\n", -40, 1.62)


def test_sweep_csv_missing_column_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("temp,vdd\n-40,1.62\n")
    with pytest.raises(MeasureError, match="model_iout_ua"):
        read_csv(path, ["temp", "model_iout_ua"])


def test_bench_without_corner_fails():
    environment = {"PATH": os.environ.get("PATH", "/usr/bin:/bin")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def sweep_folder(root, corner, error):
    folder = root / "spec" / "sweep" / corner
    folder.mkdir(parents=True)
    (folder / "sweep.csv").write_text(
        "temp,vdd,model_branch_ua,model_iout_ua,model_gmr\n"
        "-40,1.8,7.5,15.0,1.66\n27,1.8,10.0,20.0,1.61\n125,1.8,13.0,26.0,1.56\n")
    (folder / "circuit.csv").write_text(
        "temp,vdd,iout_ua,gmr,model_error_pct,model_gmr_error_pct\n"
        f"-40,1.62,15.0,1.66,{error},0.1\n125,1.98,26.0,1.56,-0.3,{-error}\n")


def test_sweep_report_lists_a_failed_corner(tmp_path):
    for corner, error in (("tt", 0.2), ("ss_cold", -0.7), ("ss_hot", 0.4), ("ff_cold", 0.1)):
        sweep_folder(tmp_path, corner, error)
    out = tmp_path / "record.md"
    result = subprocess.run([sys.executable, "-m", "model.report", str(tmp_path), str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    text = out.read_text()
    assert "## Failed runs" in text and "- ff_hot:" in text
    # the worst of (-0.7, -0.3) and of (0.1, 0.7), by magnitude
    assert "| ss_cold | ss, resistor and capacitor high | 15.00 to 26.00 uA | 1.5600 to 1.6600 | -0.70% (-40 C, 1.62 V) | +0.70% (125 C, 1.98 V) |" in text


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nosuchnode)\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        run_ngspice(deck, tmp_path)


def test_ngspice_clean_run(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n")
    assert "vb = 0.75" in run_ngspice(deck, tmp_path)


@pytest.mark.parametrize("transient, operating", [(20.1, 19.0), (19.0, 20.1)])
def test_model_error_takes_the_worse_state(transient, operating):
    assert model_error(20.0, transient, operating) == pytest.approx((20.0 / 19.0 - 1) * 100, rel=1e-9)


def test_model_error_of_one_state():
    assert model_error(20.0, 10.0, 10.0) == pytest.approx(100.0)
    assert model_error(5.0, 10.0, 10.0) == pytest.approx(-50.0)


def test_model_error_without_current_fails():
    with pytest.raises(MeasureError, match="not positive"):
        model_error(20.0, 20.0, 0.0)
