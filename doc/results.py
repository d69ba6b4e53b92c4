"""Writes the results table of README.md from runs of signoff/cgm_bias.toml and signoff/cgm_bias_top.toml:
python3 doc/results.py SCHEMATIC_RUN EXTRACTED_RUN TOP_RUN LABEL

SCHEMATIC_RUN is the --out folder of `signoff sim signoff/cgm_bias.toml BENCHES --schematic`, EXTRACTED_RUN
build/signoff/cgm_bias and TOP_RUN build/signoff/cgm_bias_top after `make signoff`; LABEL names the runs in
README.md. Each column gives the range of a row's values at tt and its value nearest the limit, with where it
was taken; the whole ip's columns hold the rows that its configuration runs, and its own rows follow."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT))

from characteristics import limit_text, number, rows_of, values_of, write_between  # noqa: E402
from measure.table import MeasureError  # noqa: E402
from model.records import spread  # noqa: E402

README = ROOT / "README.md"
START = "<!-- results: written by doc/results.py -->"
END = "<!-- end of results -->"


def margin(row, value):
    """Distance of value inside the row's nearer bound; a row with no bound has none."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances) if distances else None


def typical_text(entries):
    typical = [value for where, value, _ in entries if where.split()[0] == "tt"]
    if not typical:
        return ""
    low, high = spread(typical)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def worst_text(row, entries):
    """The value nearest the limit with where it was taken, or the range where the row has no bound."""
    if row.get("corners") == ["tt"]:
        return ""
    if "min" not in row and "max" not in row:
        low, high = spread([value for _, value, _ in entries])
        return f"{number(low)} to {number(high)}"
    where, value, _ = min(entries, key=lambda entry: margin(row, entry[1]))
    missed = " (missed)" if margin(row, value) < 0 else ""
    return f"{number(value)} ({where}){missed}"


def cells(row, values):
    entries = values.get(row["name"])
    return [typical_text(entries), worst_text(row, entries)] if entries else ["not run", ""]


def table(schematic, extracted, top, label):
    schematic_values = values_of(schematic)
    extracted_values = values_of(extracted)
    top_values = values_of(top)
    lines = [START, "", f"From {label}.", "",
             "| Row | Limit | Unit | Schematic: tt | Schematic: worst | Extracted leaves: tt | Extracted leaves: worst "
             "| Whole ip extracted: tt | Whole ip extracted: worst |",
             "|---|---|---|---|---|---|---|---|---|"]
    names = set()
    for row in rows_of("cgm_bias"):
        names.add(row["name"])
        columns = cells(row, schematic_values) + cells(row, extracted_values)
        columns += cells(row, top_values) if row["name"] in top_values else ["", ""]
        lines.append(f"| {row['name']}: {row.get('about', '')} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(columns) + " |")
    for row in rows_of("cgm_bias_top"):
        if row["name"] not in names:
            lines.append(f"| {row['name']}: {row.get('about', '')} | {limit_text(row)} | {row.get('unit', '')} | "
                         + " | ".join(["", "", "", ""] + cells(row, top_values)) + " |")
    return "\n".join(lines + ["", END])


def main():
    write_between("results", README, START, END, table, ("schematic_run", "extracted_run", "top_run", "label"))


if __name__ == "__main__":
    main()
