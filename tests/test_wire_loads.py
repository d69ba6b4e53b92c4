import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import wire_loads  # noqa: E402

LEVEL = """* level
.subckt cgm_bias vdd vss out1
xa vdd vss vbt vbt alpha
xb vdd vss vbt out1 beta
.ends cgm_bias
"""


def write(folder, top, alpha, beta, level=LEVEL):
    (folder / "cells").mkdir(exist_ok=True)
    (folder / "top.spice").write_text(".subckt cgm_bias vdd vss out1\n" + top + ".ends\n")
    (folder / "level.spice").write_text(level)
    (folder / "cells" / "alpha.spice").write_text(".subckt alpha vdd vss vbt vbt_loop\n" + alpha + ".ends\n")
    (folder / "cells" / "beta.spice").write_text(".subckt beta vdd vss vbt out\n" + beta + ".ends\n")
    return [str(folder / "top.spice"), str(folder / "level.spice"), str(folder / "cells")]


def test_wiring_is_the_top_less_the_leaves(tmp_path):
    paths = write(tmp_path,
                  "Cw0 vbt vdd 150f\nCw1 vdd vbt 2e-15\nCw2 out1 vss 0.3f\nCw3 vdd vss 9p\nCw4 xa_n vbt 40f\n",
                  "Cw0 vbt vdd 30f\nCw1 vbt vbt_loop 5f\nCw2 n vbt 40f\n",
                  "Cw0 vdd vbt 20e-15\n")
    loads = wire_loads.wire_loads(*paths)
    assert loads == {frozenset(("vbt", "vdd")): pytest.approx(102e-15)}
    assert wire_loads.cwire_lines(loads) == ["Cwire_vbt_vdd vbt vdd 102.0f"]


def test_leaf_larger_than_top_gives_no_load(tmp_path):
    paths = write(tmp_path, "Cw0 vbt vss 10f\nCw1 out1 vbt 3f\n", "Cw0 vbt vss 12f\n", "Cw0 out vbt 1f\n")
    loads = wire_loads.wire_loads(*paths)
    assert loads == {frozenset(("out1", "vbt")): pytest.approx(2e-15)}


def test_port_count_mismatch_fails(tmp_path):
    level = LEVEL.replace("xa vdd vss vbt vbt alpha", "xa vdd vss vbt alpha")
    paths = write(tmp_path, "Cw0 vbt vdd 1f\n", "", "", level=level)
    with pytest.raises(wire_loads.LoadError, match="3 nets for 4 ports"):
        wire_loads.wire_loads(*paths)


def test_missing_leaf_fails(tmp_path):
    paths = write(tmp_path, "Cw0 vbt vdd 1f\n", "", "")
    (tmp_path / "cells" / "beta.spice").unlink()
    with pytest.raises(OSError):
        wire_loads.wire_loads(*paths)


def test_garbled_capacitance_fails(tmp_path):
    paths = write(tmp_path, "Cw0 vbt vdd lots\n", "", "")
    with pytest.raises(wire_loads.LoadError, match="unreadable"):
        wire_loads.wire_loads(*paths)


def test_top_without_the_cell_fails(tmp_path):
    paths = write(tmp_path, "", "", "")
    (tmp_path / "top.spice").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(wire_loads.LoadError, match="no subcircuit cgm_bias"):
        wire_loads.wire_loads(*paths)


def test_wiring_file_lists_the_level_nets_and_skips_its_own_instance(tmp_path):
    level = LEVEL.replace(".ends cgm_bias", "xwiring vdd vss out1 vbt cgm_bias_wiring\n.ends cgm_bias")
    paths = write(tmp_path, "Cw0 vbt vdd 150f\n", "Cw0 vbt vdd 30f\n", "", level=level)
    loads = wire_loads.wire_loads(*paths)
    text = wire_loads.wiring_file(loads, wire_loads.level_nets(paths[1]), "abc1234")
    assert ".subckt cgm_bias_wiring vdd vss out1 vbt\n" in text
    assert "Cwire_vbt_vdd vbt vdd 120.0f\n" in text
    assert "commit abc1234" in text and text.endswith(".ends cgm_bias_wiring\n")
