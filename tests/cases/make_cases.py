"""Writes the measurement cases in this folder: python3 tests/cases/make_cases.py"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
TAUS = (0.5e-6, 1e-6, 2e-6, 0.25e-6)
RANGE_TAUS = (0.3e-6, 0.5e-6, 1e-6, 0.2e-6)
# (depth, time constant) of each output's recovery after the supply step down, then up
STEP_DOWN = ((0.20, 0.2e-6), (0.10, 0.4e-6), (0.05, 0.8e-6), (0.40, 0.1e-6))
STEP_UP = ((-0.30, 0.3e-6), (0.08, 0.6e-6), (-0.02, 1.2e-6), (0.15, 0.15e-6))
# wake and off time constants of each output in the power-down cases
WAKE_TAUS = (1e-6, 2e-6, 0.5e-6, 1.5e-6)
OFF_TAUS = (0.1e-6, 0.05e-6, 0.2e-6, 0.3e-6)
POWERDOWN_LOG = ("nominal_ua = 20\nedge_on_us = 30\nedge_off_us = 60\nedge_on_again_us = 90\n"
                 "edge_pulse_us = 120\nedge_pulse_end_us = 120.1\n")
# square-law unit device and resistor of the model cases, at 27 C
BETA = 100e-6
THRESHOLD = 0.3
SHEET = 320.0
HEAD = 140.0
# made-up pnp of the slope cases: VBE at 3 uA as the kit's at -40, 27 and 125 C, ideality 1;
# Rt's material at 0.69 um, characterised at 25 and 100 um and 3 uA
SLOPE_TEMPERATURES = (-40, 27, 125)
PNP_VBE = (0.826, 0.708, 0.523)
PNP_REFERENCE = 3e-6
RT_WIDTH = 0.69
RT_LENGTHS = (25.0, 100.0)
RT_CURRENT = 3e-6
RT_SHEET = 330.0
RT_HEAD = 260.0
# dips of the brownout cases as the bench places them (supply starts to fall, starts to rise, is
# back at vdd), the end of the trace, and each output's level before the first dip
BROWNOUT_DIPS = ((40e-6, 46e-6, 47e-6), (87e-6, 93e-6, 94e-6), (134e-6, 140e-6, 141e-6))
BROWNOUT_LOWS = (0.0, 0.6, 1.0)
BROWNOUT_END = 181e-6
BROWNOUT_LEVELS = (20e-6, 21e-6, 19e-6, 22e-6)
# recovery time constant of each output after each dip; output 4 takes 23 us after the second
BROWNOUT_TAUS = ((0.5e-6, 1e-6, 2e-6, 0.8e-6), (1e-6, 2e-6, 0.5e-6, 5e-6), (2e-6, 0.5e-6, 1e-6, 0.3e-6))
# overshoots 1 us and 4 us after each return, over the level: the larger first on outputs 1 and
# 3, second on 2 and 4, halved at each dip; 0.3 us wide
BROWNOUT_BUMPS = ((1.2, 0.3), (0.3, 1.2), (0.8, 0.1), (0.1, 0.8))
BROWNOUT_BUMP_TIMES = (1e-6, 4e-6)
BROWNOUT_BUMP_WIDTH = 0.3e-6
BROWNOUT_CREEP_TAU = 15e-6


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def startup(folder, garbled=False):
    folder.mkdir(exist_ok=True)
    time = np.linspace(0, 60e-6, 1201)
    start = 10e-6
    columns = {"time": time}
    for k, tau in enumerate(TAUS, start=1):
        columns[f"i_out{k}"] = np.where(time < start, 0.0, 20e-6 * (1 - np.exp(-(time - start) / tau)))
    write_table(folder / "startup.txt", columns)
    log = "t_ref_us = 10\nfinal_fraction = 1\n"
    if garbled:
        text = (folder / "startup.txt").read_text().splitlines()
        text[400] = text[400].replace("e", "x", 1)
        (folder / "startup.txt").write_text("\n".join(text) + "\n")
        log = "final_fraction = 1\n"
    (folder / "run.log").write_text(log)


def startup_unsettled(folder, creeping=3, zero=False):
    """Like startup, but output `creeping` still rises at the end (a core that leakage starts
    slowly), or every output stays at zero."""
    folder.mkdir(exist_ok=True)
    time = np.linspace(0, 60e-6, 1201)
    start = 10e-6
    columns = {"time": time}
    for k, tau in enumerate(TAUS, start=1):
        if zero:
            columns[f"i_out{k}"] = np.zeros_like(time)
        elif k == creeping:
            columns[f"i_out{k}"] = 0.4e-6 * np.clip(time - start, 0, None) / 50e-6
        else:
            columns[f"i_out{k}"] = np.where(time < start, 0.0, 20e-6 * (1 - np.exp(-(time - start) / tau)))
    write_table(folder / "startup.txt", columns)
    (folder / "run.log").write_text("t_ref_us = 10\nfinal_fraction = 0.02\n")


def range_case(folder):
    folder.mkdir(exist_ok=True)
    time = np.linspace(30e-6, 64e-6, 3401)
    up, down = 40e-6, 52e-6
    columns = {"time": time}
    for k, tau in enumerate(RANGE_TAUS, start=1):
        high = 20e-6 + 60e-6 * (1 - np.exp(-np.clip(time - up, 0, None) / tau))
        low = high[np.searchsorted(time, down)] - 60e-6 * (1 - np.exp(-np.clip(time - down, 0, None) / (1.5 * tau)))
        columns[f"i_out{k}"] = np.where(time < down, high, low)
    bump = lambda at, width: np.exp(-(((time - at) / width) ** 2))
    columns["v_vpm"] = 0.55 - 0.030 * bump(40.8e-6, 0.2e-6) + 0.020 * bump(52.8e-6, 0.2e-6)
    columns["v_vpc"] = 0.70 + 0.050 * bump(40.5e-6, 0.1e-6) - 0.040 * bump(52.5e-6, 0.1e-6)
    write_table(folder / "range.txt", columns)
    (folder / "run.log").write_text("step_up_us = 40\nstep_down_us = 52\n")


def loop_case(folder, branch):
    folder.mkdir(exist_ok=True)
    frequency = np.logspace(0, 9, 181)
    s = 2j * np.pi * frequency
    amplifier = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 2e6)))
    zout = np.full_like(s, 1e3)
    zload = np.full_like(s, 1e9)
    denominator = zload * (1 + amplifier) + zout
    runs = {"i1": -1 / denominator, "i2": zout / denominator}
    runs["v1"] = 1 + runs["i1"] * zload
    runs["v2"] = runs["i2"] * zload
    columns = {"frequency": frequency}
    for name in ("v1", "i1", "v2", "i2"):
        columns[f"{name}_re"] = runs[name].real
        columns[f"{name}_im"] = runs[name].imag
    write_table(folder / "loop.txt", columns)
    (folder / "run.log").write_text(f"op_branch_ua = {branch}\nop_branch_min_ua = 5\n")


def supply_step_case(folder, log="step_down_us = 45\nstep_up_us = 65\n", columns_out=()):
    folder.mkdir(exist_ok=True)
    time = np.linspace(40e-6, 85e-6, 9001)
    down, up = 45e-6, 65e-6
    columns = {"time": time}
    for k, ((depth_down, tau_down), (depth_up, tau_up)) in enumerate(zip(STEP_DOWN, STEP_UP), start=1):
        level = 10e-6 * k
        after_down = np.clip(time - down, 0, None)
        after_up = np.clip(time - up, 0, None)
        first = level * (1 - depth_down * np.exp(-after_down / tau_down) * (time >= down))
        second = 1.002 * level * (1 - depth_up * np.exp(-after_up / tau_up))
        columns[f"i_out{k}"] = np.where(time < up, first, second)
    for name in columns_out:
        del columns[name]
    write_table(folder / "supply_step.txt", columns)
    (folder / "run.log").write_text(log)


def powerdown_case(folder, log=POWERDOWN_LOG, locked=None, stuck=None, supply=True):
    """Outputs that wake at 30 us, fall at 60 us, wake at 90 us and dip for 100 ns at 120 us, each
    with k times 0.3 nA of leakage; output `locked` stays at zero after 90 us, output `stuck` never
    falls. The supply draws 3 nA through the ramp, 100 uA while on and 5 nA once off again."""
    folder.mkdir(exist_ok=True)
    time = np.linspace(0, 150e-6, 3001)
    on = ((time >= 30e-6) & (time < 60e-6)) | (time >= 90e-6)
    columns = {"time": time}
    if supply:
        columns["i_vdd"] = np.where(time < 30e-6, 3e-9, np.where(on, 100e-6, 5e-9))
    for k, (wake, fall) in enumerate(zip(WAKE_TAUS, OFF_TAUS), start=1):
        rise = lambda start: 20e-6 * (1 - np.exp(-np.clip(time - start, 0, None) / wake))
        current = np.where(time < 60e-6, rise(30e-6), 0.0)
        if k == stuck:
            current = np.where(time >= 60e-6, 20e-6, current)
        else:
            current += np.where(time >= 60e-6, 20e-6 * np.exp(-np.clip(time - 60e-6, 0, None) / fall), 0.0)
        current = np.where(time >= 90e-6, 0.0 if k == locked else rise(90e-6), current)
        if k != locked:
            dip = 20e-6 * np.exp(-0.1e-6 / fall)
            during = 20e-6 * np.exp(-np.clip(time - 120e-6, 0, None) / fall)
            after = 20e-6 - (20e-6 - dip) * np.exp(-np.clip(time - 120.1e-6, 0, None) / wake)
            current = np.where(time >= 120e-6, np.where(time < 120.1e-6, during, after), current)
        columns[f"i_out{k}"] = current + 0.3e-9 * k
    write_table(folder / "powerdown.txt", columns)
    (folder / "run.log").write_text(log)


# rises of the pulses case (after the ramp, after enable low, after pulses of 100 ns, 20 ns and
# 1 us) and each output's peak over its final current after each rise
PULSE_EDGES = ((120e-6, 120.1e-6), (145e-6, 145.02e-6), (170e-6, 171e-6))
PULSE_PEAKS = ((1.0, 1.3, 1.0, 2.5, 1.0), (1.8, 1.0, 1.0, 1.0, 1.0), (1.0, 1.0, 1.0, 1.0, 3.2), (1.0, 1.0, 1.2, 1.0, 1.0))


def powerdown_pulses_case(folder):
    """Outputs that step straight to 20 uA at each rise and to zero at each fall, with a 0.5 us
    spike to PULSE_PEAKS times 20 uA starting 1 us after each rise."""
    folder.mkdir(exist_ok=True)
    rises = [30e-6, 90e-6] + [end for _, end in PULSE_EDGES]
    falls = [60e-6] + [start for start, _ in PULSE_EDGES] + [1.0]
    # 100 ns steps, and 10 ns for 3 us after each edge
    fine = [edge + np.linspace(0, 3e-6, 301) for edge in rises + falls[:-1]]
    time = np.unique(np.round(np.concatenate([np.linspace(0, 196e-6, 1961)] + fine), 12))
    on = np.zeros_like(time, dtype=bool)
    for rise, fall in zip(rises, falls):
        on |= (time >= rise) & (time <= fall)
    columns = {"time": time, "i_vdd": np.where(time < 30e-6, 3e-9, np.where(on, 100e-6, 5e-9))}
    for k, peaks in enumerate(PULSE_PEAKS, start=1):
        current = np.where(on, 20e-6, 0.0)
        for rise, peak in zip(rises, peaks):
            spike = (time >= rise + 1e-6) & (time < rise + 1.5e-6)
            current = np.where(spike, peak * 20e-6, current)
        columns[f"i_out{k}"] = current
    write_table(folder / "powerdown.txt", columns)
    log = "nominal_ua = 20\nedge_on_us = 30\nedge_off_us = 60\nedge_on_again_us = 90\n"
    for start, end in PULSE_EDGES:
        log += f"edge_pulse_us = {start * 1e6:.6g}\nedge_pulse_end_us = {end * 1e6:.6g}\n"
    (folder / "run.log").write_text(log)


def output_resistance_case(folder, log):
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(log)


def supply_ripple_case(folder, garbled=False):
    folder.mkdir(exist_ok=True)
    # a 9 %/V peak at 300 kHz and a 5 %/V one at 30 kHz over a 2 %/V floor
    frequency = np.logspace(3, 7.3, 431)
    ripple = 2 + 5 * np.exp(-np.log(frequency / 30e3) ** 2) + 9 * np.exp(-np.log(frequency / 300e3) ** 2)
    write_table(folder / "ripple.txt", {"frequency": frequency, "ripple": ripple})
    if garbled:
        text = (folder / "ripple.txt").read_text().splitlines()
        text[200] = text[200].replace("e", "x", 1)
        (folder / "ripple.txt").write_text("\n".join(text) + "\n")
    (folder / "run.log").write_text("op_branch_ua = 10\nop_branch_min_ua = 5\n")


def slope_case(folder, slopes, currents_27=(20.0, 21.0, 22.0, 23.0), temperatures=(-40, 27, 125), drop=None):
    """run.log of the slope bench for currents that move linearly with temperature at the given
    slopes in ppm/K; drop leaves one code's figure out."""
    folder.mkdir(exist_ok=True)
    lines = []
    for temperature in temperatures:
        lines.append(f"slope_temp_c = {temperature}")
        for code, (slope, current) in enumerate(zip(slopes, currents_27)):
            if code != drop:
                lines.append(f"slope_code{code}_ua = {current * (1 + slope * 1e-6 * (temperature - 27)):.9g}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def code_step_case(folder):
    folder.mkdir(exist_ok=True)
    time = np.linspace(0, 64e-6, 6401)
    up, down = 40e-6, 52e-6
    columns = {"time": time}
    for k, tau in enumerate(RANGE_TAUS, start=1):
        rising = np.where(time < up, 0.0, 3e-6 * (1 - np.exp(-(time - up) / tau)))
        falling = np.where(time < down, 0.0, rising[np.searchsorted(time, down)] * (1 - np.exp(-(time - down) / tau)))
        columns[f"i_out{k}"] = 20e-6 + rising - falling
    write_table(folder / "code_step.txt", columns)
    (folder / "run.log").write_text("step_up_us = 40\nstep_down_us = 52\n")


def brownout_log(leave_out=()):
    lines = ["nominal_ua = 20"]
    for (start, rise, back), low in zip(BROWNOUT_DIPS, BROWNOUT_LOWS):
        for name, value in (("dip_start_us", start * 1e6), ("dip_rise_us", rise * 1e6), ("dip_return_us", back * 1e6)):
            if name not in leave_out:
                lines.append(f"{name} = {value:.6g}")
        lines.append(f"dip_low_v = {low}")
    return "\n".join(lines) + "\n"


def brownout_current(time, level, recover):
    """level until the first dip; in each dip a fall to zero over 1 us from the level before it,
    zero at the bottom, and from the supply's return level times recover(dip, time since return)."""
    current = np.full_like(time, level)
    stops = [start for start, _, _ in BROWNOUT_DIPS[1:]] + [np.inf]
    for index, ((start, _, back), stop) in enumerate(zip(BROWNOUT_DIPS, stops)):
        before = current[time < start][-1]
        falling = (time >= start) & (time < back)
        current = np.where(falling, before * np.clip(1 - (time - start) / 1e-6, 0, 1), current)
        after = (time >= back) & (time < stop)
        current = np.where(after, level * recover(index, np.clip(time - back, 0, None)), current)
    return current


def brownout_case(folder, kind="recovery", log=None, end=BROWNOUT_END, garbled=False):
    """Outputs that recover after each dip with BROWNOUT_TAUS (recovery), overshoot with
    BROWNOUT_BUMPS on an instant recovery (overshoot; output 1 also spikes to 5 times while the
    first dip falls), or recover as in recovery except output 3, which stays off from the second
    dip on, and output 2, which creeps back with BROWNOUT_CREEP_TAU after the third (off)."""
    folder.mkdir(exist_ok=True)
    # 100 ns steps, and 20 ns from each dip's start to 12 us after its return
    fine = [np.linspace(start, back + 12e-6, int(round((back + 12e-6 - start) / 20e-9)) + 1)
            for start, _, back in BROWNOUT_DIPS]
    time = np.unique(np.round(np.concatenate([np.linspace(0, BROWNOUT_END, 1811)] + fine), 12))
    time = time[time <= end]
    bump = lambda t, at: np.exp(-(((t - at) / BROWNOUT_BUMP_WIDTH) ** 2))
    columns = {"time": time}
    for k, level in enumerate(BROWNOUT_LEVELS, start=1):
        if kind == "overshoot":
            first, second = BROWNOUT_BUMPS[k - 1]
            recover = lambda dip, t, first=first, second=second: 1 + 0.5**dip * (
                first * bump(t, BROWNOUT_BUMP_TIMES[0]) + second * bump(t, BROWNOUT_BUMP_TIMES[1]))
        else:
            recover = lambda dip, t, k=k: 1 - np.exp(-t / BROWNOUT_TAUS[dip][k - 1])
            if kind == "off" and k == 3:
                recover = lambda dip, t: 1 - np.exp(-t / BROWNOUT_TAUS[0][2]) if dip == 0 else 0 * t
            if kind == "off" and k == 2:
                recover = lambda dip, t: 1 - np.exp(-t / (BROWNOUT_CREEP_TAU if dip == 2 else BROWNOUT_TAUS[dip][1]))
        current = brownout_current(time, level, recover)
        if kind == "overshoot" and k == 1:
            start = BROWNOUT_DIPS[0][0]
            current = np.where((time >= start + 0.4e-6) & (time <= start + 0.6e-6), 5 * level, current)
        columns[f"i_out{k}"] = current
    write_table(folder / "brownout.txt", columns)
    if garbled:
        text = (folder / "brownout.txt").read_text().splitlines()
        text[900] = text[900].replace("e", "x", 1)
        (folder / "brownout.txt").write_text("\n".join(text) + "\n")
    (folder / "run.log").write_text(brownout_log() if log is None else log)

PINS_LOG = "open_from_us = 20\nopen_to_us = 30\nramp_from_us = 31\nramp_to_us = 131\n"
# (centre, 10-90% time, rising) of each edge of enable_on in the pins cases
PINS_ONE = ((80e-6, 0.02e-6, True),)
PINS_THREE = ((50e-6, 10e-6, True), (70e-6, 10e-6, False), (95e-6, 10e-6, True))
# (start, peak over the final current) of each output's 0.5 us spike
PINS_ONE_SPIKES = ((81e-6, 1.2), (81e-6, 2.6), (81e-6, 1.0), (85e-6, 1.7))
PINS_THREE_SPIKES = ((60e-6, 3.0), (40e-6, 10.0), (100e-6, 1.4), (40e-6, 1.0))


def pins_case(folder, edges, spikes, noise=0.0, stuck=None, log=PINS_LOG, columns_out=(), garbled=False, trace=True):
    """Supply ramp to 1.8 V over 10 us, then enable_on with the given edges (a linear ramp of
    1.25 times the 10-90% time each) plus seeded noise of the given sigma in volts, or held at
    mid-rail from `stuck` on. The supply draws 200 nA during the ramp, 2 nA rising to 6 nA over
    20 us to 30 us, 5 nA until the first edge and 100 uA after it; each output is 20 uA from the
    first edge on, with its spike."""
    folder.mkdir(exist_ok=True)
    time = np.round(np.arange(0, 140e-6 + 1e-12, 0.1e-6), 12)
    supply = 1.8 * np.clip(time / 10e-6, 0, 1)
    level = np.zeros_like(time)
    for centre, rise, rising in edges:
        ramp = np.clip((time - centre) / (1.25 * rise) + 0.5, 0, 1)
        level = np.where(time >= centre - 0.625 * rise, ramp if rising else 1 - ramp, level)
    enable_on = level * supply + noise * np.random.default_rng(7).standard_normal(time.size)
    if stuck is not None:
        enable_on = np.where(time >= stuck, 0.9 + noise * np.random.default_rng(8).standard_normal(time.size), enable_on)
    first = edges[0][0] if edges else np.inf
    window = (time >= 20e-6) & (time <= 30e-6)
    columns = {"time": time,
               "i_vdd": np.where(time < 10e-6, 200e-9, np.where(window, 2e-9 + 0.4e-3 * (time - 20e-6),
                                 np.where(time < first, 5e-9, 100e-6)))}
    for k, (start, peak) in enumerate(spikes, start=1):
        current = np.where(time >= first, 20e-6, 0.0)
        spike = (time >= start) & (time < start + 0.5e-6)
        columns[f"i_out{k}"] = np.where(spike, peak * 20e-6, current)
    columns["v_enable_on"] = enable_on
    columns["v_supply"] = supply
    for name in columns_out:
        del columns[name]
    if trace:
        write_table(folder / "pins.txt", columns)
    if garbled:
        text = (folder / "pins.txt").read_text().splitlines()
        text[500] = text[500].replace("e", "x", 1)
        (folder / "pins.txt").write_text("\n".join(text) + "\n")
    (folder / "run.log").write_text(log)


def unit_curves(path, beta, threshold, garbled=False, truncated=False):
    """Unit diode current against VGS at each VSB, as the model bench's wrdata writes it: an
    EKV curve with slope factor 1 and no body effect, so strong inversion is the square law."""
    vgs = np.arange(0.2, 1.3 + 1e-9, 0.01)
    vsb = np.arange(0.0, 0.5 + 1e-9, 0.05)
    thermal = 0.02585
    current = 2 * beta * thermal**2 * np.log1p(np.exp((vgs - threshold) / (2 * thermal))) ** 2
    columns = {"v-sweep": np.tile(vgs, len(vsb)), "vsb": np.repeat(vsb, len(vgs)), "id": np.tile(current, len(vsb))}
    write_table(path, columns)
    lines = path.read_text().splitlines()
    if garbled:
        lines[700] = lines[700].replace("e", "x", 1)
    if truncated:
        del lines[-1]
    path.write_text("\n".join(lines) + "\n")


def resistor(path, sheet, head, width=1.41, lengths=(25.4, 101.6), current=10e-6):
    currents = current * np.array([0.9, 1.0, 1.1])
    length = lambda drawn: 2 * head + sheet * drawn / width
    write_table(path, {"i-sweep": currents, "v_short": currents * length(lengths[0]),
                       "v_long": currents * length(lengths[1])})


def pnp(path, vbe, celsius, garbled=False, falling=False, columns_out=()):
    """An ideal exponential pnp from 0.3 uA to 30 uA in steps of 1/50 decade, as the model bench's
    wrdata writes it."""
    decade = np.arange(np.log10(0.3e-6), np.log10(30e-6) + 0.01, 0.02)
    current = 10**decade
    voltage = vbe + 8.617333e-5 * (celsius + 273.15) * np.log(current / PNP_REFERENCE)
    if falling:
        voltage = voltage[::-1]
    columns = {"v-sweep": decade, "ie": current, "vbe": voltage}
    for name in columns_out:
        del columns[name]
    write_table(path, columns)
    if garbled:
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")


def slope_log(path, currents, settled=True):
    """The slope runs' lines of the model bench for (code, temperature) -> out1 in uA."""
    lines = ["* slope runs"]
    for (code, temperature), current in currents.items():
        early = current if settled else current * 0.99
        lines.append(f"circuit_slope {code} {temperature} {early:.9g} {current:.9g}")
    path.write_text("\n".join(lines) + "\n")


def model_cases():
    folder = HERE / "model_square_law"
    folder.mkdir(exist_ok=True)
    unit_curves(folder / "unit_0.txt", BETA, THRESHOLD)
    resistor(folder / "resistor_0.txt", SHEET, HEAD)

    # -40 C and 125 C: mobility as T^-1.5, threshold -1 mV/K, resistor +1000 ppm/K; a wider
    # device, so the hot gate voltage stays inside the curves
    folder = HERE / "model_temperature"
    folder.mkdir(exist_ok=True)
    for index, celsius in enumerate((-40, 125)):
        kelvin = celsius + 273.15
        beta = 1.5 * BETA * (kelvin / 300.15) ** -1.5
        unit_curves(folder / f"unit_{index}.txt", beta, THRESHOLD - 1e-3 * (celsius - 27))
        scale = 1 + 1e-3 * (celsius - 27)
        resistor(folder / f"resistor_{index}.txt", SHEET * scale, HEAD * scale)

    # -40 C, 27 C and 125 C as model_temperature, with the made-up pnp and Rt's material at +1000 ppm/K
    folder = HERE / "model_slope"
    folder.mkdir(exist_ok=True)
    for index, (celsius, vbe) in enumerate(zip(SLOPE_TEMPERATURES, PNP_VBE)):
        kelvin = celsius + 273.15
        beta = 1.5 * BETA * (kelvin / 300.15) ** -1.5
        unit_curves(folder / f"unit_{index}.txt", beta, THRESHOLD - 1e-3 * (celsius - 27))
        scale = 1 + 1e-3 * (celsius - 27)
        resistor(folder / f"resistor_{index}.txt", SHEET * scale, HEAD * scale)
        pnp(folder / f"pnp_{index}.txt", vbe, celsius)
        resistor(folder / f"rt_{index}.txt", RT_SHEET * scale, RT_HEAD * scale, RT_WIDTH, RT_LENGTHS, RT_CURRENT)
    currents = {(code, celsius): 20.0 + code + 0.01 * celsius for celsius in SLOPE_TEMPERATURES for code in range(4)}
    slope_log(folder / "circuit_slope.log", currents)

    folder = HERE / "model_slope_garbled"
    folder.mkdir(exist_ok=True)
    pnp(folder / "pnp_0.txt", PNP_VBE[1], 27, garbled=True)
    pnp(folder / "pnp_1.txt", PNP_VBE[1], 27, falling=True)
    pnp(folder / "pnp_2.txt", PNP_VBE[1], 27, columns_out=("vbe",))
    slope_log(folder / "unsettled.log", currents, settled=False)
    slope_log(folder / "no_code3_hot.log", {key: value for key, value in currents.items() if key != (3, 125)})
    slope_log(folder / "negative.log", {**currents, (2, 27): -21.0})

    folder = HERE / "model_garbled"
    folder.mkdir(exist_ok=True)
    unit_curves(folder / "unit_0.txt", BETA, THRESHOLD, garbled=True)
    unit_curves(folder / "unit_1.txt", BETA, THRESHOLD, truncated=True)
    resistor(folder / "resistor_0.txt", SHEET, HEAD)
    (folder / "resistor_1.txt").write_text("i-sweep v_short\n9e-06 0.05\n1e-05 0.06\n")


if __name__ == "__main__":
    startup(HERE / "startup_settling")
    startup(HERE / "startup_garbled", garbled=True)
    startup_unsettled(HERE / "startup_unsettled")
    startup_unsettled(HERE / "startup_all_zero", zero=True)
    range_case(HERE / "range_steps")
    loop_case(HERE / "loop_two_pole", branch=9.5)
    loop_case(HERE / "loop_zero_state", branch=0.002)
    supply_step_case(HERE / "supply_step")
    supply_step_case(HERE / "supply_step_no_up", log="step_down_us = 45\n")
    supply_step_case(HERE / "supply_step_no_out3", columns_out=("i_out3",))
    powerdown_case(HERE / "powerdown_edges")
    powerdown_case(HERE / "powerdown_locked", locked=2, stuck=3)
    powerdown_case(HERE / "powerdown_no_pulse", log=POWERDOWN_LOG.replace("edge_pulse_us = 120\n", ""))
    powerdown_case(HERE / "powerdown_no_supply", supply=False)
    powerdown_pulses_case(HERE / "powerdown_pulses")
    model_cases()
    output_resistance_case(HERE / "output_resistance",
                           "hold_current_a = 2e-05\nhold_v = 0.4\nstep_v = 0.45\nstep_change_a = -2e-09\n")
    output_resistance_case(HERE / "output_resistance_no_change", "hold_current_a = 2e-05\nhold_v = 0.4\nstep_v = 0.45\n")
    supply_ripple_case(HERE / "supply_ripple")
    supply_ripple_case(HERE / "supply_ripple_garbled", garbled=True)
    slope_case(HERE / "slope_linear", (3400, 1800, 300, -1300))
    slope_case(HERE / "slope_first_step_least", (3400, 1900, 300, -1300))
    slope_case(HERE / "slope_rising", (-1300, 300, 1800, 3400))
    slope_case(HERE / "slope_no_code2", (3400, 1800, 300, -1300), drop=2)
    slope_case(HERE / "slope_no_27c", (3400, 1800, 300, -1300), temperatures=(-40, 25, 125))
    code_step_case(HERE / "code_step")
    brownout_case(HERE / "brownout_recovery")
    brownout_case(HERE / "brownout_overshoot", kind="overshoot")
    brownout_case(HERE / "brownout_off", kind="off")
    brownout_case(HERE / "brownout_no_return", log=brownout_log(leave_out=("dip_return_us",)))
    brownout_case(HERE / "brownout_garbled", garbled=True)
    brownout_case(HERE / "brownout_short", end=138e-6)

    pins_case(HERE / "pins_one", PINS_ONE, PINS_ONE_SPIKES)
    pins_case(HERE / "pins_three", PINS_THREE, PINS_THREE_SPIKES, noise=0.03)
    pins_case(HERE / "pins_none", (), PINS_ONE_SPIKES, noise=0.03, stuck=60e-6)
    pins_case(HERE / "pins_garbled", PINS_ONE, PINS_ONE_SPIKES, garbled=True)
    pins_case(HERE / "pins_no_supply", PINS_ONE, PINS_ONE_SPIKES, columns_out=("v_supply",))
    pins_case(HERE / "pins_no_ramp_end", PINS_ONE, PINS_ONE_SPIKES, log=PINS_LOG.replace("ramp_to_us = 131\n", ""))
    pins_case(HERE / "pins_ramp_past_trace", PINS_ONE, PINS_ONE_SPIKES, log=PINS_LOG.replace("131", "150"))
    pins_case(HERE / "pins_no_trace", PINS_ONE, PINS_ONE_SPIKES, trace=False)
