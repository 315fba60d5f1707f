"""The kit's model-card formulas for the two passives the filter is sized from: res_xhigh_po_0p35 and cap_mim_m3_1."""

import math
from dataclasses import dataclass

SEGMENT_DEVICE = "sky130_fd_pr__res_xhigh_po_0p35"
SEGMENT_W = 0.35
MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# sheet resistance, head factor and MiM terms by passive corner, as in parameters_res_*.spice and parameters_cap_*.spice
SHEET_OHM = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}
HEAD_FACTOR = {"typ": 1.0, "high": 1.125, "low": 0.875}
MIM_CA = {"typ": 2e-15, "high": 2.23e-15, "low": 1.78e-15}
MIM_DW = {"typ": 0.15, "high": 0.245, "low": 0.055}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# the body's and the heads' temperature terms about tnom
TNOM = 25.0
BODY_TC2 = 2.7e-6
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5


@dataclass(frozen=True)
class Passives:
    """The corner of the transistors and of the passives, and the temperature.

    The card widens the resistor by twice sw_polycd, which the transistor corners move by 5.5 nm, but it adds
    that figure in metres to a width in microns, so the process moves no resistor, in ngspice or here.
    """

    process: str = "tt"
    res: str = "typ"
    cap: str = "typ"
    celsius: float = 27.0

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"unknown process {self.process!r}")
        for part, value in (("res", self.res), ("cap", self.cap)):
            if value not in SHEET_OHM:
                raise ValueError(f"{part} must be typ, low or high, not {value!r}")


TYPICAL = Passives()


def segment_parts(l_um, corner=TYPICAL):
    """The body and the two heads of one segment, in ohms, at tnom."""
    if not l_um > 0.0592:
        raise ValueError(f"a segment of L {l_um} um has no body")
    crowding = 0.0672 * max(0.69 - SEGMENT_W, 0.0)
    width = SEGMENT_W - 0.056 - crowding
    body = SHEET_OHM[corner.res] * (l_um - 0.0592) / width
    heads = 2 * 188.2 / (width + 1.41) * HEAD_FACTOR[corner.res]
    return body, heads


def body_tc1(corner=TYPICAL):
    return -1.47e-3 - 5e-7 * SHEET_OHM[corner.res]


def segment_ohm(l_um, corner=TYPICAL, body_tc=True):
    """One segment at the corner's temperature; body_tc False leaves the body at its tnom value, as ngspice does."""
    body, heads = segment_parts(l_um, corner)
    delta = corner.celsius - TNOM
    head = heads * (1 + HEAD_TC1 * delta + HEAD_TC2 * delta ** 2)
    if body_tc:
        body *= 1 + body_tc1(corner) * delta + BODY_TC2 * delta ** 2
    return body + head


def body_tc_factor(l_um, corner):
    """What the card's body coefficient multiplies a simulated segment by at the corner's temperature."""
    return segment_ohm(l_um, corner) / segment_ohm(l_um, corner, body_tc=False)


def mim_farad(w_um, l_um, corner=TYPICAL):
    """One cap_mim_m3_1 of the drawn size; the model has no temperature term."""
    if not (w_um > 0 and l_um > 0):
        raise ValueError(f"a MiM unit needs a positive size, not {w_um} x {l_um} um")
    dw = MIM_DW[corner.cap]
    return MIM_CA[corner.cap] * (w_um + dw) * (l_um + dw)


def rc_factor(l_um, unit_w_um, unit_l_um, corner, body_tc=True):
    """One segment times one unit at the corner, over the same at tt and 27 C."""
    typical = segment_ohm(l_um) * mim_farad(unit_w_um, unit_l_um)
    value = segment_ohm(l_um, corner, body_tc) * mim_farad(unit_w_um, unit_l_um, corner)
    if not math.isfinite(value / typical):
        raise ValueError("the RC product is not finite")
    return value / typical
