import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from measure.table import MeasureError, read_table

from . import design

VGS_STEP = 0.002
VGS_RANGE = (0.2, 1.3)
VSB_STEP = 0.01
VSB_RANGE = (0.0, 0.5)
R_SHORT = design.R_LENGTH / 2
R_LONG = design.R_LENGTH * 2
R_CURRENT = 10e-6
NOISE_FREQUENCY = 100e3

# the pnp over a hundredfold of emitter current around Ib/4, in steps of 1/50 decade
PNP_DECADES = (np.log10(0.3e-6), np.log10(30e-6))
PNP_STEP = 0.02
RT_SHORT = design.RT_LENGTH / 2
RT_LONG = design.RT_LENGTH * 2
RT_CURRENT = 3e-6


class SimulationError(RuntimeError):
    pass


def instance(name, drain, gate, source, body, device):
    """An instance line as xschem writes it, junction areas included."""
    per_finger = device.width / device.fingers
    return (
        f"x{name} {drain} {gate} {source} {body} {device.model} L={device.length} W={device.width} "
        f"nf={device.fingers} ad={(device.fingers + 1) // 2 * per_finger * 0.29:.6g} "
        f"as={(device.fingers + 2) // 2 * per_finger * 0.29:.6g} "
        f"pd={2 * ((device.fingers + 1) // 2) * (per_finger + 0.29):.6g} "
        f"ps={2 * ((device.fingers + 2) // 2) * (per_finger + 0.29):.6g} "
        f"nrd={0.29 / per_finger:.6g} nrs={0.29 / per_finger:.6g} sa=0 sb=0 sd=0 mult=1 m=1"
    )


def run_ngspice(deck, folder):
    """Runs one deck in folder; an ngspice error or a non-zero exit fails."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b|aborted", line, re.IGNORECASE):
            raise SimulationError(f"{deck}: {line.strip()} (see {log})")
    return text


def dc_deck(header, temperatures, slope=False):
    """Unit nfet diode against VGS and VSB, and R's two other lengths, at each temperature; with
    slope, also the pnp's VBE against emitter current and Rt's two other lengths."""
    lines = [
        "* unit device and resistor characterisation",
        f".include {header}",
        instance("unit", "gate", "gate", "source", "0", design.UNIT),
        "vgs gate source 0",
        "vsb source 0 0",
        f"xshort short 0 0 {design.R_MODEL} L={R_SHORT} mult=1 m=1",
        f"xlong long 0 0 {design.R_MODEL} L={R_LONG} mult=1 m=1",
        # one swept source, copied into both lengths
        "vsense feed 0 0",
        "iresistor 0 feed 0",
        "fshort 0 short vsense 1",
        "flong 0 long vsense 1",
    ]
    if slope:
        lines += [
            # base and collector on vss, as in slope_ref; the emitter current is 10^v(decade) A
            f"xpnp 0 0 emitter {design.PNP} m=1 mult=1",
            "vemitter supply emitter 0",
            f"vdecade decade 0 {np.mean(PNP_DECADES):.6f}",
            "bemitter 0 supply i=exp(2.302585093 * v(decade))",
            f"xrt_short rt_short 0 0 {design.RT_MODEL} L={RT_SHORT:g} mult=1 m=1",
            f"xrt_long rt_long 0 0 {design.RT_MODEL} L={RT_LONG:g} mult=1 m=1",
            "vrt_sense rt_feed 0 0",
            "irt 0 rt_feed 0",
            "frt_short 0 rt_short vrt_sense 1",
            "frt_long 0 rt_long vrt_sense 1",
        ]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, temperature in enumerate(temperatures):
        lines += [
            f"option temp={temperature}",
            f"dc vgs {VGS_RANGE[0]} {VGS_RANGE[1]} {VGS_STEP} vsb {VSB_RANGE[0]} {VSB_RANGE[1]} {VSB_STEP}",
            "let vsb = v(source)",
            "let id = -i(vgs)",
            f"wrdata unit_{index}.txt vsb id",
            f"dc iresistor {R_CURRENT * 0.9:.6g} {R_CURRENT * 1.1:.6g} {R_CURRENT * 0.1:.6g}",
            "let v_short = v(short)",
            "let v_long = v(long)",
            f"wrdata resistor_{index}.txt v_short v_long",
        ]
        if slope:
            lines += [
                f"dc vdecade {PNP_DECADES[0]:.6f} {PNP_DECADES[1] + PNP_STEP / 2:.6f} {PNP_STEP:g}",
                "let ie = i(vemitter)",
                "let vbe = v(emitter)",
                f"wrdata pnp_{index}.txt ie vbe",
                f"dc irt {RT_CURRENT * 0.9:.6g} {RT_CURRENT * 1.1:.6g} {RT_CURRENT * 0.1:.6g}",
                "let v_short = v(rt_short)",
                "let v_long = v(rt_long)",
                f"wrdata rt_{index}.txt v_short v_long",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class UnitCurves:
    """Drain current of the unit nfet, diode connected, against VGS at each VSB."""

    def __init__(self, vsb, vgs, current):
        self.vsb = vsb
        self.vgs = vgs
        self.current = current
        self.splines = [CubicSpline(np.log(row), vgs) for row in current]

    @classmethod
    def read(cls, path):
        table = read_table(path)
        for name in ("v-sweep", "vsb", "id"):
            if name not in table:
                raise MeasureError(f"{path}: column {name} missing")
        vsb_values = np.unique(np.round(table["vsb"], 9))
        count = len(table["id"]) // len(vsb_values)
        if count * len(vsb_values) != len(table["id"]) or count < 10:
            raise MeasureError(f"{path}: {len(table['id'])} rows do not make a grid over {len(vsb_values)} VSB values")
        vgs = table["v-sweep"].reshape(len(vsb_values), count)
        vsb = table["vsb"].reshape(len(vsb_values), count)
        current = table["id"].reshape(len(vsb_values), count)
        if not np.allclose(vgs, vgs[0]) or not np.allclose(vsb, vsb[:, :1]):
            raise MeasureError(f"{path}: VGS and VSB are not a regular grid")
        if np.any(np.diff(vsb[:, 0]) <= 0):
            raise MeasureError(f"{path}: VSB not rising")
        if np.any(np.diff(current, axis=1) <= 0) or np.any(current <= 0):
            raise MeasureError(f"{path}: drain current not positive and rising with VGS")
        return cls(vsb[:, 0], vgs[0], current)

    def _rows(self, current, derivative=0):
        """VGS, or its slope against ln(current), at this current on every VSB row."""
        log_current = np.log(current)
        if not all(spline.x[0] <= log_current <= spline.x[-1] for spline in self.splines):
            raise MeasureError(f"{current:.3g} A lies outside the characterised VGS range")
        return np.array([spline(log_current, derivative) for spline in self.splines])

    def _across(self, values, vsb):
        if not self.vsb[0] <= vsb <= self.vsb[-1]:
            raise MeasureError(f"VSB {vsb:.3g} V lies outside the characterised range")
        return float(np.interp(vsb, self.vsb, values))

    def gate_voltage(self, current, vsb):
        """VGS at which the diode carries current with its source vsb above the body."""
        return self._across(self._rows(current), vsb)

    def conductances(self, current, vsb):
        """(dI/dVGS at fixed VSB, dI/dVSB at fixed VGS) of the diode at this current."""
        drain = current / self._across(self._rows(current, 1), vsb)
        # raising VSB at fixed current needs this much more VGS, so the current falls by
        # dI/dVGS times it
        lower = max(vsb - VSB_STEP, self.vsb[0])
        upper = min(vsb + VSB_STEP, self.vsb[-1])
        rows = self._rows(current)
        body = -drain * (self._across(rows, upper) - self._across(rows, lower)) / (upper - lower)
        return drain, body


class Resistor:
    """Sheet and head resistance of a resistor's material at its drawn width, R's unless told."""

    def __init__(self, sheet, head):
        self.sheet = sheet
        self.head = head

    @classmethod
    def read(cls, path, width=design.R_WIDTH, lengths=(R_SHORT, R_LONG), current=R_CURRENT):
        table = read_table(path)
        for name in ("i-sweep", "v_short", "v_long"):
            if name not in table:
                raise MeasureError(f"{path}: column {name} missing")
        row = int(np.argmin(abs(table["i-sweep"] - current)))
        if not np.isclose(table["i-sweep"][row], current, rtol=1e-3):
            raise MeasureError(f"{path}: no row at {current:g} A")
        short = float(table["v_short"][row]) / current
        long = float(table["v_long"][row]) / current
        if not 0 < short < long:
            raise MeasureError(f"{path}: resistances {short:.4g} and {long:.4g} ohm are not rising with length")
        sheet = (long - short) / ((lengths[1] - lengths[0]) / width)
        head = (short - sheet * lengths[0] / width) / 2
        return cls(sheet, head)

    @classmethod
    def read_rt(cls, path):
        return cls.read(path, design.RT_WIDTH, (RT_SHORT, RT_LONG), RT_CURRENT)

    def resistance(self, length=design.R_LENGTH, width=design.R_WIDTH):
        return 2 * self.head + self.sheet * length / width


class Pnp:
    """VBE of the vertical pnp, base and collector on vss, against its emitter current."""

    def __init__(self, current, voltage):
        self.current = current
        self.voltage = voltage
        self.spline = CubicSpline(np.log(current), voltage)

    @classmethod
    def read(cls, path):
        table = read_table(path)
        for name in ("ie", "vbe"):
            if name not in table:
                raise MeasureError(f"{path}: column {name} missing")
        current, voltage = table["ie"], table["vbe"]
        if len(current) < 10:
            raise MeasureError(f"{path}: {len(current)} rows, too few for a curve")
        if np.any(current <= 0) or np.any(np.diff(current) <= 0):
            raise MeasureError(f"{path}: emitter current not positive and rising")
        if np.any(np.diff(voltage) <= 0):
            raise MeasureError(f"{path}: VBE not rising with emitter current")
        return cls(current, voltage)

    def base_emitter_voltage(self, current):
        if not self.current[0] <= current <= self.current[-1]:
            raise MeasureError(f"{current:.3g} A lies outside the pnp's characterised current range")
        return float(self.spline(np.log(current)))


def noise_items(branch_current, vsb_m2, vdd):
    """(name, device, current, source voltage) of every device that the noise model sums."""
    tail = design.TAIL_RATIO * branch_current
    copy = design.COPY_RATIO * branch_current
    output = design.output_ratio(0) * branch_current
    return [
        ("m1", design.UNIT, branch_current, 0.0),
        ("m2", design.UNIT, branch_current / design.K, vsb_m2),
        ("m3", design.MIRROR, branch_current, vdd),
        ("pair", design.PAIR, tail / 2, 0.0),
        ("load", design.LOAD, tail / 2, vdd),
        ("copy", design.COPY, copy, vdd),
        ("diode", design.DIODE, copy, 0.0),
        ("sink", design.SINK, design.SINK_RATIO * copy, 0.0),
        ("slice", design.SLICE, output, vdd),
    ]


def noise_deck(header, items, resistor_current, temperature):
    """Each device as a diode fed by a noiseless current source; the input-referred noise of
    that source is the device's drain noise current, and onoise over inoise its resistance."""
    lines = ["* device noise at the model's operating point", f".include {header}"]
    for name, device, current, source in items:
        if device.polarity == "n":
            lines.append(instance(name, f"d_{name}", f"d_{name}", f"s_{name}", "0", device))
            lines.append(f"i_{name} 0 d_{name} dc {current:.6e} ac 1")
        else:
            lines.append(instance(name, f"d_{name}", f"d_{name}", f"s_{name}", f"s_{name}", device))
            lines.append(f"i_{name} d_{name} 0 dc {current:.6e} ac 1")
        lines.append(f"v_{name} s_{name} 0 {source:.6f}")
    lines += [
        f"xr d_r 0 0 {design.R_MODEL} L={design.R_LENGTH} mult=1 m=1",
        f"i_r 0 d_r dc {resistor_current:.6e} ac 1",
        ".control",
        "set num_threads=1",
        f"option temp={temperature}",
    ]
    for name in [item[0] for item in items] + ["r"]:
        lines += [
            f"noise v(d_{name}) i_{name} lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
            "let density = inoise_spectrum",
            "let resistance = onoise_spectrum / inoise_spectrum",
            f'echo "device_noise {name} $&density $&resistance"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


NOISE_LINE = re.compile(r"^device_noise (\w+) (\S+) (\S+)\s*$")


def read_noise(text, names):
    """name -> (drain noise current density in A/rtHz, small-signal conductance in S)."""
    found = {}
    for line in text.splitlines():
        match = NOISE_LINE.match(line)
        if not match:
            continue
        name = match.group(1)
        if name in found:
            raise MeasureError(f"noise of {name} printed twice")
        try:
            density, resistance = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise MeasureError(f"noise of {name} is not a number: {line.strip()}") from None
        if not (np.isfinite(density) and np.isfinite(resistance) and density > 0 and resistance > 0):
            raise MeasureError(f"noise of {name} is not a positive number: {line.strip()}")
        found[name] = (density, 1 / resistance)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"noise missing for {', '.join(missing)}")
    return found
