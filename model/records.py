import csv
import subprocess
from pathlib import Path

import numpy as np

from measure.table import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# what the record generators write, left out of the dirty check so that writing one record does
# not mark the next one of the same run
GENERATED = ("doc/model_sweep.md", "doc/*.png")


def worst(values):
    """(index, value) of the entry farthest from zero; the first of equal ones."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the worst from")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def spread(values):
    """(minimum, maximum) of finite values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the spread of")
    return float(values.min()), float(values.max())


def write_csv(path, names, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        writer.writerows(rows)


def read_csv(path, names):
    """Columns of a CSV that the sweep wrote, as name -> array; every named column must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2:
        raise MeasureError(f"{path}: no rows")
    header = rows[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: columns missing: {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        for name in names:
            try:
                columns[name].append(float(row[header.index(name)]))
            except ValueError:
                raise MeasureError(f"{path}:{number}: {name} is not a number") from None
    return {name: np.array(values) for name, values in columns.items()}


def source_commit(folder=ROOT):
    """Short hash of HEAD in folder, marked when the tree holds uncommitted changes."""
    def git(*arguments):
        try:
            result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
        except FileNotFoundError:
            raise MeasureError("git is not on PATH, so the record cannot name its commit") from None
        if result.returncode != 0:
            raise MeasureError(f"git {arguments[0]} in {folder}: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changes = git("status", "--porcelain", "--", ".", *(f":(exclude){path}" for path in GENERATED))
    return f"{commit} with uncommitted changes" if changes.strip() else commit
