import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def device(schematic, name):
    text = (ROOT / "design" / schematic).read_text()
    match = re.search(r"\{name=" + name + r"\n(.*?)\}", text, re.S)
    assert match, f"{name} not in {schematic}"
    values = dict(re.findall(r"^(W|L)=([0-9.]+)$", match.group(1), re.M))
    return float(values["W"]), float(values["L"])


def test_matched_resistor_has_the_size_of_r():
    text = (ROOT / "design" / "beta_multiplier.sch").read_text()
    core = re.search(r"\{sky130_fd_pr/(res_high_po_\w+)\.sym\}.*?\{name=R1\n(.*?)\}", text, re.S)
    assert core
    length = float(re.search(r"^L=([0-9.]+)$", core.group(2), re.M).group(1))
    bench = (ROOT / "benches" / "gmr.sp").read_text()
    match = re.search(r"^xresistor .*sky130_fd_pr__(res_high_po\w*) L=([0-9.]+)", bench, re.M)
    assert match
    assert (match.group(1), float(match.group(2))) == (core.group(1), length)


@pytest.mark.parametrize("bench", ["gmr", "line", "startup", "zero_state", "loop", "noise", "powerdown", "brownout", "pins"])
def test_replica_tail_at_the_density_and_length_of_m1(bench):
    width, length = device("beta_multiplier.sch", "M1")
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    replicas = re.findall(r"^x(?:replica|tail\d) .*sky130_fd_pr__nfet_01v8 L=([0-9.]+) W=\{?([0-9.]+)", text, re.M)
    assert replicas
    for replica_length, unit_width in replicas:
        # one unit carries 20 uA, twice the 10 uA of M1
        assert float(replica_length) == length
        assert float(unit_width) == 2 * width
