"""A closed tap loop with licon, li and met1 along its whole length, tied to one net."""

from dataclasses import dataclass

import klayout.db as db

from . import kit
from .layout import Box, Drawing, spread

KINDS = ("psub", "nwell")
TAP_WIDTH = kit.LICON_SIZE + 2 * kit.TAP_OVER_LICON
METAL_WIDTH = 0.33


def well_kind(device):
    """The ring kind of a MOS device's own well: psub for NMOS, nwell for PMOS."""
    return "psub" if kit.mos(device).polarity == "n" else "nwell"


def check_kind(kind):
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind '{kind}': use psub or nwell")


def check_ring_box(kind, width, height):
    check_kind(kind)
    if not kit.positive_finite(width, height):
        raise ValueError(f"the ring's box must have a positive, finite size (got {width} x {height})")


@dataclass
class Ring:
    kind: str
    net: str
    hole: Box
    outer: Box

    @property
    def centre(self):
        """The loop's centre line as a box."""
        half = TAP_WIDTH / 2
        return self.hole.grown(half)

    def side(self, name):
        """One side's met1, as drawn."""
        line = self.centre
        half = METAL_WIDTH / 2
        if name == "left":
            return Box(line.x0 - half, line.y0 - half, line.x0 + half, line.y1 + half)
        if name == "right":
            return Box(line.x1 - half, line.y0 - half, line.x1 + half, line.y1 + half)
        if name == "bottom":
            return Box(line.x0 - half, line.y0 - half, line.x1 + half, line.y0 + half)
        return Box(line.x0 - half, line.y1 - half, line.x1 + half, line.y1 + half)


def loop(hole, inner_grow, width):
    """The region between hole grown by inner_grow and that grown by a further width."""
    inside = hole.grown(inner_grow)
    outside = inside.grown(width)
    to_dbu = db.CplxTrans(kit.DBU).inverted()
    ring = db.Region(to_dbu * outside.dbox()) - db.Region(to_dbu * inside.dbox())
    return ring


def draw_ring(drawing, kind, hole, net):
    """Draw the ring around hole (the tap's inner edge) and return it."""
    check_kind(kind)
    hole = Box(kit.snap(hole.x0), kit.snap(hole.y0), kit.snap(hole.x1), kit.snap(hole.y1))
    ring = Ring(kind, net, hole, hole.grown(TAP_WIDTH))
    metal_inset = (TAP_WIDTH - METAL_WIDTH) / 2

    # tap, implant and the metals, each one closed loop
    drawing.region(kit.TAP, loop(hole, 0, TAP_WIDTH))
    implant = kit.PSDM if kind == "psub" else kit.NSDM
    drawing.region(implant, loop(hole, -kit.IMPLANT_OVER_TAP, TAP_WIDTH + 2 * kit.IMPLANT_OVER_TAP))
    drawing.region(kit.LI, loop(hole, metal_inset, METAL_WIDTH))
    drawing.region(kit.MET1, loop(hole, metal_inset, METAL_WIDTH))
    if kind == "nwell":
        drawing.rect(kit.NWELL, ring.outer.grown(kit.NWELL_OVER_TAP))

    # contacts along the centre line, corners taken by the top and bottom rows
    line = ring.centre
    for spec, size, pitch in ((kit.LICON, kit.LICON_SIZE, kit.LICON_PITCH),
                              (kit.MCON, kit.MCON_SIZE, kit.MCON_PITCH)):
        for y in (line.y0, line.y1):
            for x in spread(line.x0 - size / 2, line.x1 + size / 2, size, pitch):
                drawing.rect(spec, Box.around(x, y, size, size))
        for x in (line.x0, line.x1):
            for y in spread(line.y0 + pitch - size / 2, line.y1 - pitch + size / 2, size, pitch):
                drawing.rect(spec, Box.around(x, y, size, size))
    return ring


@dataclass(frozen=True)
class GuardRing:
    """A ring alone around a width x height box, labelled on its bottom side."""
    kind: str = "psub"
    width: float = 5.0
    height: float = 5.0
    net: str = "vss"

    def check(self):
        check_ring_box(self.kind, self.width, self.height)
        kit.check_name(self.net)

    @property
    def name(self):
        return f"ring_{self.kind}_{self.width:g}x{self.height:g}".replace(".", "p")

    def record(self, cell):
        return {"primitive": "guardring", "cell": cell, "kind": self.kind,
                "width": self.width, "height": self.height, "net": self.net}

    def draw(self, cell, scratch):
        self.check()
        drawing = Drawing(cell)
        ring = draw_ring(drawing, self.kind, Box(0, 0, self.width, self.height), self.net)
        drawing.label(kit.MET1, self.net, ring.side("bottom"))
        return drawing
