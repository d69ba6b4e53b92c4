import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from characteristics import cells_of, layout_source  # noqa: E402
from measure.table import MeasureError  # noqa: E402

EXTRACTED = "* The cells of bench iout\n* cgm_core, extracted by Magic\n.subckt cgm_core vdd\n.ends\n"
BANK = "* output_bank, extracted by Magic\n.subckt output_bank vdd\n.ends\n"
SCHEMATIC = "* slope_ref\n.subckt slope_ref vdd\n* probe\nR1 a b 1\n.ends\n"


def write_runs(folder, *texts):
    for number, text in enumerate(texts):
        run = folder / "spec" / "iout" / f"run{number}"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(text)
    return folder


def test_headers_name_only_cells():
    assert cells_of(EXTRACTED + SCHEMATIC) == {"cgm_core": True, "slope_ref": False}


@pytest.mark.parametrize("texts, source", [
    ((EXTRACTED + BANK, EXTRACTED + BANK), "extracted leaves"),
    ((EXTRACTED,), "extracted cgm_core"),
    ((SCHEMATIC,), "schematic"),
    ((EXTRACTED + SCHEMATIC,), "extracted cgm_core, the rest schematic"),
    (("* cgm_bias, extracted by Magic\n.subckt cgm_bias vdd\n.ends\n",), "extracted whole ip"),
    ((EXTRACTED, SCHEMATIC), "extracted and schematic cells"),
    ((SCHEMATIC, EXTRACTED), "extracted and schematic cells"),
])
def test_source_of_a_bench(tmp_path, texts, source):
    assert layout_source(write_runs(tmp_path, *texts), "iout") == source


def test_no_runs_fail(tmp_path):
    with pytest.raises(MeasureError):
        layout_source(tmp_path, "iout")


def test_run_without_cells_fails(tmp_path):
    with pytest.raises(MeasureError):
        layout_source(write_runs(tmp_path, "garbled\n"), "iout")
