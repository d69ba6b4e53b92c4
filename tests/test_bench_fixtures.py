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
    width, length = device("beta_multiplier.sch", "R1")
    text = (ROOT / "benches" / "gmr.sp").read_text()
    match = re.search(r"^xresistor .*sky130_fd_pr__res_high_po W=([0-9.]+) L=([0-9.]+)", text, re.M)
    assert match
    assert (float(match.group(1)), float(match.group(2))) == (width, length)


@pytest.mark.parametrize("bench", ["gmr", "startup", "zero_state", "loop", "noise"])
def test_replica_tail_at_the_density_and_length_of_m1(bench):
    width, length = device("beta_multiplier.sch", "M1")
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    replicas = re.findall(r"^x(?:replica|tail\d) .*sky130_fd_pr__nfet_01v8 L=([0-9.]+) W=\{?([0-9.]+)", text, re.M)
    assert replicas
    for replica_length, unit_width in replicas:
        # one unit carries 20 uA, twice the 10 uA of M1
        assert float(replica_length) == length
        assert float(unit_width) == 2 * width
