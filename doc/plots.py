"""Draws the datasheet's curves: python3 doc/plots.py RUNS SWEEP OUT (make plots).

RUNS holds the startup, range, supply_ripple, powerdown and slope runs of `make plots`, one folder each, SWEEP the model's long
record of `make sweep`. Each picture names the script, the run that it was drawn from and the commit that the run was made
at, which make plots and make sweep write into each run folder as the file commit."""
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.table import MeasureError, one_figure, read_figures, read_table  # noqa: E402
from model.records import read_csv  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:cyan", "tab:orange")))
PLOTS_RUN = "make plots (range 0, outputs at 0.4 V, extracted core)"
INTO_TAILS_RUN = "make plots (range 0, outputs into replica tails, extracted core)"
SWEEP_RUN = "make sweep (model from unit-device runs, transistors with the extracted core)"
SLOPE_RUN = "the slope bench of make plots (out1 at 0.4 V, extracted core)"


def run_folder(runs, bench, corner, parameters):
    """The one run folder of bench at corner with these parameters; --at writes 0 as 0.0."""
    base = Path(runs) / bench / "spec" / bench
    pattern = re.compile("_".join([re.escape(corner)] + [f"{key}_{value}(\\.0)?" for key, value in parameters]))
    matches = [folder for folder in base.glob(f"{corner}_*") if pattern.fullmatch(folder.name)]
    if len(matches) != 1:
        raise MeasureError(f"{base}: {len(matches)} run folders for {pattern.pattern}")
    return matches[0]


def run_commit(folder):
    """The commit that the run in folder was made at, as make wrote it beside the run."""
    path = Path(folder) / "commit"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the run's commit is unknown; run make plots and make sweep")
    commit = path.read_text().strip()
    if not commit:
        raise MeasureError(f"{path}: empty")
    return commit


def footer(figure, text):
    figure.text(0.01, 0.01, f"drawn by doc/plots.py from {text}", fontsize=6, color="gray", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=110, metadata={"Software": "doc/plots.py"})
    plt.close(figure)


def temperature(sweep, out):
    figure, (current_axis, gmr_axis) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner in CORNERS:
        folder = Path(sweep) / "spec" / "sweep" / corner
        model = read_csv(folder / "sweep.csv", ("temp", "vdd", "model_iout_ua", "model_gmr"))
        circuit = read_csv(folder / "circuit.csv", ("temp", "vdd", "iout_ua", "gmr"))
        nominal = model["vdd"] == 1.8
        colour = COLOURS[corner]
        current_axis.plot(model["temp"][nominal], model["model_iout_ua"][nominal], color=colour, label=corner)
        gmr_axis.plot(model["temp"][nominal], model["model_gmr"][nominal], color=colour, label=corner)
        for vdd, marker in ((1.62, "v"), (1.98, "^")):
            points = circuit["vdd"] == vdd
            current_axis.plot(circuit["temp"][points], circuit["iout_ua"][points], marker, color=colour, markersize=4)
            gmr_axis.plot(circuit["temp"][points], circuit["gmr"][points], marker, color=colour, markersize=4)
    current_axis.set(xlabel="temperature (C)", ylabel="output current, 20 uA range (uA)")
    gmr_axis.set(xlabel="temperature (C)", ylabel="gm*R of the replica, 20 uA range")
    current_axis.legend(fontsize=7)
    for axis in (current_axis, gmr_axis):
        axis.grid(alpha=0.3)
    gmr_axis.set_title("lines: model; triangles: transistors at 1.62 V and 1.98 V", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, f"{SWEEP_RUN} at commit {run_commit(sweep)}")
    save(figure, Path(out) / "output_vs_temperature.png")


def startup(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, ramp in zip(axes, (1, 100)):
        for corner in CORNERS:
            folder = run_folder(runs, "startup", corner, (("ramp_us", ramp), ("range", 0)))
            table = read_table(folder / "startup.txt")
            start = one_figure(read_figures(folder / "run.log"), "t_ref_us")
            axis.plot(table["time"] * 1e6 - start, table["i_out1"] * 1e6, color=COLOURS[corner], label=corner)
        axis.set(xlabel="time from the supply crossing 1.62 V (us)", ylabel="out1 (uA)",
                 title=f"{ramp} us supply ramp", xlim=(-ramp - 2, 25))
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, f"{INTO_TAILS_RUN} at commit {run_commit(Path(runs) / 'startup')}")
    save(figure, Path(out) / "startup.png")


def range_step(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    windows = (("step_up_us", "range low to high"), ("step_down_us", "range high to low"))
    for corner in CORNERS:
        folder = run_folder(runs, "range", corner, (("output_high", 0),))
        table = read_table(folder / "range.txt")
        figures = read_figures(folder / "run.log")
        for axis, (name, title) in zip(axes, windows):
            step = one_figure(figures, name)
            axis.plot(table["time"] * 1e6 - step, table["i_out1"] * 1e6, color=COLOURS[corner], label=corner)
            axis.set(xlabel="time from the range edge (us)", ylabel="out1 (uA)", title=title, xlim=(-0.5, 3))
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7, loc="upper right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, f"{PLOTS_RUN} at commit {run_commit(Path(runs) / 'range')}")
    save(figure, Path(out) / "range_step.png")


def supply_rejection(runs, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        folder = run_folder(runs, "supply_ripple", corner, (("output_high", 0), ("range", 0)))
        table = read_table(folder / "ripple.txt")
        axis.loglog(table["frequency"], table["ripple"], color=COLOURS[corner], label=corner)
    axis.axhline(10, color="gray", linestyle="--", linewidth=1)
    axis.set(xlabel="supply ripple frequency (Hz)", ylabel="out1 change over its current (%/V)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, f"{PLOTS_RUN} at commit {run_commit(Path(runs) / 'supply_ripple')}")
    save(figure, Path(out) / "supply_rejection.png")


def pulse_end(figures, width_us):
    """End of the one enable-low pulse of this width; the bench prints every pulse's start and end."""
    starts = figures.get("edge_pulse_us", [])
    ends = figures.get("edge_pulse_end_us", [])
    if not starts or len(starts) != len(ends):
        raise MeasureError(f"{len(starts)} pulse starts and {len(ends)} pulse ends in the log")
    matches = [end for start, end in zip(starts, ends) if math.isclose(end - start, width_us, abs_tol=1e-6)]
    if len(matches) != 1:
        raise MeasureError(f"{len(matches)} enable pulses of {width_us} us in the log")
    return matches[0]


def powerdown(runs, out):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2))
    windows = ((lambda figures: one_figure(figures, "edge_on_us"), "enable rising after the ramp", (-1, 12)),
               (lambda figures: one_figure(figures, "edge_off_us"), "enable falling", (-0.2, 2)),
               (lambda figures: pulse_end(figures, 0.1), "enable rising after a 100 ns low pulse", (-0.3, 8)))
    for corner in CORNERS:
        folder = run_folder(runs, "powerdown", corner, (("range", 0),))
        table = read_table(folder / "powerdown.txt")
        figures = read_figures(folder / "run.log")
        for axis, (edge_of, title, window) in zip(axes, windows):
            edge = edge_of(figures)
            axis.plot(table["time"] * 1e6 - edge, table["i_out1"] * 1e6, color=COLOURS[corner], label=corner)
            axis.set(xlabel="time from the enable edge (us)", ylabel="out1 (uA)", title=title, xlim=window)
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.title.set_fontsize(8)
    axes[1].legend(fontsize=7, loc="upper right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, f"{INTO_TAILS_RUN} at commit {run_commit(Path(runs) / 'powerdown')}")
    save(figure, Path(out) / "powerdown.png")


def slope_codes(runs, sweep, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    folder = Path(runs) / "slope" / "spec" / "slope" / "tt"
    figures = read_figures(folder / "run.log")
    temperatures = figures.get("slope_temp_c")
    if not temperatures:
        raise MeasureError(f"{folder}: no slope_temp_c in run.log")
    model = read_csv(Path(sweep) / "spec" / "sweep" / "tt" / "slope.csv",
                     ("temp",) + tuple(f"model_code{code}_ua" for code in range(4)))
    for code, colour in zip(range(4), ("black", "tab:blue", "tab:green", "tab:red")):
        currents = figures.get(f"slope_code{code}_ua", [])
        if len(currents) != len(temperatures):
            raise MeasureError(f"{folder}: {len(currents)} currents of code {code} for {len(temperatures)} temperatures")
        axis.plot(model["temp"], model[f"model_code{code}_ua"], color=colour, linewidth=1)
        axis.plot(temperatures, currents, "o", color=colour, markersize=4, label=f"code {code}")
    axis.set(xlabel="temperature (C)", ylabel="out1, 20 uA range (uA)")
    axis.set_title("tt, 1.8 V. points: transistors (slope bench); lines: model (make sweep)", fontsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    footer(figure, f"{SLOPE_RUN} at commit {run_commit(Path(runs) / 'slope')}\nand make sweep at commit {run_commit(sweep)}")
    save(figure, Path(out) / "slope_codes.png")


def main():
    if len(sys.argv) != 4:
        print("usage: python3 doc/plots.py RUNS SWEEP OUT", file=sys.stderr)
        sys.exit(2)
    runs, sweep, out = sys.argv[1:]
    temperature(sweep, out)
    startup(runs, out)
    range_step(runs, out)
    supply_rejection(runs, out)
    powerdown(runs, out)
    slope_codes(runs, sweep, out)


if __name__ == "__main__":
    main()
