import pytest

from measure.table import MeasureError, one_figure, read_figures, read_table


def test_reads_named_columns(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(" time i_out1\n 0.0 1e-6\n 1e-9 2e-6\n")
    table = read_table(path)
    assert list(table) == ["time", "i_out1"]
    assert table["i_out1"][1] == 2e-6


@pytest.mark.parametrize(
    "text",
    ["time a\n0 1\n1 x\n", "time a\n0 1\n1\n", "time a\n0 1\n1 nan\n", "time a\n0 1\n", "time time\n0 1\n1 2\n"],
)
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt")
    with pytest.raises(MeasureError):
        read_figures(tmp_path / "none.log")


def test_figures_in_order(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: noise\nsettle_us = 1.5\nsettle_us = 2.5\nstep_up_us = 40\nbad = abc\n")
    figures = read_figures(path)
    assert figures["settle_us"] == [1.5, 2.5]
    assert one_figure(figures, "step_up_us") == 40
    with pytest.raises(MeasureError):
        one_figure(figures, "settle_us")
    with pytest.raises(MeasureError):
        one_figure(figures, "bad")
