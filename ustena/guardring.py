"""Closed tap loops with licon, li and met1 along their whole length: one on one net, or an isolated p-well's two."""

from dataclasses import dataclass

import klayout.db as db

from . import kit
from .layout import Box, Drawing, spread

KINDS = ("psub", "nwell", "pwell_iso")
TAP_WIDTH = kit.LICON_SIZE + 2 * kit.TAP_OVER_LICON
METAL_WIDTH = 0.33
# from a ring's inside edge to what it encloses
RING_CLEARANCE = 0.45


def well_kind(device):
    """The ring kind of a MOS device's own well: psub for NMOS, nwell for PMOS."""
    return "psub" if kit.mos(device).polarity == "n" else "nwell"


def check_kind(kind):
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind '{kind}': use psub, nwell or pwell_iso")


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
    if kind == ISOLATED:
        raise ValueError("a pwell_iso ring has a body net and a well net: draw it with draw_isolated_ring")
    hole = snapped(hole)
    ring = Ring(kind, net, hole, hole.grown(TAP_WIDTH))
    tap_loop(drawing, kit.PSDM if kind == "psub" else kit.NSDM, hole)
    if kind == "nwell":
        drawing.rect(kit.NWELL, ring.outer.grown(kit.NWELL_OVER_TAP))
    tap_contacts(drawing, ring.centre)
    return ring


def enclose(drawing, kind, content, clearance, net, rails, tracks):
    """A ring round content with the rails tied to its two sides, then every track and the ring labelled."""
    ring = draw_ring(drawing, kind, content.grown(clearance), net)
    for rail in rails:
        for x in (ring.centre.x0, ring.centre.x1):
            rail.reach(x)
            drawing.via1(x, rail.position)
    for track in tracks:
        drawing.label(track.layer, track.net, track.box())
    drawing.label(kit.MET1, net, ring.side("bottom"))
    return ring


def snapped(box):
    return Box(kit.snap(box.x0), kit.snap(box.y0), kit.snap(box.x1), kit.snap(box.y1))


def tap_loop(drawing, implant, hole):
    """Tap, implant and the metals, each one closed loop."""
    metal_inset = (TAP_WIDTH - METAL_WIDTH) / 2
    drawing.region(kit.TAP, loop(hole, 0, TAP_WIDTH))
    drawing.region(implant, loop(hole, -kit.IMPLANT_OVER_TAP, TAP_WIDTH + 2 * kit.IMPLANT_OVER_TAP))
    drawing.region(kit.LI, loop(hole, metal_inset, METAL_WIDTH))
    drawing.region(kit.MET1, loop(hole, metal_inset, METAL_WIDTH))


def tap_contacts(drawing, line):
    """Contacts along the centre line, corners taken by the top and bottom rows."""
    for spec, size, pitch in ((kit.LICON, kit.LICON_SIZE, kit.LICON_PITCH),
                              (kit.MCON, kit.MCON_SIZE, kit.MCON_PITCH)):
        for y in (line.y0, line.y1):
            for x in spread(line.x0 - size / 2, line.x1 + size / 2, size, pitch):
                drawing.rect(spec, Box.around(x, y, size, size))
        for x in (line.x0, line.x1):
            for y in spread(line.y0 + pitch - size / 2, line.y1 - pitch + size / 2, size, pitch):
                drawing.rect(spec, Box.around(x, y, size, size))


# isolated p-well, outwards from the p-tap's outer edge; the p-implant stops PTAP_TO_NWELL short of the n-well
ISOLATED = "pwell_iso"
ISO_NWELL_GAP = kit.IMPLANT_OVER_TAP + kit.PTAP_TO_NWELL
ISO_NWELL_WIDTH = kit.NWELL_INSIDE_DNWELL + kit.NWELL_OUTSIDE_DNWELL
ISO_BODY = "vcm"
ISO_WELL = "vdd"


@dataclass
class IsolatedRing:
    """A p-tap ring on the body net inside an n-well ring on the well net, with deep n-well under both."""
    body: Ring
    well: Ring
    nwell_hole: Box
    nwell: Box
    deep: Box

    kind = ISOLATED

    @property
    def hole(self):
        return self.body.hole

    @property
    def outer(self):
        return self.nwell


def draw_isolated_ring(drawing, hole, body, well):
    """Draw the isolated ring around hole (the p-tap's inner edge) and return it."""
    hole = snapped(hole)
    inner = Ring(ISOLATED, body, hole, hole.grown(TAP_WIDTH))
    tap_loop(drawing, kit.PSDM, inner.hole)
    tap_contacts(drawing, inner.centre)

    # n-well ring over the deep n-well's edge, its n-tap on the ring's centre
    nwell_hole = inner.outer.grown(ISO_NWELL_GAP)
    nwell = nwell_hole.grown(ISO_NWELL_WIDTH)
    tap_hole = nwell_hole.grown((ISO_NWELL_WIDTH - TAP_WIDTH) / 2)
    outer = Ring(ISOLATED, well, tap_hole, tap_hole.grown(TAP_WIDTH))
    tap_loop(drawing, kit.NSDM, outer.hole)
    tap_contacts(drawing, outer.centre)
    drawing.region(kit.NWELL, loop(nwell_hole, 0, ISO_NWELL_WIDTH))
    deep = drawing.rect(kit.DNWELL, nwell_hole.grown(kit.NWELL_INSIDE_DNWELL))
    return IsolatedRing(inner, outer, nwell_hole, nwell, deep)


DEFAULT_NETS = {"psub": "vss", "nwell": "vdd", ISOLATED: ISO_BODY}


@dataclass(frozen=True)
class GuardRing:
    """A ring alone around a width x height box, labelled on its bottom side.

    net=None takes the kind's own net (vss, vdd, or vcm for the isolated p-well's body), and
    well is the n-well ring's net of a pwell_iso ring (default vdd)."""
    kind: str = "psub"
    width: float = 5.0
    height: float = 5.0
    net: str | None = None
    well: str | None = None

    def __post_init__(self):
        if self.net is None and self.kind in DEFAULT_NETS:
            object.__setattr__(self, "net", DEFAULT_NETS[self.kind])
        if self.well is None and self.kind == ISOLATED:
            object.__setattr__(self, "well", ISO_WELL)

    def check(self):
        check_ring_box(self.kind, self.width, self.height)
        kit.check_name(self.net)
        if self.kind != ISOLATED:
            if self.well is not None:
                raise ValueError(f"a {self.kind} ring has one net, and only a pwell_iso ring takes a well net")
            return
        check_isolated_nets(self.net, self.well)

    @property
    def name(self):
        return f"ring_{self.kind}_{self.width:g}x{self.height:g}".replace(".", "p")

    def record(self, cell):
        record = {"primitive": "guardring", "cell": cell, "kind": self.kind,
                  "width": self.width, "height": self.height, "net": self.net}
        if self.kind == ISOLATED:
            record["well"] = self.well
        return record

    def draw(self, cell, scratch):
        self.check()
        drawing = Drawing(cell)
        hole = Box(0, 0, self.width, self.height)
        if self.kind == ISOLATED:
            ring = draw_isolated_ring(drawing, hole, self.net, self.well)
            drawing.label(kit.MET1, self.net, ring.body.side("bottom"))
            drawing.label(kit.MET1, self.well, ring.well.side("bottom"))
            return drawing
        ring = draw_ring(drawing, self.kind, hole, self.net)
        drawing.label(kit.MET1, self.net, ring.side("bottom"))
        return drawing


def check_isolated_nets(body, well):
    kit.check_name(body)
    kit.check_name(well)
    if body == well:
        raise ValueError(f"the isolated p-well's body and the n-well ring are both on {body}, "
                         "which shorts the p-well to the n-well")
