from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import design


class ModelError(ValueError):
    pass


@dataclass
class Solution:
    branch: float
    resistance: float
    vgs1: float
    vgs2: float
    vsb2: float

    def output(self, range_=0):
        return design.output_ratio(range_) * self.branch


def loop_error(branch, unit, resistance, k=design.K):
    """VGS of M1 less VGS of one M2 copy and the drop across R, for a branch current.

    The amplifier holds vbn and vreg equal, and M3 and M4 carry the same current, so this is
    zero at the operating point."""
    drop = branch * resistance
    return unit.gate_voltage(branch, 0.0) - unit.gate_voltage(branch / k, drop) - drop


def solve(unit, resistance, k=design.K, low=0.05e-6, high=200e-6):
    """The beta multiplier's non-zero operating point, bracketed on a log grid of branch
    currents within the characterised range."""
    error = lambda branch: loop_error(branch, unit, resistance, k)
    previous = None
    for branch in np.geomspace(low, high, 80):
        try:
            value = error(branch)
        except ValueError:
            if previous is None:
                continue
            break
        if previous is not None and previous[1] > 0 >= value:
            branch = brentq(error, previous[0], branch, xtol=1e-13, rtol=1e-10)
            drop = branch * resistance
            return Solution(branch, resistance, unit.gate_voltage(branch, 0.0),
                            unit.gate_voltage(branch / k, drop), drop)
        previous = (branch, value)
    raise ModelError(f"no operating point of the loop between {low:g} A and the characterised range")


def square_law_branch(beta, resistance, k=design.K):
    """Branch current of an ideal square-law beta multiplier without body effect."""
    return 2 * (1 - 1 / np.sqrt(k)) ** 2 / (beta * resistance**2)


def gm_r(unit, output, resistance, range_=0):
    """gm of the diode-connected replica, which holds two unit widths per 20 uA slice, times R."""
    units = design.REPLICA_UNITS_PER_SLICE * design.SLICES[range_]
    drain, _ = unit.conductances(output / units, 0.0)
    return units * drain * resistance


def output_noise(solution, unit, noise, k=design.K):
    """Output noise current density of a 20 uA output, from each device's drain noise.

    The loop is solved for small signals with the amplifier's gain taken as infinite:
        branch 1:  gm3 u + i3 = g1 vbn + i1
        branch 2:  gm3 u + i4 = k (gd2 (vreg - vs) + gb2 vs) + i2 = vs / R + ir
        amplifier: vreg - vbn = vna
    with u the rise of M3 and M4's source-gate voltage. The output carries the ratio times
    gm3 u, and the mirror chain's own noise adds to it."""
    g1, _ = unit.conductances(solution.branch, 0.0)
    gd2, gb2 = unit.conductances(solution.branch / k, solution.vsb2)
    gm3 = noise["m3"][1]
    resistance = solution.resistance
    pair_density, pair_gm = noise["pair"]
    load_density = noise["load"][0]
    amplifier = np.sqrt(2 * pair_density**2 + 2 * load_density**2) / pair_gm

    # unknowns u, vbn, vreg, vs; one source at a time, the others zero
    system = np.array(
        [
            [gm3, -g1, 0, 0],
            [gm3, 0, -k * gd2, k * (gd2 - gb2)],
            [0, 0, k * gd2, -k * (gd2 - gb2) - 1 / resistance],
            [0, -1, 1, 0],
        ]
    )
    sources = {
        "m1": (noise["m1"][0], [1, 0, 0, 0]),
        "m2": (np.sqrt(k) * noise["m2"][0], [0, 1, -1, 0]),
        "r": (noise["r"][0], [0, 0, 1, 0]),
        "m3": (noise["m3"][0], [-1, 0, 0, 0]),
        "m4": (noise["m3"][0], [0, -1, 0, 0]),
        "amplifier": (amplifier, [0, 0, 0, 1]),
    }
    ratio = design.output_ratio(0)
    contributions = {}
    for name, (density, where) in sources.items():
        u = np.linalg.solve(system, density * np.array(where, dtype=float))[0]
        contributions[name] = (ratio * gm3 * u) ** 2

    chain = design.SINK_RATIO * design.SLICE_RATIO
    contributions["copy"] = (chain * noise["copy"][0]) ** 2
    contributions["diode"] = (chain * noise["diode"][0]) ** 2
    contributions["sink"] = (design.SLICE_RATIO * noise["sink"][0]) ** 2
    contributions["reference"] = (design.SLICE_RATIO * noise["slice"][0]) ** 2
    contributions["slice"] = noise["slice"][0] ** 2
    return float(np.sqrt(sum(contributions.values()))), contributions
