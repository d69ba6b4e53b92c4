import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.table import MeasureError, one_figure, read_figures

from . import characterise, core, design, slope
from .characterise import Pnp, Resistor, SimulationError, UnitCurves
from .records import worst

ROOT = Path(__file__).resolve().parent.parent
# output_bank comes with $SIGNOFF_NETLIST, drawn or from its schematic, so only the top level is added
LEVELS = ("design/cgm_bias.spice",)
CIRCUIT = "model/circuit.sp"
CIRCUIT_SLOPE = "model/circuit_slope.sp"
SLOPE_LINE = re.compile(r"^circuit_slope (\S+) (\S+) (\S+) (\S+)\s*$")
# out1's change between the two windows of each slope run, beyond which it has not settled
SETTLED_PCT = 0.2


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def characterise_corner(header, folder, temperatures):
    """Unit curves and resistor at each temperature, from one ngspice run."""
    deck = folder / "characterise.sp"
    deck.write_text(characterise.dc_deck(header, temperatures))
    characterise.run_ngspice(deck, folder)
    return [
        (UnitCurves.read(folder / f"unit_{index}.txt"), Resistor.read(folder / f"resistor_{index}.txt"))
        for index in range(len(temperatures))
    ]


def characterise_slope(header, folder, temperatures):
    """Unit curves, R's material, the pnp and Rt's resistance at each temperature, from one
    ngspice run in a folder of its own."""
    folder.mkdir(exist_ok=True)
    deck = folder / "characterise.sp"
    deck.write_text(characterise.dc_deck(header, temperatures, slope=True))
    characterise.run_ngspice(deck, folder)
    return [
        (UnitCurves.read(folder / f"unit_{index}.txt"), Resistor.read(folder / f"resistor_{index}.txt"),
         Pnp.read(folder / f"pnp_{index}.txt"), slope.rt_resistance(Resistor.read_rt(folder / f"rt_{index}.txt")))
        for index in range(len(temperatures))
    ]


def predict_slope(header, folder, temperatures=slope.TEMPERATURES):
    points = []
    for temperature, (unit, resistor, pnp, rt) in zip(temperatures, characterise_slope(header, folder, temperatures)):
        points.append(slope.point(temperature, unit, resistor.resistance(), pnp, rt))
    return points


def predict(unit, resistor):
    resistance = resistor.resistance()
    solution = core.solve(unit, resistance)
    output = solution.output(0)
    return solution, output, core.gm_r(unit, output, resistance)


def model_noise(header, folder, unit, solution, vdd, temperature):
    items = characterise.noise_items(solution.branch, solution.vsb2, vdd)
    deck = folder / "device_noise.sp"
    deck.write_text(characterise.noise_deck(header, items, solution.branch, temperature))
    text = characterise.run_ngspice(deck, folder)
    noise = characterise.read_noise(text, [item[0] for item in items] + ["r"])
    return core.output_noise(solution, unit, noise)


def write_circuit(header, netlist, folder, name, circuit):
    deck = folder / f"{name}.sp"
    lines = ["* model bench: the whole circuit", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS + (circuit,)]
    deck.write_text("\n".join(lines + [".end", ""]))
    return deck


def simulate_circuit(header, netlist, folder, name="circuit"):
    deck = write_circuit(header, netlist, folder, name, CIRCUIT)
    characterise.run_ngspice(deck, folder)
    figures = read_figures(folder / f"{name}.log")
    names = ("circuit_iout_ua", "circuit_op_ua", "circuit_resistance", "circuit_gm", "circuit_noise")
    return {name: one_figure(figures, name) for name in names}


def read_slope_runs(text, temperatures=slope.TEMPERATURES):
    """(code, temperature) -> out1 in uA in the early and the late window, from the slope runs'
    lines; every code at every temperature once."""
    currents = {}
    for line in text.splitlines():
        match = SLOPE_LINE.match(line)
        if not match:
            continue
        try:
            code, temperature = int(match.group(1)), float(match.group(2))
            early, late = float(match.group(3)), float(match.group(4))
        except ValueError:
            raise MeasureError(f"slope run line is not numbers: {line.strip()}") from None
        key = (code, temperature)
        if key in currents:
            raise MeasureError(f"slope run at code {code}, {temperature:g} C printed twice")
        if not (np.isfinite(early) and np.isfinite(late) and early > 0 and late > 0):
            raise MeasureError(f"out1 not positive at code {code}, {temperature:g} C: {line.strip()}")
        currents[key] = (early, late)
    missing = [f"code {code} at {temperature:g} C" for code in design.CODES for temperature in temperatures
               if (code, temperature) not in currents]
    if missing:
        raise MeasureError(f"slope runs missing: {', '.join(missing)}")
    extra = [key for key in currents if key[0] not in design.CODES or key[1] not in temperatures]
    if extra:
        raise MeasureError(f"slope runs at codes or temperatures not asked for: {extra}")
    return currents


def simulate_slope(header, netlist, folder, name="circuit_slope"):
    deck = write_circuit(header, netlist, folder, name, CIRCUIT_SLOPE)
    return read_slope_runs(characterise.run_ngspice(deck, folder))


def slope_error(model_ua, circuit_ua):
    """(code, temperature) and value of the signed largest model error against the transistors,
    in percent, over every code and temperature."""
    keys = sorted(circuit_ua)
    if sorted(model_ua) != keys:
        raise MeasureError("model and transistors are not at the same codes and temperatures")
    index, value = worst([(model_ua[key] / circuit_ua[key] - 1) * 100 for key in keys])
    return keys[index], value


def both_windows_error(model_ua, runs):
    """The signed larger of the model's errors against the early and the late window. A circuit that
    has settled reads the same in both; one still moving (a faulted core creeping up, say) must
    agree in both, as model_error asks of the transient and the .op."""
    early = {key: pair[0] for key, pair in runs.items()}
    late = {key: pair[1] for key, pair in runs.items()}
    return worst([slope_error(model_ua, late)[1], slope_error(model_ua, early)[1]])[1]


def slope_lines(points, runs):
    """The slope figures of the model and of the transistors (late window), and their disagreement."""
    model_ua = {(code, float(point.temperature)): point.output(code) * 1e6 for point in points for code in design.CODES}
    circuit_ua = {key: pair[1] for key, pair in runs.items()}
    moving = [key for key, (early, late) in runs.items() if abs(late / early - 1) * 100 > SETTLED_PCT]
    figures = slope.code_figures(points)
    lines = []
    for point in points:
        label = f"{point.temperature:g}".replace("-", "m")
        lines += [
            f"model_branch_{label}_ua = {point.branch * 1e6:.5f}",
            f"model_vbe_{label}_v = {point.vbe:.5f}",
            f"model_rt_{label}_kohm = {point.rt / 1e3:.4f}",
            f"model_it_{label}_ua = {point.slope_current * 1e6:.5f}",
        ]

    transistor_slopes = []
    for code, (current, slope_ppm, spread) in figures.items():
        model = {key: value for key, value in model_ua.items() if key[0] == code}
        circuit = {key: value for key, value in circuit_ua.items() if key[0] == code}
        code_runs = {key: pair for key, pair in runs.items() if key[0] == code}
        by_temperature = {temperature: value for (_, temperature), value in circuit.items()}
        circuit_current, circuit_slope, circuit_spread = slope.figures_of(by_temperature)
        transistor_slopes.append(circuit_slope)
        lines += [
            f"model_code{code}_iout_ua = {current * 1e6:.5f}",
            f"model_code{code}_slope_ppm_c = {slope_ppm:.1f}",
            f"model_code{code}_spread_pct = {spread:.3f}",
            f"code{code}_iout_ua = {circuit_current:.5f}",
            f"code{code}_slope_ppm_c = {circuit_slope:.1f}",
            f"code{code}_spread_pct = {circuit_spread:.3f}",
            f"model_code{code}_error_pct = {both_windows_error(model, code_runs):.4f}",
        ]

    lines += [
        f"model_step_ppm_c = {slope.step_ppm_c([figures[code][1] for code in design.CODES]):.1f}",
        f"step_ppm_c = {slope.step_ppm_c(transistor_slopes):.1f}",
        f"slope_runs_moving = {len(moving)}",
        f"model_slope_error_pct = {both_windows_error(model_ua, runs):.4f}",
    ]
    return lines


def model_error(model_ua, transient_ua, operating_ua):
    """Model against the transistors in percent. The transient's end and the operating point
    should be one state; where a circuit has not settled or the .op found another state, the
    model must agree with both, so the larger error in magnitude is the figure."""
    if not (transient_ua > 0 and operating_ua > 0):
        raise MeasureError(f"output current not positive: {transient_ua:g} uA, {operating_ua:g} uA at the .op")
    return worst([(model_ua / transient_ua - 1) * 100, (model_ua / operating_ua - 1) * 100])[1]


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))

    [(unit, resistor)] = characterise_corner(header, folder, [temperature])
    solution, output, gmr = predict(unit, resistor)
    noise, contributions = model_noise(header, folder, unit, solution, vdd, temperature)
    circuit = simulate_circuit(header, netlist, folder)
    points = predict_slope(header, folder / "slope")
    circuit_slope = simulate_slope(header, netlist, folder)

    iout = circuit["circuit_iout_ua"]
    error = model_error(output * 1e6, iout, circuit["circuit_op_ua"])
    circuit_gmr = circuit["circuit_gm"] * circuit["circuit_resistance"]
    lines = [
        f"model_branch_ua = {solution.branch * 1e6:.5f}",
        f"model_resistance = {solution.resistance:.2f}",
        f"model_sheet_ohm = {resistor.sheet:.3f}",
        f"model_head_ohm = {resistor.head:.3f}",
        f"model_iout_ua = {output * 1e6:.5f}",
        f"iout_ua = {iout:.5f}",
        f"iout_op_ua = {circuit['circuit_op_ua']:.5f}",
        f"model_error_pct = {error:.4f}",
        f"model_gmr = {gmr:.5f}",
        f"gmr = {circuit_gmr:.5f}",
        f"model_gmr_error_pct = {(gmr / circuit_gmr - 1) * 100:.4f}",
        f"model_noise_pa_rthz = {noise * 1e12:.4f}",
        f"noise_pa_rthz = {circuit['circuit_noise'] * 1e12:.4f}",
        f"noise_error_pct = {(noise / circuit['circuit_noise'] - 1) * 100:.3f}",
    ]
    lines += [f"model_noise_{name}_pa_rthz = {value ** 0.5 * 1e12:.4f}" for name, value in contributions.items()]
    lines += slope_lines(points, circuit_slope)
    print("\n".join(lines))


def run_command(entry, label):
    """Runs a command bench's main; any failure is reported and exits 1, so signoff sees it."""
    try:
        entry()
    except (BenchError, MeasureError, SimulationError, core.ModelError, OSError, ValueError) as problem:
        print(f"{label}: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_command(main, "model bench")
