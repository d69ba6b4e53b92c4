import csv
from pathlib import Path

import numpy as np

from measure.table import MeasureError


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
