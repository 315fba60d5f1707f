"""A lone MiM capacitor from Magic's generator, its two plates led out on met2 to one side."""

from dataclasses import dataclass
from pathlib import Path

from . import kit, magic
from .caparray import GENERATOR, LANDING, LANDING_RISE, UNIT, MimCell, check_unit, via3
from .layout import Box, Drawing
from .route import Route

SIDES = ("left", "right")
# via2 onto the bottom plate keeps this far from capm
VIA2_TO_CAPM = 0.5
# the top plate's via2 sits beside its via3 rather than on it
VIA_OFFSET = 0.5
LEAD_REACH = 0.3


@dataclass(frozen=True)
class Mim:
    w: float = UNIT
    l: float = UNIT
    side: str = "right"

    def check(self):
        check_unit(self.w, self.l)
        if self.side not in SIDES:
            raise ValueError(f"side must be left or right (got {self.side!r})")

    @property
    def name(self):
        return f"mim_w{self.w:g}_l{self.l:g}_{self.side}".replace(".", "p")

    def record(self, cell):
        self.check()
        return {"primitive": "mim", "cell": cell, "device": "cap_mim_m3_1", "w": self.w, "l": self.l,
                "side": self.side, "nets": {"top": "top", "bottom": "bottom"}}

    def draw(self, cell, outdir):
        self.check()
        gds = magic.draw([("unit", GENERATOR, {"w": self.w, "l": self.l, "nx": 1, "ny": 1})],
                         Path(outdir) / "magic")["unit"]
        drawing = Drawing(cell)
        unit = MimCell(drawing, gds)
        drawing.place(unit.cell, 0, 0)
        plate, capm, pad = unit.plate, unit.capm, unit.pad
        route = Route(drawing)
        edge = plate.x1 + LEAD_REACH if self.side == "right" else plate.x0 - LEAD_REACH

        # top plate: up a met4 riser past the plate's clearance, via3 to a met3 landing, via2 beside it
        riser_x = kit.snap(pad.cx)
        landing_y = kit.snap(plate.y1 + LANDING_RISE)
        half = kit.MET4_WIDTH / 2 + 0.015
        drawing.rect(kit.MET4, Box(riser_x - half, pad.y1 - 0.1, riser_x + half, landing_y))
        via3(drawing, riser_x, landing_y)
        step = VIA_OFFSET if self.side == "right" else -VIA_OFFSET
        via_x = kit.snap(riser_x + step)
        drawing.rect(kit.MET3, Box(riser_x, landing_y - LANDING / 2, via_x, landing_y + LANDING / 2))
        drawing.via2(via_x, landing_y)
        route.horizontal("top", "top", landing_y, min(via_x, edge), max(via_x, edge))

        # bottom plate: via2 between capm and the generator's strip; its lead may run under its own plate
        bottom_x = kit.snap(capm.x1 + VIA2_TO_CAPM)
        bottom_y = kit.snap(plate.y0 + 0.5)
        drawing.via2(bottom_x, bottom_y)
        route.horizontal("bottom", "bottom", bottom_y, min(bottom_x, edge), max(bottom_x, edge))
        route.finish()
        return drawing
