import os
import sys
from pathlib import Path

import numpy as np

from . import dips, edges, loop, output, settle, slope, supply
from .table import MeasureError, one_figure, read_figures, read_table

OUTPUTS = ("out1", "out2", "out3", "out4")


def output_columns(table):
    missing = [name for name in OUTPUTS if f"i_{name}" not in table]
    if missing:
        raise MeasureError(f"columns missing: {', '.join('i_' + name for name in missing)}")
    return [table[f"i_{name}"] for name in OUTPUTS]


def startup(folder):
    figures = read_figures(folder / "run.log")
    start = one_figure(figures, "t_ref_us") * 1e-6
    table = read_table(folder / "startup.txt")
    lines = []
    for name, current in zip(OUTPUTS, output_columns(table)):
        # an output that never settles has no settle time: nan is no value, so the row that
        # reads settle_us is not measured and cannot pass, while the deck's own figures
        # (final_fraction) are still judged
        try:
            time = settle.settle_time(table["time"], current, start)
        except settle.NotSettled:
            lines.append(f"not_settled = {OUTPUTS.index(name) + 1}")
            lines.append("settle_us = nan")
        else:
            lines.append(f"settle_us = {time * 1e6:.4f}")
        lines.append(f"peak_ratio = {settle.peak_ratio(table['time'], current, start):.4f}")
    return lines


def two_steps(folder, trace, first, second, what):
    """Trace table and the times of its two steps, named in run.log, which must lie inside it in order."""
    figures = read_figures(folder / "run.log")
    times = [one_figure(figures, f"{name}_us") * 1e-6 for name in (first, second)]
    table = read_table(folder / trace)
    if not table["time"][0] < times[0] < times[1] < table["time"][-1]:
        raise MeasureError(f"{what} steps lie outside the trace")
    return table, times


def range_change(folder):
    table, (up, down) = two_steps(folder, "range.txt", "step_up", "step_down", "range")
    time = table["time"]

    lines = []
    for current in output_columns(table):
        lines += settling_both_ways(time, current, up, down)
        for start, stop in ((up, down), (down, time[-1])):
            peak, floor = settle.step_extremes(time, current, start, stop)
            lines.append(f"peak_ratio = {peak:.4f}")
            lines.append(f"floor_ratio = {floor:.4f}")
    for node in ("vpm", "vpc"):
        if f"v_{node}" not in table:
            raise MeasureError(f"column v_{node} missing")
        for start, stop in ((up, down), (down, time[-1])):
            step = settle.peak_step(time, table[f"v_{node}"], start, stop)
            lines.append(f"{node}_step_mv = {step * 1e3:.3f}")
    return lines


def settling_both_ways(time, current, up, down):
    """Settling after the step up, judged on the trace before the step down, and after the step down."""
    rising = time <= down
    return [f"settle_us = {settle.settle_time(time[rising], current[rising], up) * 1e6:.4f}",
            f"settle_us = {settle.settle_time(time, current, down) * 1e6:.4f}"]


def code_step(folder):
    table, (up, down) = two_steps(folder, "code_step.txt", "step_up", "step_down", "code")
    lines = []
    for current in output_columns(table):
        lines += settling_both_ways(table["time"], current, up, down)
    return lines


SLOPE_CODES = 4


def temperature_slope(folder):
    figures = read_figures(folder / "run.log")
    temperatures = figures.get("slope_temp_c")
    if not temperatures:
        raise MeasureError("figure slope_temp_c missing from the log")
    lines = []
    slopes = []
    for code in range(SLOPE_CODES):
        name = f"slope_code{code}_ua"
        if name not in figures:
            raise MeasureError(f"figure {name} missing from the log")
        current, rate, spread = slope.code_figures(temperatures, figures[name])
        slopes.append(rate)
        lines += [f"iout_27_code{code}_ua = {current:.5g}", f"slope_code{code}_ppm_c = {rate:.5g}",
                  f"spread_code{code}_pct = {spread:.4f}"]
    lines.append(f"step_ppm_c = {slope.least_step(slopes):.5g}")
    return lines


def working_point(figures):
    branch = one_figure(figures, "op_branch_ua")
    least = one_figure(figures, "op_branch_min_ua")
    if not branch >= least:
        raise MeasureError(f"operating point carries {branch:.3g} uA, under {least:.3g} uA, so it is not the working state")
    return [f"op_branch_checked_ua = {branch:.4g}"]


def guard(folder):
    return working_point(read_figures(folder / "run.log"))


def loop_gain(folder):
    figures = read_figures(folder / "run.log")
    working_point(figures)
    table = read_table(folder / "loop.txt")
    try:
        runs = [table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ("v1", "i1", "v2", "i2")]
    except KeyError as missing:
        raise MeasureError(f"column {missing} missing") from None
    gain = loop.tian_gain(*runs)
    result = loop.margins(table["frequency"], gain)
    lines = [f"pm_deg = {result['pm_deg']:.3f}", f"ugf_hz = {result['ugf_hz']:.5g}",
             f"dc_gain_db = {20 * np.log10(abs(gain[0])):.3f}"]
    if "gm_db" in result:
        lines.append(f"gm_db = {result['gm_db']:.3f}")
    return lines


def supply_step(folder):
    table, (down, up) = two_steps(folder, "supply_step.txt", "step_down", "step_up", "supply")
    time = table["time"]

    # the step down is judged on the trace before the step up
    steps = ((time < up, down), (np.ones(time.size, dtype=bool), up))
    lines = []
    for current in output_columns(table):
        for span, start in steps:
            lines.append(f"settle_us = {settle.settle_time(time[span], current[span], start) * 1e6:.4f}")
    for span, start in steps:
        change = supply.largest_departure(time[span], table["i_out1"][span], start, time[span][-1])
        lines.append(f"departure_pct = {change * 100:.4f}")
    return lines


def window_mean(time, signal, start, stop):
    """Time average of signal over [start, stop], which must lie inside the trace."""
    time, signal = settle.check_trace(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("window outside the trace")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


# while off, the 5 us before the next rising edge; finals 100 ns before each falling edge and the end
OFF_WINDOW = (5.1e-6, 0.1e-6)
FINAL_BEFORE = 0.1e-6


def powerdown(folder):
    """Enable rises after the ramp (on), falls (off), rises again (on_again), then drops for each
    low pulse in turn; every time on ends 100 ns before the next falling edge or the trace's end."""
    figures = read_figures(folder / "run.log")
    nominal = one_figure(figures, "nominal_ua") * 1e-6
    on, off, on_again = (one_figure(figures, f"edge_{name}_us") * 1e-6 for name in ("on", "off", "on_again"))
    pulses = [value * 1e-6 for value in figures.get("edge_pulse_us", [])]
    pulse_ends = [value * 1e-6 for value in figures.get("edge_pulse_end_us", [])]
    if not pulses:
        raise MeasureError("figure edge_pulse_us missing from the log")
    if len(pulse_ends) != len(pulses):
        raise MeasureError("edge_pulse_us and edge_pulse_end_us differ in number")
    table = read_table(folder / "powerdown.txt")
    time = table["time"]
    edges = [on, off, on_again] + [edge for pair in zip(pulses, pulse_ends) for edge in pair]
    if not (time[0] <= on - OFF_WINDOW[0] and np.all(np.diff(edges) > 0) and edges[-1] < time[-1]):
        raise MeasureError("enable edges lie outside the trace or out of order")
    if "i_vdd" not in table:
        raise MeasureError("column i_vdd missing")
    outputs = output_columns(table)

    lines = []
    windows = [(edge - OFF_WINDOW[0], edge - OFF_WINDOW[1]) for edge in (on, on_again)]
    for name, (start, stop) in zip(("idd_ramp_off_na", "idd_off_na"), windows):
        lines.append(f"{name} = {window_mean(time, table['i_vdd'], start, stop) * 1e9:.5g}")
    for current in outputs:
        for start, stop in windows:
            lines.append(f"out_off_na = {window_mean(time, current, start, stop) * 1e9:.5g}")

    # an output that stays locked at zero, or never turns off, has no time: nan is no value, so
    # its row cannot pass, while the figures of the currents are still judged
    rises = [on, on_again] + pulse_ends
    ends = [off] + pulses + [time[-1]]
    for number, current in enumerate(outputs, start=1):
        finals = [np.interp(end - FINAL_BEFORE, time, current) for end in ends]
        lines += [f"final_fraction = {final / nominal:.5g}" for final in finals]
        for start, stop, final in zip(rises, ends, finals):
            span = time <= stop
            lines += timed("wake_us", number, current[span][-1], nominal, "locked", "not_settled",
                           settle.settle_time, time[span], current[span], start)
            if abs(final) < 0.01 * nominal:
                lines.append("peak_ratio = nan")
            else:
                lines.append(f"peak_ratio = {settle.peak_ratio(time, current, start, stop - FINAL_BEFORE):.4f}")
        span = time <= on_again
        level = np.interp(off, time, current)
        lines += timed("off_us", number, level, nominal, "not_on", "still_on",
                       settle.fall_time, time[span], current[span], off, level)
    return lines


def timed(name, number, level, nominal, idle, late, measure, *arguments):
    """A time in us from measure, or nan and a line naming the output where its level is under 1%
    of nominal (idle) or the measure finds it still moving at the end (late)."""
    if abs(level) < 0.01 * nominal:
        return [f"{idle} = {number}", f"{name} = nan"]
    try:
        return [f"{name} = {measure(*arguments) * 1e6:.4f}"]
    except settle.NotSettled:
        return [f"{late} = {number}", f"{name} = nan"]


def brownout(folder):
    """Each dip's recovery, judged against the current just before the supply started to fall;
    the window of a dip ends where the next one starts, or at the end of the trace."""
    figures = read_figures(folder / "run.log")
    nominal = one_figure(figures, "nominal_ua") * 1e-6
    edges = [[value * 1e-6 for value in figures.get(f"dip_{name}_us", [])] for name in ("start", "rise", "return")]
    table = read_table(folder / "brownout.txt")
    time = table["time"]
    outputs = output_columns(table)
    windows = dips.windows(*edges, time[-1])

    lines = []
    for start, rise, back, stop in windows:
        for number, current in enumerate(outputs, start=1):
            before = dips.level_before(time, current, start)
            after = dips.level_before(time, current, stop)
            if abs(before) < 0.01 * nominal:
                lines += [f"off_before = {number}", "settle_us = nan", "final_fraction = nan", "peak_ratio = nan"]
                continue
            span = time <= stop
            lines += timed("settle_us", number, after, nominal, "off", "not_settled", recovery_time,
                           time[span], current[span], back, before)
            lines.append(f"final_fraction = {after / before:.5g}")
            lines.append(f"peak_ratio = {settle.peak_ratio(time, current, rise, stop, final=before):.4f}")
    return lines


def recovery_time(time, current, back, before):
    return settle.settle_time(time, current, back, final=before)


def output_resistance(folder):
    figures = read_figures(folder / "run.log")
    names = ("hold_current_a", "step_change_a", "hold_v", "step_v")
    result = output.current_times_resistance(*(one_figure(figures, name) for name in names))
    return [f"rout_v = {result:.4g}"]


RIPPLE_BAND_HZ = (10e3, 1e6)
RIPPLE_HIGH_HZ = 10e6


def supply_ripple(folder):
    lines = working_point(read_figures(folder / "run.log"))
    table = read_table(folder / "ripple.txt")
    if "ripple" not in table:
        raise MeasureError("column ripple missing")
    peak, where = supply.ripple_peak(table["frequency"], table["ripple"], *RIPPLE_BAND_HZ)
    high = supply.ripple_at(table["frequency"], table["ripple"], RIPPLE_HIGH_HZ)
    lines += [f"ripple_pct_v = {peak:.4f}", f"ripple_peak_hz = {where:.4g}", f"ripple_10meg_pct_v = {high:.4f}"]
    return lines


# enable_on counts as crossing mid-rail once it has gone from under 40% of the supply to over 60%, or back
CROSSING_BAND = 0.1


def pins(folder):
    """Supply current with every pin open, then enable_on's crossings of mid-rail during enable's slow
    ramp and each output's peak from the first of them to the end of the trace."""
    figures = read_figures(folder / "run.log")
    open_from, open_to, ramp_from, ramp_to = (one_figure(figures, f"{name}_us") * 1e-6
                                              for name in ("open_from", "open_to", "ramp_from", "ramp_to"))
    table = read_table(folder / "pins.txt")
    time = table["time"]
    if not time[0] <= open_from < open_to <= ramp_from < ramp_to <= time[-1]:
        raise MeasureError("open window and enable ramp lie outside the trace or out of order")
    for name in ("i_vdd", "v_enable_on", "v_supply"):
        if name not in table:
            raise MeasureError(f"column {name} missing")
    outputs = output_columns(table)

    lines = [f"idd_open_na = {window_mean(time, table['i_vdd'], open_from, open_to) * 1e9:.5g}"]
    ramp = (time >= ramp_from) & (time <= ramp_to)
    supply = table["v_supply"][ramp]
    times = edges.crossings(time[ramp], table["v_enable_on"][ramp], supply / 2, CROSSING_BAND * supply)
    lines.append(f"enable_crossings = {len(times)}")
    if times:
        lines.append(f"first_crossing_us = {times[0] * 1e6:.4f}")

    # without a crossing the IP never woke, so the peak has no start and no value
    for current in outputs:
        if times:
            lines.append(f"peak_ratio = {settle.peak_ratio(time, current, times[0]):.4f}")
        else:
            lines.append("peak_ratio = nan")
    return lines


KINDS = {"startup": startup, "range": range_change, "loop": loop_gain, "guard": guard, "supply_step": supply_step,
         "output_resistance": output_resistance, "ripple": supply_ripple, "powerdown": powerdown,
         "code_step": code_step, "slope": temperature_slope, "brownout": brownout, "pins": pins}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in KINDS:
        print(f"usage: python3 -m measure.post {{{'|'.join(KINDS)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = KINDS[argv[0]](folder)
    except MeasureError as error:
        print(f"measure.post {argv[0]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
