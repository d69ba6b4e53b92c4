import re
import shutil
import subprocess

import numpy as np
import pytest

from measure.table import read_figures, read_table
from postrun import ROOT

FRAGMENT = ROOT / "benches" / "startup_figures.inc"


def run_deck(text, folder):
    """(exit code, figures, output) of one batch ngspice run of a deck in folder."""
    # a machine without ngspice must fail here, never skip
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = folder / "deck.sp"
    deck.write_text(text)
    # the fragments include each other by their path from the project's root, where signoff runs
    if not (folder / "benches").exists():
        (folder / "benches").symlink_to(ROOT / "benches")
    result = subprocess.run(
        [ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120
    )
    log = folder / "run.log"
    log.write_text(result.stdout + result.stderr)
    return result.returncode, read_figures(log), log.read_text()


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert match, f"no .control block in {bench}"
    return match.group(0)


def assert_voided(output, figures, measure, vector, lost, kept):
    """The measure on the missing source failed, naming its vector, every figure built on it is
    gone, and the figures that do not use it keep their known values."""
    failed = [line for line in output.splitlines() if line.strip().startswith(f"meas tran {measure} ")]
    assert failed and failed[0].rstrip().endswith("failed!"), output
    assert re.search(r"^Error: .*no such vector as '?" + re.escape(vector), output, re.M), output
    for name in lost:
        assert name not in figures, f"{name} printed without its source: {figures[name]}"
    for name, values in kept.items():
        assert figures.get(name) == [pytest.approx(value, rel=1e-4) for value in values], (name, figures.get(name))


# start-up figures

def startup_deck(core, leg_vdd, leg_vss, loads, leave_out=()):
    lines = [
        "* start-up figures on sources of known value",
        "vtop top 0 1.8",
        "vcore top core_node 0",
        f"icore core_node 0 {core}",
        "vleg top leg_node 0",
        f"ileg leg_node 0 {leg_vdd}",
        "vleg_return leg_vss 0 0",
        f"ileg_return 0 leg_vss {leg_vss}",
    ]
    for number, current in enumerate(loads, start=1):
        lines += [f"vload{number} load{number} 0 0", f"iload{number} 0 load{number} {current}"]
    lines += [
        "vnominal nominal_node 0 20u",
        ".subckt startup_stand ref",
        "vsu vsu ref pwl(0 0.3 130u 0.3 132u 0.325 136u 0.28 140u 0.3)",
        ".ends",
        ".subckt core_stand ref",
        "xstartup ref startup_stand",
        ".ends",
        "xcore 0 core_stand",
    ]
    lines = [line for line in lines if line.split()[0] not in leave_out]
    lines += [
        ".control",
        "set num_threads=1",
        "save i(vload1) i(vload2) i(vload3) i(vload4) i(vcore) i(vleg) i(vleg_return) v(nominal_node)",
        "+ v(xcore.xstartup.vsu)",
        "tran 100n 145u",
        "meas tran nominal find v(nominal_node) at=0",
        ".endc",
        f".include {FRAGMENT}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


LOADS = ("19u", "21u", "20u", "23u")


@pytest.mark.parametrize(
    "leg_vdd, leg_vss, vdd_pct, vss_pct",
    [("12n", "36n", 0.05, 0.15), ("36n", "12n", 0.15, 0.05)],
    ids=["vss_larger", "vdd_larger"],
)
def test_startup_current_is_the_larger_rail(tmp_path, leg_vdd, leg_vss, vdd_pct, vss_pct):
    code, figures, output = run_deck(startup_deck("24u", leg_vdd, leg_vss, LOADS), tmp_path)
    assert code == 0 and "Error" not in output, output
    assert figures["startup_vdd_pct"] == [pytest.approx(vdd_pct, rel=1e-4)]
    assert figures["startup_vss_pct"] == [pytest.approx(vss_pct, rel=1e-4)]
    assert figures["startup_pct"] == [pytest.approx(0.15, rel=1e-4)]


def test_startup_node_and_final_fractions(tmp_path):
    code, figures, output = run_deck(startup_deck("24u", "12n", "36n", LOADS), tmp_path)
    assert code == 0 and "Error" not in output, output
    assert figures["vsu_final_v"] == [pytest.approx(0.3, rel=1e-4)]
    assert figures["vsu_swing_mv"] == [pytest.approx(45, rel=1e-3)]
    assert figures["final_fraction"] == [pytest.approx(value, rel=1e-4) for value in (0.95, 1.05, 1.0, 1.15)]

    trace = read_table(tmp_path / "startup.txt")
    for number, current in enumerate((19e-6, 21e-6, 20e-6, 23e-6), start=1):
        assert trace[f"i_out{number}"][-1] == pytest.approx(current, rel=1e-4)


@pytest.mark.parametrize(
    "leave_out, measure, vector, lost, kept",
    [
        (("vleg_return", "ileg_return"), "leg_vss", "i(vleg_return)", ("startup_vss_pct", "startup_pct"),
         {"startup_vdd_pct": [0.05], "final_fraction": [0.95, 1.05, 1.0, 1.15]}),
        (("vcore", "icore"), "core", "i(vcore)", ("startup_vdd_pct", "startup_vss_pct", "startup_pct"),
         {"vsu_final_v": [0.3], "final_fraction": [0.95, 1.05, 1.0, 1.15]}),
        (("vnominal",), "nominal", "v(nominal_node)", ("final_fraction",),
         {"startup_pct": [0.15], "vsu_swing_mv": [45]}),
    ],
    ids=["no_vss_rail", "no_core", "no_nominal"],
)
def test_startup_missing_source_voids_the_run(tmp_path, leave_out, measure, vector, lost, kept):
    deck = startup_deck("24u", "12n", "36n", LOADS, leave_out)
    _, figures, output = run_deck(deck, tmp_path)
    assert_voided(output, figures, measure, vector, lost, kept)


# gm of the gmr bench

def gmr_deck(current, vminus, vplus, vresistor, leave_out=()):
    lines = [
        "* gm of the gmr bench on sources of known value",
        "vout1 out1 0 0.4",
        f"iout1 0 out1 {current}",
        f"vreplica replica 0 pwl(0 0.5 31u {vminus} 34.5u {vminus} 35.5u {vplus} 40u {vplus})",
        f"vrtop rtop 0 {vresistor}",
        "vtypical typical 0 1.6",
        "vdelta deltanode 0 0.02",
    ]
    lines = [line for line in lines if line.split()[0] not in leave_out]
    return "\n".join(lines) + "\n" + control_block("gmr.sp") + ".end\n"


@pytest.mark.parametrize(
    "current, vminus, vplus, vresistor, gmr",
    [
        # gm = 2 * 0.02 * 20 uA / 25 mV = 32 uS, R = 0.5 V / 10 uA = 50 kOhm
        (20e-6, 0.700, 0.725, 0.5, 1.6),
        (20e-6, 0.700, 0.710, 0.3, 2.4),
    ],
    ids=["at_typical", "above_typical"],
)
def test_gmr_known_answer(tmp_path, current, vminus, vplus, vresistor, gmr):
    code, figures, output = run_deck(gmr_deck(current, vminus, vplus, vresistor), tmp_path)
    assert code == 0 and "Error" not in output, output
    assert figures["gmr"] == [pytest.approx(gmr, rel=1e-4)]
    assert figures["gmr_error_pct"] == [pytest.approx((gmr / 1.6 - 1) * 100, abs=1e-3)]
    assert figures["iout1_ua"] == [pytest.approx(current * 1e6, rel=1e-4)]
    assert figures["vout1_v"] == [pytest.approx(0.4, rel=1e-4)]


def test_gmr_sign_follows_the_two_points(tmp_path):
    code, figures, output = run_deck(gmr_deck(20e-6, 0.725, 0.700, 0.5), tmp_path)
    assert code == 0 and "Error" not in output, output
    assert figures["gmr"] == [pytest.approx(-1.6, rel=1e-4)]


@pytest.mark.parametrize(
    "leave_out, measure, vector, lost, kept",
    [
        (("vreplica",), "vminus", "v(replica)", ("gmr", "gmr_error_pct"), {"vout1_v": [0.4], "iout1_ua": [20]}),
        (("vout1", "iout1"), "current", "i(vout1)", ("gmr", "gmr_error_pct", "vout1_v", "iout1_ua"), {"typical": [1.6]}),
        (("vrtop",), "vresistor", "v(rtop)", ("gmr", "gmr_error_pct"), {"vout1_v": [0.4], "iout1_ua": [20]}),
    ],
    ids=["no_replica", "no_output", "no_resistor"],
)
def test_gmr_missing_source_voids_the_run(tmp_path, leave_out, measure, vector, lost, kept):
    _, figures, output = run_deck(gmr_deck(20e-6, 0.700, 0.725, 0.5, leave_out), tmp_path)
    assert_voided(output, figures, measure, vector, lost, kept)


# dip times of the brownout bench

def brownout_deck(vdd, range_bit):
    """The bench's parameters, supply and control block, with each output's current drawn in
    proportion to the supply, so the trace shows the supply itself."""
    text = (ROOT / "benches" / "brownout.sp").read_text()
    supply = re.search(r"^vsup .*?\n(?:\+.*\n)*", text, re.M)
    assert supply
    lines = ["* dip times of the brownout bench", f".param vdd = {vdd}", f".param range = {range_bit}"]
    lines += re.findall(r"^\.(?:cs)?param .*$", text, re.M)
    lines.append(supply.group(0).rstrip("\n"))
    for number in range(1, 5):
        lines += [f"vload{number} load{number} 0 0", f"gload{number} 0 load{number} vdd 0 10u"]
    return "\n".join(lines) + "\n" + control_block("brownout.sp") + ".end\n"


@pytest.mark.parametrize("vdd, range_bit, nominal", [(1.8, 0, 20), (1.62, 1, 80)])
def test_brownout_dip_times_are_where_the_supply_is(tmp_path, vdd, range_bit, nominal):
    code, figures, output = run_deck(brownout_deck(vdd, range_bit), tmp_path)
    assert code == 0 and "Error" not in output, output
    assert figures["nominal_ua"] == [nominal]
    assert figures["dip_low_v"] == [0, 0.6, 1.0]
    trace = read_table(tmp_path / "brownout.txt")
    supply = lambda at_us: np.interp(at_us * 1e-6, trace["time"], trace["i_out1"]) / 10e-6
    starts, rises, returns = (figures[f"dip_{name}_us"] for name in ("start", "rise", "return"))
    assert len(starts) == len(rises) == len(returns) == 3
    for start, rise, back, low in zip(starts, rises, returns, figures["dip_low_v"]):
        assert rise - start == pytest.approx(6) and back - rise == pytest.approx(1)
        # at vdd up to the fall, at the bottom from 1 us on, back at vdd at the return
        assert supply(start) == pytest.approx(vdd, rel=1e-6)
        assert supply(start + 0.5) == pytest.approx((vdd + low) / 2, rel=1e-3)
        assert supply(start + 1) == pytest.approx(low, abs=1e-6)
        assert supply(rise) == pytest.approx(low, abs=1e-6)
        assert supply(back) == pytest.approx(vdd, rel=1e-6)
    # each recovery has 40 us before the next dip or the end
    assert [later - back for later, back in zip(starts[1:] + [trace["time"][-1] * 1e6], returns)] == pytest.approx([40] * 3)
