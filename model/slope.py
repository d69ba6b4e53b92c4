from dataclasses import dataclass

from measure import slope as measure_slope
from measure.table import MeasureError

from . import core, design
from .core import ModelError

TEMPERATURES = (-40, 27, 125)
REFERENCE = 27


@dataclass
class Point:
    temperature: float
    branch: float
    emitter: float
    vbe: float
    rt: float
    slope_current: float

    def output(self, code, range_=0):
        return output(code, self.branch, self.slope_current, range_)


def rt_resistance(material):
    """Rt, RT_SEGMENTS strips of RT_LENGTH in series, from its material at its drawn width."""
    return design.RT_SEGMENTS * material.resistance(design.RT_LENGTH, design.RT_WIDTH)


def emitter_current(branch):
    return design.PNP_RATIO * branch


def slope_current(pnp, rt, branch):
    """It = VBE / Rt, the pnp running on its copy of the branch current."""
    return pnp.base_emitter_voltage(emitter_current(branch)) / rt


def diode_current(code, branch, slope):
    """k vbt units at It and 4 - k vbp units at Ib/4 into cascode_bias's NMOS diode."""
    if code not in design.CODES:
        raise ModelError(f"code {code} is not one of {design.CODES}")
    vbp = (design.VBP_UNITS - code) * design.VBP_UNIT_RATIO * branch
    vbt = code * design.VBT_UNIT_RATIO * slope
    return vbp + vbt


def output(code, branch, slope, range_=0):
    return design.mirror_ratio(range_) * diode_current(code, branch, slope)


def point(temperature, unit, resistance, pnp, rt):
    """The operating point at one temperature: Ib from the loop, then It from the pnp and Rt."""
    branch = core.solve(unit, resistance).branch
    emitter = emitter_current(branch)
    vbe = pnp.base_emitter_voltage(emitter)
    return Point(temperature, branch, emitter, vbe, rt, vbe / rt)


def measured(function, *arguments):
    """A figure of the slope bench's own measurement, whose errors the model reports as its own."""
    try:
        return function(*arguments)
    except MeasureError as problem:
        raise ModelError(str(problem)) from None


def figures_of(currents):
    """(current at 27 C, slope_ppm_c, spread_pct) of a temperature -> current mapping, as the slope
    bench computes them."""
    return measured(measure_slope.code_figures, list(currents), list(currents.values()))


def step_ppm_c(slopes):
    """The least fall of the slope from one code to the next; slopes that rise with the code read negative."""
    return measured(measure_slope.least_step, list(slopes))


def code_figures(points, range_=0):
    """code -> (current at 27 C, slope_ppm_c, spread_pct), from points at every temperature."""
    figures = {}
    for code in design.CODES:
        currents = {point.temperature: point.output(code, range_) for point in points}
        if len(currents) != len(points):
            raise ModelError("two points at one temperature")
        figures[code] = figures_of(currents)
    return figures
