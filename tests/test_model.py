import os
import re
import subprocess
import sys

import numpy as np
import pytest

from measure.table import MeasureError
from model import core, design, slope
from model.characterise import Pnp, Resistor, SimulationError, UnitCurves, dc_deck, read_noise, run_ngspice
from model.records import read_csv, spread, worst
from model.bench import model_error, read_slope_runs, slope_error, slope_lines
from model.sweep import retarget
from postrun import CASES, ROOT
from test_bench_fixtures import device

# the square law of tests/cases/make_cases.py
BETA = 100e-6
SHEET = 320.0
HEAD = 140.0
# the slope cases: the made-up pnp and Rt's material
SLOPE_TEMPERATURES = (-40, 27, 125)
PNP_VBE = (0.826, 0.708, 0.523)
RT_WIDTH = 0.69
RT_LENGTHS = (25.0, 100.0)
RT_SHEET = 330.0
RT_HEAD = 260.0
# Rt of the cases: four strips of 49 um, about 94 kohm, so It is near 1.2 times Ib/4 at 27 C
RT_STRIPS = 4
RT_STRIP = 49.0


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
    # code k from 20 + k uA at 27 C, moving by (2 - k) uA up to 125 C and half that down to -40 C
    model = {code: {-40: 20.0 + code - (2 - code) / 2, 27: 20.0 + code, 125: 20.0 + code + (2 - code)}
             for code in range(4)}
    (folder / "slope.csv").write_text(
        "temp,model_vbe,model_rt_kohm,model_it_ua,model_code0_ua,model_code1_ua,model_code2_ua,model_code3_ua\n"
        + "".join(f"{t},0.7,236,3.0,{model[0][t]},{model[1][t]},{model[2][t]},{model[3][t]}\n" for t in (-40, 27, 125)))
    rows = []
    for code in range(4):
        for t in (-40, 27, 125):
            model_error = error if (code, t) == (3, 125) else 0.1
            rows.append(f"{code},{t},{model[code][t] / (1 + model_error / 100)},{model_error}\n")
    (folder / "slope_circuit.csv").write_text("code,temp,iout_ua,model_error_pct\n" + "".join(rows))


def test_sweep_report_lists_a_failed_corner(tmp_path):
    for corner, error in (("tt", 0.2), ("ss_cold", -0.7), ("ss_hot", 0.4), ("ff_cold", 0.1)):
        sweep_folder(tmp_path, corner, error)
    out = tmp_path / "record.md"
    result = subprocess.run([sys.executable, "-m", "model.report", str(tmp_path), str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    text = out.read_text()
    assert "## Failed runs" in text
    assert f"- ff_hot: {tmp_path / 'spec' / 'sweep' / 'ff_hot' / 'sweep.csv'}: no such file\n" in text
    # the worst of (-0.7, -0.3) and of (0.1, 0.7), by magnitude
    assert "| ss_cold | ss, resistor and capacitor high | 15.00 to 26.00 uA | 1.5600 to 1.6600 | -0.70% (-40 C, 1.62 V) | +0.70% (125 C, 1.98 V) |" in text
    # code 3 from 23.5, 23 and 22 uA, its 125 C transistor current 0.7% above the model's
    assert "| ss_cold | 3 | 23.000 uA | -395 ppm/K | -4.35% | -349 ppm/K | -3.58% | -0.70% (125 C) |" in text
    assert "| tt | 0 | 20.000 uA | +909 ppm/K | +10.00% | +909 ppm/K | +10.00% | +0.10% (-40 C) |" in text
    # slopes 909, 433, 0 and -395 ppm/K, and -349 ppm/K for the transistors' code 3 at ss_cold
    assert "| ss_cold | 395 ppm/K | 349 ppm/K |" in text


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


def slope_case(index):
    folder = CASES / "model_slope"
    unit = UnitCurves.read(folder / f"unit_{index}.txt")
    resistance = Resistor.read(folder / f"resistor_{index}.txt").resistance()
    pnp = Pnp.read(folder / f"pnp_{index}.txt")
    material = Resistor.read(folder / f"rt_{index}.txt", RT_WIDTH, RT_LENGTHS, 3e-6)
    return unit, resistance, pnp, material


def slope_points():
    points = []
    for index, temperature in enumerate(SLOPE_TEMPERATURES):
        unit, resistance, pnp, material = slope_case(index)
        rt = RT_STRIPS * material.resistance(RT_STRIP, RT_WIDTH)
        points.append(slope.point(temperature, unit, resistance, pnp, rt))
    return points


@pytest.mark.parametrize("index", [0, 1, 2])
def test_slope_current_is_vbe_over_rt(index):
    # ideal exponential pnp and linear resistor: It = (VBE(3 uA) + kT/q ln(Ie / 3 uA)) / Rt
    _, _, pnp, material = slope_case(index)
    scale = 1 + 1e-3 * (SLOPE_TEMPERATURES[index] - 27)
    assert material.sheet == pytest.approx(RT_SHEET * scale, rel=1e-6)
    assert material.head == pytest.approx(RT_HEAD * scale, rel=1e-6)
    rt = RT_STRIPS * material.resistance(RT_STRIP, RT_WIDTH)
    assert rt == pytest.approx(RT_STRIPS * scale * (2 * RT_HEAD + RT_SHEET * RT_STRIP / RT_WIDTH), rel=1e-6)
    thermal = 8.617333e-5 * (SLOPE_TEMPERATURES[index] + 273.15)
    for branch in (2e-6, 10e-6, 40e-6):
        vbe = PNP_VBE[index] + thermal * np.log(design.PNP_RATIO * branch / 3e-6)
        assert slope.slope_current(pnp, rt, branch) == pytest.approx(vbe / rt, rel=1e-6)


def test_point_takes_the_pnp_at_its_copy_of_the_branch():
    unit, resistance, pnp, material = slope_case(1)
    rt = RT_STRIPS * material.resistance(RT_STRIP, RT_WIDTH)
    point = slope.point(27, unit, resistance, pnp, rt)
    assert point.branch == pytest.approx(core.solve(unit, resistance).branch, rel=1e-12)
    assert point.emitter == pytest.approx(point.branch / 4, rel=1e-12)
    assert point.slope_current == pytest.approx(pnp.base_emitter_voltage(point.branch / 4) / rt, rel=1e-12)
    # the cases' Rt puts one vbt unit near 1.2 vbp units at 27 C, as the design does at tt
    assert point.slope_current / (point.branch / 4) == pytest.approx(1.2, abs=0.15)


def test_rt_is_its_strips_in_series():
    material = Resistor(RT_SHEET, RT_HEAD)
    expected = design.RT_SEGMENTS * (2 * RT_HEAD + RT_SHEET * design.RT_LENGTH / design.RT_WIDTH)
    assert slope.rt_resistance(material) == pytest.approx(expected, rel=1e-12)


def test_rt_material_at_the_deck_lengths(tmp_path):
    # the lengths and current that the characterisation deck draws Rt at, whatever they are set to
    from model.characterise import RT_CURRENT, RT_LONG, RT_SHORT
    currents = RT_CURRENT * np.array([0.9, 1.0, 1.1])
    strip = lambda length: 2 * RT_HEAD + RT_SHEET * length / design.RT_WIDTH
    lines = ["i-sweep v_short v_long"] + [f"{i:.9e} {i * strip(RT_SHORT):.9e} {i * strip(RT_LONG):.9e}" for i in currents]
    (tmp_path / "rt_0.txt").write_text("\n".join(lines) + "\n")
    material = Resistor.read_rt(tmp_path / "rt_0.txt")
    assert (material.sheet, material.head) == pytest.approx((RT_SHEET, RT_HEAD), rel=1e-6)


def test_code_0_is_todays_output():
    unit, resistance, solution = square_law_solution()
    for range_ in (0, 1):
        assert slope.output(0, solution.branch, 3e-6, range_) == pytest.approx(solution.output(range_), rel=1e-12)
    point = slope_points()[1]
    assert point.output(0) == pytest.approx(design.output_ratio(0) * point.branch, rel=1e-12)


@pytest.mark.parametrize("code", [0, 1, 2, 3])
def test_diode_current_per_code(code):
    assert slope.diode_current(code, 8e-6, 3e-6) == pytest.approx((4 - code) * 2e-6 + code * 3e-6, rel=1e-12)
    assert slope.output(code, 8e-6, 3e-6) == pytest.approx(2 * ((4 - code) * 2e-6 + code * 3e-6), rel=1e-12)


@pytest.mark.parametrize("code", [-1, 4, 1.5])
def test_code_outside_the_pins_fails(code):
    with pytest.raises(core.ModelError, match="code"):
        slope.diode_current(code, 8e-6, 3e-6)


def test_slope_falls_with_the_code():
    # Ib rises and It falls with temperature, so code 0 rises, code 3 must fall, and each code
    # lies below the one before
    figures = slope.code_figures(slope_points())
    slopes = [figures[code][1] for code in design.CODES]
    assert slopes[0] > 2000
    assert slopes[3] < 0
    assert figures[3][2] < 0
    assert all(later < earlier for earlier, later in zip(slopes, slopes[1:]))
    assert slope.step_ppm_c(slopes) > 0
    currents = [figures[code][0] for code in design.CODES]
    assert all(later > earlier for earlier, later in zip(currents, currents[1:]))


@pytest.mark.parametrize("currents, slope_ppm, spread", [
    ({-40: 19.0, 27: 20.0, 125: 23.0}, 4 / (20 * 165) * 1e6, 15.0),
    ({-40: 23.0, 27: 20.0, 125: 19.0}, -4 / (20 * 165) * 1e6, 15.0),
    ({-40: 17.0, 27: 20.0, 125: 21.0}, 4 / (20 * 165) * 1e6, -15.0),
    ({-40: 21.0, 27: 20.0, 125: 17.0}, -4 / (20 * 165) * 1e6, -15.0),
])
def test_slope_and_spread_known_values(currents, slope_ppm, spread):
    # a factor of 2 or a swapped sign in either figure misses these
    _, measured_slope, measured_spread = slope.figures_of(currents)
    assert measured_slope == pytest.approx(slope_ppm, rel=1e-12)
    assert measured_spread == pytest.approx(spread, rel=1e-12)


def test_slope_ignores_the_order_of_temperatures():
    assert slope.figures_of({125: 23.0, 27: 20.0, -40: 19.0})[1] == pytest.approx(4 / (20 * 165) * 1e6, rel=1e-12)


@pytest.mark.parametrize("currents", [{-40: 19.0, 25: 20.0, 125: 23.0}, {27: 20.0}, {-40: 19.0, 27: 0.0, 125: 23.0},
                                      {-40: float("nan"), 27: 20.0, 125: 23.0}])
def test_slope_without_27c_or_with_bad_currents_fails(currents):
    with pytest.raises(core.ModelError):
        slope.figures_of(currents)


@pytest.mark.parametrize("slopes, step", [([3400, 1800, 300, -1300], 1500), ([3400, 1900, 300, -1300], 1500),
                                          ([3400, 1800, 200, -1300], 1500), ([-1300, 300, 1800, 3400], -1600),
                                          ([3400, 1800, 1900, -1300], -100)])
def test_step_is_the_least_fall(slopes, step):
    assert slope.step_ppm_c(slopes) == pytest.approx(step)


def test_step_of_one_code_fails():
    with pytest.raises(core.ModelError):
        slope.step_ppm_c([3400])


@pytest.mark.parametrize("errors, expected", [((1.5, -0.7), 1.5), ((-0.7, 1.5), 1.5), ((-1.5, 0.7), -1.5),
                                              ((0.7, -1.5), -1.5)])
def test_slope_error_is_the_worst_in_both_orders(errors, expected):
    keys = [(0, -40.0), (3, 125.0)]
    circuit = {key: 20.0 for key in keys}
    model = {key: 20.0 * (1 + error / 100) for key, error in zip(keys, errors)}
    key, value = slope_error(model, circuit)
    assert value == pytest.approx(expected, rel=1e-9)
    assert key == keys[errors.index(expected)]


def test_slope_error_needs_the_same_points():
    with pytest.raises(MeasureError, match="same codes"):
        slope_error({(0, 27.0): 20.0}, {(0, 27.0): 20.0, (1, 27.0): 21.0})


def test_slope_runs_read():
    currents = read_slope_runs((CASES / "model_slope" / "circuit_slope.log").read_text())
    assert len(currents) == 12
    assert currents[(3, 125.0)][1] == pytest.approx(24.25)
    assert currents[(0, -40.0)][1] == pytest.approx(19.6)


def test_moving_runs_are_judged_in_both_windows():
    points = slope_points()
    runs = {(code, float(point.temperature)): (point.output(code) * 1e6,) * 2 for point in points
            for code in design.CODES}
    settled = runs[(1, -40.0)][1]
    # creeping up by 5% between the windows: the model, right at the end, is 5% off the early one
    runs[(1, -40.0)] = (settled / 1.05, settled)
    figures = dict(line.split(" = ") for line in slope_lines(points, runs))
    assert float(figures["slope_runs_moving"]) == 1
    assert float(figures["model_slope_error_pct"]) == pytest.approx(5.0, abs=1e-4)
    runs[(1, -40.0)] = (settled, settled * 1.05)
    figures = dict(line.split(" = ") for line in slope_lines(points, runs))
    assert float(figures["model_slope_error_pct"]) == pytest.approx((1 / 1.05 - 1) * 100, abs=1e-4)


def test_unsettled_runs_read_with_both_windows():
    runs = read_slope_runs((CASES / "model_slope_garbled" / "unsettled.log").read_text())
    assert runs[(0, -40.0)] == pytest.approx((19.404, 19.6))


@pytest.mark.parametrize("name, message", [("no_code3_hot.log", "code 3 at 125 C"), ("negative.log", "not positive")])
def test_slope_runs_that_must_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        read_slope_runs((CASES / "model_slope_garbled" / name).read_text())


def test_slope_runs_repeated_or_garbled_fail():
    text = (CASES / "model_slope" / "circuit_slope.log").read_text()
    with pytest.raises(MeasureError, match="twice"):
        read_slope_runs(text + "circuit_slope 1 27 21.27 21.27\n")
    with pytest.raises(MeasureError, match="not numbers"):
        read_slope_runs(text.replace("circuit_slope 2 27 22.27", "circuit_slope 2 27 22.2x"))
    with pytest.raises(MeasureError, match="not asked for"):
        read_slope_runs(text + "circuit_slope 4 27 24.27 24.27\n")
    with pytest.raises(MeasureError, match="missing"):
        read_slope_runs("")


def test_slope_lines_of_a_matching_circuit():
    points = slope_points()
    circuit = {(code, float(point.temperature)): (point.output(code) * 1e6 * 1.01,) * 2 for point in points
               for code in design.CODES}
    circuit[(2, 125.0)] = (points[2].output(2) * 1e6 * 0.98,) * 2
    figures = dict(line.split(" = ") for line in slope_lines(points, circuit))
    assert float(figures["model_slope_error_pct"]) == pytest.approx((1 / 0.98 - 1) * 100, abs=1e-4)
    assert float(figures["model_code0_error_pct"]) == pytest.approx((1 / 1.01 - 1) * 100, abs=1e-4)
    assert float(figures["model_code0_slope_ppm_c"]) == pytest.approx(float(figures["code0_slope_ppm_c"]), abs=0.1)
    assert float(figures["model_step_ppm_c"]) > 0


@pytest.mark.parametrize("name, message", [("pnp_0.txt", "not a number"), ("pnp_1.txt", "not rising"),
                                           ("pnp_2.txt", "vbe"), ("pnp_9.txt", "no such file")])
def test_garbled_or_missing_pnp_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        Pnp.read(CASES / "model_slope_garbled" / name)


def test_pnp_current_outside_the_curve_fails():
    _, _, pnp, _ = slope_case(1)
    with pytest.raises(MeasureError, match="outside"):
        pnp.base_emitter_voltage(100e-6)
    with pytest.raises(MeasureError, match="outside"):
        slope.slope_current(pnp, 100e3, 0.5e-6)


def test_rt_without_long_column_fails():
    with pytest.raises(MeasureError, match="v_long"):
        Resistor.read(CASES / "model_garbled" / "resistor_1.txt", RT_WIDTH, RT_LENGTHS, 3e-6)


def test_slope_deck_sets_the_temperature_before_each_analysis():
    deck = dc_deck("header.spice", [-40, 27, 125], slope=True)
    lines = [line for line in deck.splitlines() if line.startswith(("option temp", "dc ", "wrdata"))]
    assert [line for line in lines if line.startswith("option temp")] == [f"option temp={t}" for t in (-40, 27, 125)]
    for index in range(3):
        block = lines[lines.index(f"option temp={SLOPE_TEMPERATURES[index]}"):]
        names = [line.split()[1] for line in block[1:9] if line.startswith("wrdata")]
        assert names == [f"unit_{index}.txt", f"resistor_{index}.txt", f"pnp_{index}.txt", f"rt_{index}.txt"]
    assert f"xpnp 0 0 emitter {design.PNP} m=1 mult=1" in deck
    assert "xpnp" not in dc_deck("header.spice", [27])


def test_slope_design_constants():
    # the model keeps its own constants, so they are held here against the schematics they stand for
    mirror = device("beta_multiplier.sch", "M3")
    assert (design.MIRROR.width, design.MIRROR.length) == mirror
    steering = (ROOT / "design" / "cascode_bias.sch").read_text()
    vbp_units = re.findall(r"\{name=(MPB\d+)\n", steering)
    vbt_units = re.findall(r"\{name=(MPT\d+)\n", steering)
    assert len(vbp_units) == design.VBP_UNITS == 4
    assert len(vbt_units) == design.VBT_UNITS == 3
    assert design.CODES == (0, 1, 2, 3)
    for name in vbp_units:
        width, length = device("cascode_bias.sch", name)
        assert length == mirror[1]
        assert design.VBP_UNIT_RATIO == pytest.approx(width / mirror[0])
    master = device("slope_ref.sch", "MPT")
    for name in vbt_units:
        width, length = device("cascode_bias.sch", name)
        assert length == master[1]
        assert design.VBT_UNIT_RATIO == pytest.approx(width / master[0])
    width, length = device("slope_ref.sch", "MPB")
    assert length == mirror[1]
    assert design.PNP_RATIO == pytest.approx(width / mirror[0])

    # code 0: the four vbp units carry Ib into the diode, as the one copy did before the codes
    assert design.VBP_UNITS * design.VBP_UNIT_RATIO == pytest.approx(1.0)
    assert design.PNP_RATIO == pytest.approx(0.25)
    assert design.VBT_UNIT_RATIO == pytest.approx(1.0)
    assert slope.diode_current(0, 10e-6, 3e-6) == pytest.approx(10e-6, rel=1e-12)
