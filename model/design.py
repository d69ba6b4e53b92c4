from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float
    fingers: int = 1

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"


NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# Design constants, written here and never read back from a netlist, so that a slip in the
# circuit (two M2 copies left out, say) shows as a disagreement with the transistors.

# beta multiplier
K = 4
UNIT = Device(NFET, 8, 8)
R_MODEL = "sky130_fd_pr__res_high_po_1p41"
R_WIDTH = 1.41
R_LENGTH = 50.8
MIRROR = Device(PFET_LVT, 160, 16)

# error amplifier: the tail copies M1 at half its width
TAIL_RATIO = 4 / 8
PAIR = Device(NFET_LVT, 80, 4)
LOAD = Device(PFET_LVT, 40, 16)

# cascode_bias: the branch current into the NMOS diode, twice that into vpm
COPY = Device(PFET_LVT, 160, 16)
COPY_RATIO = 160 / 160
DIODE = Device(NFET, 256, 8, 32)
SINK = Device(NFET, 512, 8, 64)
SINK_RATIO = 512 / 256

# output_bank: the vpm reference slice and every output slice are the same device
SLICE = Device(PFET, 300, 2.2, 10)
SLICE_RATIO = 1
SLICES = {0: 1, 1: 4}

# gmr replica: L of M1 and two units of width per 20 uA output slice, so at M1's density
REPLICA_UNITS_PER_SLICE = 2
GMR_RESISTOR_CURRENT = 10e-6

# slope_ref: the pnp's emitter takes a quarter of M3's current, and its VBE is forced across Rt
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_COPY = Device(PFET_LVT, 40, 16)
PNP_RATIO = PNP_COPY.width / MIRROR.width

# Rt: eight strips of res_high_po_0p69 in series, sized for It about 1.2 vbp units at 27 C, tt
RT_MODEL = "sky130_fd_pr__res_high_po_0p69"
RT_WIDTH = 0.69
RT_LENGTH = 61.0
RT_SEGMENTS = 8

# cascode_bias: code k steers k vbt units and 4 - k vbp units into the NMOS diode; the four vbp
# units together are COPY, and each vbt unit is the vbt master's size, so it carries It
VBP_UNIT = Device(PFET_LVT, 40, 16)
VBP_UNIT_RATIO = VBP_UNIT.width / MIRROR.width
VBP_UNITS = 4
VBT_MASTER = Device(PFET_LVT, 40, 16)
VBT_UNIT = Device(PFET_LVT, 40, 16)
VBT_UNIT_RATIO = VBT_UNIT.width / VBT_MASTER.width
VBT_UNITS = 3
CODES = tuple(range(VBT_UNITS + 1))


def mirror_ratio(range_=0):
    """Output current over the NMOS diode's current in cascode_bias."""
    return SINK_RATIO * SLICE_RATIO * SLICES[range_]


def output_ratio(range_=0):
    """Output current over the beta multiplier's branch current, at code 0."""
    return COPY_RATIO * mirror_ratio(range_)
