import os
import sys
from pathlib import Path

from measure.table import MeasureError, one_figure, read_figures

from . import characterise, core
from .characterise import Resistor, SimulationError, UnitCurves
from .records import worst

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("design/output_bank.spice", "design/cgm_bias.spice", "model/circuit.sp")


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


def simulate_circuit(header, netlist, folder, name="circuit"):
    deck = folder / f"{name}.sp"
    lines = ["* model bench: the whole circuit", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    deck.write_text("\n".join(lines + [".end", ""]))
    characterise.run_ngspice(deck, folder)
    figures = read_figures(folder / f"{name}.log")
    names = ("circuit_iout_ua", "circuit_op_ua", "circuit_resistance", "circuit_gm", "circuit_noise")
    return {name: one_figure(figures, name) for name in names}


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
