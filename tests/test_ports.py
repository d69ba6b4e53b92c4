import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import ports  # noqa: E402


def write_leaf(path, trunks, labels, met4=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)
    metal = layout.layer(70, 20)
    text = layout.layer(70, 5)
    upper = layout.layer(71, 20)
    for x1, y1, x2, y2 in trunks:
        cell.shapes(metal).insert(db.DBox(x1, y1, x2, y2))
    for name, x, y in labels:
        cell.shapes(text).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    for x1, y1, x2, y2 in met4:
        cell.shapes(upper).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def test_trunk_under_each_label(tmp_path):
    leaf = write_leaf(tmp_path / "leaf.gds", [(0.4, 2.0, 1.2, 50.0), (2.0, 10.0, 2.8, 30.0)],
                      [("vdd", 0.8, 49.5), ("vss", 2.4, 29.5)])
    found, bbox, met4 = ports.trunks(leaf)
    assert found["vdd"] == pytest.approx([0.4, 2.0, 1.2, 50.0])
    assert found["vss"] == pytest.approx([2.0, 10.0, 2.8, 30.0])
    assert bbox == pytest.approx([0.4, 2.0, 2.8, 50.0])
    assert met4 == []


def test_met4_kept_only_near_the_trunks(tmp_path):
    leaf = write_leaf(tmp_path / "leaf.gds", [(0.4, 2.0, 1.2, 50.0)], [("vdd", 0.8, 10.0)],
                      met4=[(0.0, 20.0, 40.0, 21.0), (30.0, 5.0, 40.0, 15.0)])
    found, bbox, met4 = ports.trunks(leaf)
    assert met4 == [pytest.approx([0.0, 20.0, 40.0, 21.0])]


def test_tcl_lines(tmp_path):
    lines = ports.tcl("leaf", {"vdd": [0.4, 2.0, 1.2, 50.0]}, [0.0, 0.0, 10.0, 60.0], [[1.0, 2.0, 3.0, 4.0]])
    assert lines == ["set bbox_of(leaf) {0.000 0.000 10.000 60.000}",
                     "set met4_of(leaf) {{1.000 2.000 3.000 4.000}}",
                     "set trunk_of(leaf,vdd) {0.400 2.000 1.200 50.000}"]


def test_label_off_metal_fails(tmp_path):
    leaf = write_leaf(tmp_path / "leaf.gds", [(0.4, 2.0, 1.2, 50.0)], [("vdd", 0.8, 49.5), ("vss", 5.0, 5.0)])
    with pytest.raises(ports.PortError, match="vss lies on 0"):
        ports.trunks(leaf)


def test_label_twice_fails(tmp_path):
    leaf = write_leaf(tmp_path / "leaf.gds", [(0.4, 2.0, 1.2, 50.0), (2.0, 2.0, 2.8, 50.0)],
                      [("vdd", 0.8, 49.5), ("vdd", 2.4, 49.5)])
    with pytest.raises(ports.PortError, match="twice"):
        ports.trunks(leaf)


def test_leaf_without_labels_fails(tmp_path):
    leaf = write_leaf(tmp_path / "leaf.gds", [(0.4, 2.0, 1.2, 50.0)], [])
    with pytest.raises(ports.PortError):
        ports.trunks(leaf)


def test_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        ports.trunks(tmp_path / "none.gds")
