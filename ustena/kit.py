"""SKY130 layers, the few design rules the drawing code needs, and the devices it accepts."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

DBU = 0.001
GRID = 0.005

# GDS layer and datatype
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# contacts and vias: size, least spacing, pitch used when placing rows of them
LICON_SIZE = 0.17
LICON_PITCH = 0.35
MCON_SIZE = 0.17
MCON_PITCH = 0.37
VIA1_SIZE = 0.15
VIA1_PITCH = 0.32
VIA2_SIZE = 0.20
VIA2_PITCH = 0.41
VIA3_SIZE = 0.20

# enclosures
TAP_OVER_LICON = 0.12
LI_OVER_LICON = 0.08
MET1_OVER_MCON = 0.06
MET1_OVER_VIA1 = 0.085
MET2_OVER_VIA1 = 0.085
MET2_OVER_VIA2 = 0.085
MET3_OVER_VIA2 = 0.065
MET3_OVER_VIA3 = 0.06
MET4_OVER_VIA3 = 0.065
IMPLANT_OVER_TAP = 0.125
NWELL_OVER_TAP = 0.18

# the n-well over a deep n-well's edge reaches 0.4 outside it and 1.03 inside it, as the rule text has it
NWELL_OUTSIDE_DNWELL = 0.40
NWELL_INSIDE_DNWELL = 1.03
PTAP_TO_NWELL = 0.13

# widths and spacings
MET1_SPACE = 0.14
MET2_WIDTH = 0.30
MET2_PITCH = 0.46
MET2_SPACE = 0.14
MET3_WIDTH = 0.33
MET3_PITCH = 0.68
MET3_SPACE = 0.30
# met3 next to a plate wider than 3 um keeps the wide-metal spacing
MET3_WIDE_SPACE = 0.40
MET4_WIDTH = 0.30
MET4_SPACE = 0.30
MET1_STUB = VIA1_SIZE + 2 * 0.055


@dataclass(frozen=True)
class MosKind:
    name: str
    polarity: str
    lmin: float
    wmin: float

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


MOS = {
    "nfet_01v8": MosKind("nfet_01v8", "n", 0.15, 0.42),
    "nfet_01v8_lvt": MosKind("nfet_01v8_lvt", "n", 0.15, 0.42),
    "pfet_01v8": MosKind("pfet_01v8", "p", 0.15, 0.42),
    "pfet_01v8_lvt": MosKind("pfet_01v8_lvt", "p", 0.35, 0.42),
}


@dataclass(frozen=True)
class ResKind:
    name: str
    generator: str
    w: float
    lmin: float
    lstep: float

    @property
    def model(self):
        return self.generator


# The generator centres the body on its origin and rounds L up to whole 0.01 um,
# so a finer L would be drawn longer than asked. It offers L = 0.5, but Magic's DRC
# then finds the body under 0.35 um (P+ poly.1a), so the least L here is one step more.
RESISTORS = {
    "res_high_po": ResKind("res_high_po", "sky130_fd_pr__res_high_po_0p35", 0.35, 0.51, 0.01),
    "res_xhigh_po": ResKind("res_xhigh_po", "sky130_fd_pr__res_xhigh_po_0p35", 0.35, 0.51, 0.01),
}

# The unit's source and drain straps sit one above the other across the fingers,
# so a finger must be tall enough for two via rows and their spacing.
WIRED_WMIN = 1.0


NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def check_name(name):
    """Cell and net names: a letter, then letters, digits and _."""
    if not NAME.match(name or ""):
        raise ValueError(f"name {name!r} must start with a letter and hold only letters, digits and _")


def positive_finite(*values):
    return all(math.isfinite(value) and value > 0 for value in values)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def mos(name):
    if name not in MOS:
        known = ", ".join(sorted(MOS))
        raise ValueError(f"unknown device '{name}': use one of {known}")
    return MOS[name]


def resistor(name):
    if name not in RESISTORS:
        known = ", ".join(sorted(RESISTORS))
        raise ValueError(f"unknown resistor '{name}': use {known}")
    return RESISTORS[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise RuntimeError(f"no sky130A kit under PDK_ROOT ({root})")
    return path


def magicrc():
    path = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise RuntimeError(f"missing Magic start-up file {path}")
    return path
