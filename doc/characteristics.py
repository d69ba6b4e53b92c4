"""Writes the electrical characteristics of doc/datasheet.md from a sign-off run:
python3 doc/characteristics.py RUN_FOLDER LABEL

RUN_FOLDER holds signoff's output folders (one for each configuration in CONFIGS, as build/signoff/
after `make signoff`); LABEL names that run in the datasheet."""
import csv
import json
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.table import MeasureError, read_figures  # noqa: E402
from model.records import spread  # noqa: E402

CONFIGS = ("cgm_bias", "cgm_bias_cases", "cgm_bias_top", "cgm_core", "cascode_bias", "slope_ref", "output_bank",
           "mode_driver")
DRAWN = ("cgm_bias", "cgm_core", "cascode_bias", "slope_ref", "output_bank", "mode_driver")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DATASHEET = ROOT / "doc" / "datasheet.md"
START = "<!-- characteristics: written by doc/characteristics.py -->"
END = "<!-- end of characteristics -->"
HEADER = re.compile(r"^\* (\w+)(, extracted by Magic)?$")


def rows_of(config):
    """[[spec]] rows of a configuration and of the file that it includes, in order."""
    path = ROOT / "signoff" / f"{config}.toml"
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    if "include" in data:
        with open(ROOT / data["include"], "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows + data.get("spec", [])


def cells_of(text):
    """cell -> whether extracted, from the headers that signoff writes above each cell of cells.spice."""
    lines = text.splitlines()
    cells = {}
    for line, following in zip(lines, lines[1:] + [""]):
        match = HEADER.match(line)
        if match and following.split()[:1] == [".subckt"]:
            cells[match.group(1)] = bool(match.group(2))
    return cells


def layout_source(folder, bench):
    """Whether every run of a bench simulated extracted layout, and of which cells, or schematics."""
    runs = [cells_of(path.read_text()) for path in sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))]
    if not runs or not all(runs):
        raise MeasureError(f"{folder}: no runs of bench {bench}, or a run without cells")
    if any(run != runs[0] for run in runs):
        return "extracted and schematic cells"
    cells = runs[0]
    if not any(cells.values()):
        return "schematic"
    if all(cells.values()):
        if list(cells) == ["cgm_bias"]:
            return "extracted whole ip"
        return f"extracted {next(iter(cells))}" if len(cells) == 1 else "extracted leaves"
    drawn = [name for name, extracted in cells.items() if extracted]
    return f"extracted {', '.join(drawn)}, the rest schematic"


def values_of(folder):
    """row -> [(where, value, netlist)] from a run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: no number in the value column") from None
            values.setdefault(record["row"], []).append((record["where"], value, record.get("netlist", "")))
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = ", ".join(parts) or "reported"
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("corners") and list(row["corners"]) != list(CORNERS):
        text += ", " + " and ".join(row["corners"]) + " only"
    return text


def number(value):
    return f"{value:.4g}"


def row_line(config, folder, row, entries):
    figures = [value for _, value, _ in entries]
    low, high = spread(figures)
    typical = [value for where, value, _ in entries if where.split()[0] == "tt"]
    typical_text = number(statistics.median(typical)) if typical else ""
    bench = row["figure"].split(".")[0]
    source = "layout" if bench in DRAWN else layout_source(folder, bench)
    if row["figure"].startswith("model."):
        source = f"model against the {source}"
    return (f"| {row['name']} | {row.get('about', '')} | {limit_text(row)} | {number(low)} | {typical_text} | "
            f"{number(high)} | {row.get('unit', '')} | {config}, {source} |")


def model_lines(folder):
    """Output current and gm*R into a replica tail, transistors and model, from the model bench."""
    figures = {name: [] for name in ("iout_ua", "model_iout_ua", "gmr", "model_gmr")}
    typical = {}
    for corner in CORNERS:
        found = read_figures(Path(folder) / "spec" / "model" / corner / "command.log")
        for name in figures:
            if len(found.get(name, [])) != 1:
                raise MeasureError(f"model bench at {corner}: figure {name} missing or repeated")
            figures[name].append(found[name][0])
            if corner == "tt":
                typical[name] = found[name][0]
    lines = []
    for name, about, source in (
        ("iout_ua", "Output current, 20 uA range, into a replica tail", "extracted leaves"),
        ("model_iout_ua", "Output current, 20 uA range, predicted", "model"),
        ("gmr", "gm*R of the replica tail, 20 uA range, R's material at 10 uA", "extracted leaves"),
        ("model_gmr", "gm*R of the replica, 20 uA range, predicted", "model"),
    ):
        low, high = spread(figures[name])
        unit = "uA" if name.endswith("_ua") else ""
        lines.append(f"| model.{name} | {about} | reported | {number(low)} | {number(typical[name])} | {number(high)} | "
                     f"{unit} | cgm_bias model bench, {source} |")
    return lines


def area_lines(run_folder):
    """Each drawn cell's area and extracted wiring, as signoff's report of its configuration gives them."""
    lines = []
    for cell in DRAWN:
        config = "cgm_bias_top" if cell == "cgm_bias" else cell
        with open(Path(run_folder) / config / "report.json") as handle:
            figures = json.load(handle)["figures"]
        for name, about, unit in ((f"{cell}.area_um2", f"Area of {cell}'s bounding box", "um2"),
                                  (f"{cell}.wiring_fF", f"Extracted wiring capacitance of {cell}", "fF")):
            if name not in figures:
                raise MeasureError(f"{run_folder}/{config}/report.json: figure {name} missing")
            lines.append(f"| {name} | {about} | reported | | {figures[name]:.0f} | | {unit} | {config}, layout |")
    return lines


def table(run_folder, label):
    lines = [
        START,
        "",
        f"Minimum, typical (median at tt) and maximum over the five locked corners and every case that a row "
        f"runs (range, output level, ramp), from {label}. The last column names the configuration and "
        "whether the figure comes from the extracted leaves, the extracted whole ip, the schematic or the model.",
        "",
        "| Row | Characteristic | Limit | Min | Typ | Max | Unit | Run and source |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for config in CONFIGS:
        folder = Path(run_folder) / config
        values = values_of(folder)
        for row in rows_of(config):
            if row["name"] not in values:
                lines.append(f"| {row['name']} | {row.get('about', '')} | {limit_text(row)} | | | | "
                             f"{row.get('unit', '')} | {config}, no value in this run |")
                continue
            lines.append(row_line(config, folder, row, values[row["name"]]))
        if config == "cgm_bias":
            lines += model_lines(folder)
    lines += area_lines(run_folder)
    return "\n".join(lines + ["", END])


def write_between(name, document, start, end, make, arguments):
    """Replaces the text between a document's two markers, which must stand there once, with
    make(*arguments); exits 2 on wrong arguments and 1 when the run cannot be read."""
    usage = " ".join(["python3", f"doc/{name}.py"] + [argument.upper() for argument in arguments])
    if len(sys.argv) != len(arguments) + 1:
        print(f"usage: {usage}", file=sys.stderr)
        sys.exit(2)
    try:
        text = make(*sys.argv[1:])
    except (MeasureError, OSError, KeyError) as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        sys.exit(1)
    current = document.read_text()
    pattern = re.compile(re.escape(start) + ".*?" + re.escape(end), re.DOTALL)
    if len(pattern.findall(current)) != 1:
        print(f"{name}: {document} must hold the markers once", file=sys.stderr)
        sys.exit(1)
    document.write_text(pattern.sub(lambda _: text, current))


def main():
    write_between("characteristics", DATASHEET, START, END, table, ("run_folder", "label"))


if __name__ == "__main__":
    main()
