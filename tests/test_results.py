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
        table(tmp_path / "schematic", tmp_path / "extracted", "no run")


def test_garbled_values_fail(tmp_path):
    for name in ("schematic", "extracted"):
        (tmp_path / name / "spec").mkdir(parents=True)
        (tmp_path / name / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngmr,tt,x,%,schematic\n")
    with pytest.raises(MeasureError):
        table(tmp_path / "schematic", tmp_path / "extracted", "garbled")
