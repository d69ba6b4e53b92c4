import re
from pathlib import Path

from . import design, slope
from .bench import (BenchError, characterise_slope, environment, model_error, predict, run_command, simulate_circuit,
                    simulate_slope)
from .records import spread, write_csv

TEMPERATURES = sorted(set(range(-40, 126, 5)) | {27})
SUPPLIES = (1.62, 1.8, 1.98)
# whole-circuit runs beside the model, at both temperature and supply ends and at 27 C
CIRCUIT_TEMPERATURES = (-40, 27, 125)
CIRCUIT_SUPPLIES = (1.62, 1.98)
SLOPE_CODES = tuple(f"model_code{code}_ua" for code in design.CODES)


def retarget(header_text, temperature, vdd):
    """The corner's header at another temperature and supply; each line must be there once."""
    text = header_text
    for pattern, line in ((r"^\.temp .*$", f".temp {temperature}"), (r"^\.param vdd=.*$", f".param vdd={vdd}")):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"header has {count} lines matching {pattern}")
    return text


def main():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))

    # the model has no supply term: the loop holds both drains equal and every mirror is
    # cascoded, so its figures repeat at each supply
    rows = []
    slope_rows = []
    for temperature, (unit, resistor, pnp, rt) in zip(TEMPERATURES, characterise_slope(header, folder, TEMPERATURES)):
        solution, output, gmr = predict(unit, resistor)
        for vdd in SUPPLIES:
            rows.append((temperature, vdd, round(solution.branch * 1e6, 5), round(output * 1e6, 5), round(gmr, 6)))
        point = slope.point(temperature, unit, resistor.resistance(), pnp, rt)
        codes = [round(point.output(code) * 1e6, 5) for code in design.CODES]
        slope_rows.append((temperature, round(point.vbe, 6), round(point.rt / 1e3, 4), round(point.slope_current * 1e6, 5), *codes))
    write_csv(folder / "sweep.csv", ("temp", "vdd", "model_branch_ua", "model_iout_ua", "model_gmr"), rows)
    write_csv(folder / "slope.csv", ("temp", "model_vbe", "model_rt_kohm", "model_it_ua", *SLOPE_CODES), slope_rows)
    model = {(row[0], row[1]): row for row in rows}
    model_codes = {row[0]: row[4:] for row in slope_rows}

    points = []
    for temperature in CIRCUIT_TEMPERATURES:
        for vdd in CIRCUIT_SUPPLIES:
            name = f"circuit_{temperature}_{vdd}".replace("-", "m").replace(".", "p")
            point_header = folder / f"{name}_header.spice"
            point_header.write_text(retarget(header.read_text(), temperature, vdd))
            circuit = simulate_circuit(point_header, netlist, folder, name)
            gmr = circuit["circuit_gm"] * circuit["circuit_resistance"]
            predicted = model[(temperature, vdd)]
            error = model_error(predicted[3], circuit["circuit_iout_ua"], circuit["circuit_op_ua"])
            gmr_error = (predicted[4] / gmr - 1) * 100
            points.append((temperature, vdd, circuit["circuit_iout_ua"], round(gmr, 6), round(error, 4), round(gmr_error, 4)))
    write_csv(folder / "circuit.csv", ("temp", "vdd", "iout_ua", "gmr", "model_error_pct", "model_gmr_error_pct"), points)

    # every code at the corner's own supply, as the model bench runs them
    code_points = []
    for (code, temperature), (_, current) in sorted(simulate_slope(header, netlist, folder).items()):
        error = (model_codes[temperature][code] / current - 1) * 100
        code_points.append((code, temperature, round(current, 5), round(error, 4)))
    write_csv(folder / "slope_circuit.csv", ("code", "temp", "iout_ua", "model_error_pct"), code_points)

    current_low, current_high = spread([row[3] for row in rows])
    gmr_low, gmr_high = spread([row[4] for row in rows])
    print(f"model_iout_min_ua = {current_low:.4f}")
    print(f"model_iout_max_ua = {current_high:.4f}")
    print(f"model_gmr_min = {gmr_low:.5f}")
    print(f"model_gmr_max = {gmr_high:.5f}")
    for point in points:
        print(f"sweep_error_pct = {point[4]:.4f}")
    for point in code_points:
        print(f"sweep_slope_error_pct = {point[3]:.4f}")


if __name__ == "__main__":
    run_command(main, "model sweep")
