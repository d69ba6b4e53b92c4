import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))

from report import ReportError, parse, report  # noqa: E402

LOG = """signoff sim crossings/crossings.toml loop range --corner sf_hot_low,fs_cold_high
loop sf_hot_low range=0: op_branch_ua=18.7, pm_deg=67.1, ugf_hz=1.9e+05, dc_gain_db=40.3, gm_db=18, tail_vds_v=0.35, pair_vds_v=0.3
loop fs_cold_high range=0: op_branch_ua=6.1, pm_deg=68.9, ugf_hz=1.2e+05, dc_gain_db=42.0, gm_db=17, tail_vds_v=0.2, pair_vds_v=0.9
range sf_hot_low output_high=0: ngspice: Error: timestep too small; see run.log
row phase_margin, met on the schematic: 67.1 deg (at least 60) at sf_hot_low range=0; 2 values from 67.1 to 68.9
Not a sign-off. Schematic of cascode_bias; runs in build/crossings/spec
"""


def test_runs_are_read_per_bench_and_corner():
    commands, runs, rows, ends = parse(LOG.splitlines())
    assert commands == ["crossings/crossings.toml loop range --corner sf_hot_low,fs_cold_high"]
    assert [corner for corner, _, _ in runs["loop"]] == ["sf_hot_low", "fs_cold_high"]
    assert runs["loop"][1][2]["dc_gain_db"] == "42.0"
    assert rows == [("phase_margin", "met on the schematic: 67.1 deg (at least 60) at sf_hot_low range=0; 2 values from 67.1 to 68.9")]


def test_table_keeps_the_order_and_shows_a_failed_run():
    text = report([("crossings", LOG.splitlines())])
    lines = text.splitlines()
    first = lines.index("| sf_hot_low | range=0 | 67.1 | 40.3 | 1.9e+05 | 0.35 | 0.3 |")
    second = lines.index("| fs_cold_high | range=0 | 68.9 | 42.0 | 1.2e+05 | 0.2 | 0.9 |")
    assert first < second
    assert any(line.startswith("| sf_hot_low | output_high=0 | run failed: ngspice: Error") for line in lines)


def test_garbled_line_fails():
    with pytest.raises(ReportError, match="line 3"):
        parse(LOG.replace("loop fs_cold_high range=0:", "loop fs_cold_high range=0 ").splitlines())


def test_unfinished_run_fails():
    with pytest.raises(ReportError, match="did not finish"):
        parse(LOG.splitlines()[:-1])


def test_missing_figure_fails():
    with pytest.raises(ReportError, match="no figure dc_gain_db"):
        report([("crossings", LOG.replace("dc_gain_db=42.0, ", "").splitlines())])
