import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from results import table, worst_text  # noqa: E402
from measure.table import MeasureError  # noqa: E402

TWO_SIDED = {"name": "gmr", "min": -9.8, "max": 9.8}
FLOOR = {"name": "phase_margin", "min": 60.0}


@pytest.mark.parametrize("entries", [[("tt", 4.8, ""), ("ff_cold", -7.5, "")], [("ff_cold", -7.5, ""), ("tt", 4.8, "")]])
def test_worst_is_nearest_either_bound_in_both_orders(entries):
    assert worst_text(TWO_SIDED, entries) == "-7.5 (ff_cold)"


@pytest.mark.parametrize("entries", [[("ss_hot", 71.9, ""), ("tt", 74.5, "")], [("tt", 74.5, ""), ("ss_hot", 71.9, "")]])
def test_worst_of_a_floor_is_the_least(entries):
    assert worst_text(FLOOR, entries) == "71.9 (ss_hot)"


def test_a_miss_is_marked():
    assert worst_text(FLOOR, [("tt", 74.5, ""), ("ss_cold", 58.0, "")]) == "58 (ss_cold) (missed)"


def test_missing_run_fails(tmp_path):
    missing = tmp_path / "schematic" / "spec" / "values.csv"
    with pytest.raises(MeasureError, match=f"^{re.escape(str(missing))}: no such file$"):
        table(tmp_path / "schematic", tmp_path / "extracted", tmp_path / "top", "no run")


def test_garbled_values_fail(tmp_path):
    for name in ("schematic", "extracted", "top"):
        (tmp_path / name / "spec").mkdir(parents=True)
        (tmp_path / name / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngmr,tt,x,%,schematic\n")
    with pytest.raises(MeasureError):
        table(tmp_path / "schematic", tmp_path / "extracted", tmp_path / "top", "garbled")


def test_whole_ip_column_and_its_own_rows(tmp_path):
    runs = {
        "schematic": "iout_typical,tt output_high=0,0.1,%,schematic\n",
        "extracted": "iout_typical,tt output_high=0,0.2,%,layout\n",
        "top": "iout_typical,tt output_high=0,0.3,%,layout\narea,tt,110000,um2,layout\n",
    }
    for name, rows in runs.items():
        (tmp_path / name / "spec").mkdir(parents=True)
        (tmp_path / name / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
    text = table(tmp_path / "schematic", tmp_path / "extracted", tmp_path / "top", "three runs")
    iout = next(line for line in text.splitlines() if line.startswith("| iout_typical:"))
    assert iout.endswith("| 0.1 |  | 0.2 |  | 0.3 |  |")
    line = next(line for line in text.splitlines() if line.startswith("| line:"))
    assert line.endswith("| not run |  | not run |  |  |  |")
    area = next(line for line in text.splitlines() if line.startswith("| area:"))
    assert area.endswith("|  |  |  |  | 1.1e+05 | 1.1e+05 (tt) |")
