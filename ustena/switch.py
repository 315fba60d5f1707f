"""A bank switch: one NMOS in an isolated p-well whose body is its own net, with its ports led out past the ring."""

from dataclasses import dataclass
from pathlib import Path

from . import kit
from .device import Device, MosCell, draw_devices, wire
from .guardring import ISO_BODY, ISO_WELL, ISOLATED, RING_CLEARANCE, check_isolated_nets, draw_isolated_ring
from .layout import Box, Drawing

# The bank switches take L of 0.35 um or more, where sky130's reverse short-channel effect lowers Vt.
LEAST_L = 0.35
PORTS = ("d", "g", "s")
# how far each port's met2 lead runs past the n-well ring
LEAD_REACH = 0.5


@dataclass(frozen=True)
class Switch:
    device: str = "nfet_01v8_lvt"
    w: float = 2.0
    l: float = LEAST_L
    nf: int = 2
    body: str = ISO_BODY
    well: str = ISO_WELL

    def check(self):
        if kit.mos(self.device).polarity != "n":
            raise ValueError(f"{self.device} is a PMOS, and a switch is an NMOS in an isolated p-well")
        size = Device(self.device, self.w, self.l, self.nf)
        size.check()
        if self.l < LEAST_L - 1e-9:
            raise ValueError(f"L={self.l} is below {LEAST_L} um: a bank switch takes L of at least {LEAST_L} um, "
                             "where sky130's reverse short-channel effect lowers Vt")
        check_isolated_nets(self.body, self.well)
        taken = sorted({self.body, self.well} & set(PORTS))
        if taken:
            raise ValueError(f"the body and well nets may not take the port names d, g and s "
                             f"(got {', '.join(taken)})")
        return size

    @property
    def name(self):
        size = Device(self.device, self.w, self.l, self.nf).name.removeprefix("dev_")
        return f"switch_{size}_{self.body}_{self.well}"

    def record(self, cell):
        self.check()
        return {"primitive": "switch", "cell": cell, "device": self.device,
                "w": self.w, "l": self.l, "nf": self.nf, "ring": ISOLATED,
                "nets": {"d": "d", "g": "g", "s": "s", "body": self.body, "well": self.well}}

    def draw(self, cell, outdir):
        size = self.check()
        gds = draw_devices([size], Path(outdir) / "magic", guard=False)[size]
        drawing = Drawing(cell)
        pins = wire(drawing, MosCell(drawing, gds), 0.0, 0.0)

        # the gate onto met2 through a via1 on its bar
        gate_x, gate_y = kit.snap(pins.gate.cx), kit.snap(pins.gate.cy)
        drawing.via1(gate_x, gate_y)
        pad = kit.VIA1_SIZE + 2 * kit.MET1_OVER_VIA1
        content = pins.outline.union(Box.around(gate_x, gate_y, pad, kit.MET1_STUB))
        ring = draw_isolated_ring(drawing, content.grown(RING_CLEARANCE), self.body, self.well)

        # leads across both rings on met2, source left, drain right, gate up
        outer = ring.outer
        half = kit.MET2_WIDTH / 2
        source, drain = pins.source, pins.drain
        leads = {
            "s": (Box(outer.x0, source.y0, source.x1, source.y1),
                  Box(outer.x0 - LEAD_REACH, source.y0, outer.x0, source.y1)),
            "d": (Box(drain.x0, drain.y0, outer.x1, drain.y1),
                  Box(outer.x1, drain.y0, outer.x1 + LEAD_REACH, drain.y1)),
            "g": (Box(gate_x - half, gate_y, gate_x + half, outer.y1),
                  Box(gate_x - half, outer.y1, gate_x + half, outer.y1 + LEAD_REACH)),
        }
        for net, (inside, end) in leads.items():
            drawing.rect(kit.MET2, inside)
            drawing.label(kit.MET2, net, end)
        drawing.label(kit.MET1, self.body, ring.body.side("bottom"))
        drawing.label(kit.MET1, self.well, ring.well.side("bottom"))
        return drawing
