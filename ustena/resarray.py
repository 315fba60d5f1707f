"""A resistor string: equal poly segments side by side, joined in series or in parallel, dummies at each end, one ring."""

from dataclasses import dataclass
from pathlib import Path

from . import kit, magic
from .guardring import RING_CLEARANCE, check_kind, enclose
from .layout import Box, Drawing
from .record import string_joints, string_slots
from .route import Route

CONNECTIONS = ("series", "parallel")
MAX_SEGMENTS = 64
MAX_DUMMIES = 2
BODY = "vss"
RING = "psub"

# 0.35 um bodies 0.48 um apart (poly.9), the generator's own pitch for nx > 1
PITCH = 0.83
TRACK_CLEARANCE = 0.30
JOINT_HEIGHT = 0.26


@dataclass(frozen=True)
class ResArray:
    device: str = "res_xhigh_po"
    segments: int = 4
    l: float = 2.0
    connection: str = "series"
    taps: bool = False
    dummies: int = 1
    ring: str = RING

    def check(self):
        kind = kit.resistor(self.device)
        if isinstance(self.segments, bool) or not isinstance(self.segments, int) or \
                not 1 <= self.segments <= MAX_SEGMENTS:
            raise ValueError(f"segments must be a whole number from 1 to {MAX_SEGMENTS} (got {self.segments})")
        if isinstance(self.l, bool) or not isinstance(self.l, (int, float)) or not kit.positive_finite(self.l):
            raise ValueError(f"L must be positive and finite (got L={self.l})")
        if self.l < kind.lmin - 1e-9:
            raise ValueError(f"L={self.l} is below the least L of {kind.lmin} for {self.device}")
        if abs(round(self.l / kind.lstep) * kind.lstep - self.l) > 1e-9:
            raise ValueError(f"L={self.l} is not a whole number of the generator's {kind.lstep} um steps")
        if self.connection not in CONNECTIONS:
            raise ValueError(f"unknown connection '{self.connection}': use series or parallel")
        if not isinstance(self.taps, bool):
            raise ValueError(f"taps must be True or False (got {self.taps!r})")
        if self.taps and self.connection != "series":
            raise ValueError("taps are the joints of a series string, and a parallel one has none")
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) or \
                not 0 <= self.dummies <= MAX_DUMMIES:
            raise ValueError(f"dummies at each end must be a whole number from 0 to {MAX_DUMMIES} "
                             f"(got {self.dummies})")
        check_kind(self.ring)
        if self.ring != RING:
            raise ValueError(f"a resistor string takes the ring kind {RING}, not {self.ring}")
        return kind

    @property
    def name(self):
        taps = "_taps" if self.taps else ""
        name = f"resarray_{self.device}_l{self.l:g}_seg{self.segments}_{self.connection}{taps}_d{self.dummies}"
        return name.replace(".", "p")

    def nets(self):
        nets = {"a": "a", "b": "b", "body": BODY}
        if self.taps:
            nets.update({key: key for key in string_joints(self.segments, True)[1:-1]})
        return nets

    def record(self, cell):
        self.check()
        return {
            "primitive": "resarray", "cell": cell, "device": self.device, "segments": self.segments,
            "l": self.l, "connection": self.connection, "taps": self.taps, "dummies": self.dummies,
            "ring": self.ring, "pattern": string_slots(self.segments, self.dummies), "nets": self.nets(),
        }

    def generator_params(self):
        kind = kit.resistor(self.device)
        return {"w": kind.w, "l": self.l, "m": 1, "nx": 1, "guard": 0}

    def draw(self, cell, outdir):
        kind = self.check()
        gds = magic.draw([("segment", kind.generator, self.generator_params())], Path(outdir) / "magic")
        drawing = Drawing(cell)
        segment = SegmentCell(drawing, gds["segment"])
        return draw_string(drawing, segment, self)


class SegmentCell:
    """The generator's segment and its two met1 end pads, read from its GDS."""

    def __init__(self, drawing, gds_path):
        self.cell = drawing.device(gds_path)

        def boxes(spec):
            return drawing.boxes(self.cell, spec)

        pads = sorted(boxes(kit.MET1), key=lambda box: box.cy)
        if len(pads) != 2:
            raise RuntimeError(f"{self.cell.name}: expected two met1 end pads, found {len(pads)}")
        self.bottom, self.top = pads
        implants = boxes(kit.PSDM)
        if len(implants) != 1:
            raise RuntimeError(f"{self.cell.name}: expected one p+ implant, found {len(implants)}")
        self.implant = implants[0]
        self.outline = Box.of(self.cell.dbbox())


def draw_string(drawing, segment, request):
    """The row of segments with a signal line and a vss rail above and below it, then the ring."""
    body = BODY
    outline = segment.outline
    row = string_slots(request.segments, request.dummies)
    width = PITCH * (len(row) - 1) + outline.width
    route = Route(drawing)
    half = kit.MET2_WIDTH / 2

    # bottom rail and line, row, top line and rail
    rail_bottom = route.horizontal("bottom.vss", body, half, 0, width)
    line_bottom = rail_bottom.position + kit.MET2_PITCH
    origin_y = line_bottom + half + TRACK_CLEARANCE - outline.y0
    line_top = origin_y + outline.y1 + TRACK_CLEARANCE + half
    rail_top = route.horizontal("top.vss", body, line_top + kit.MET2_PITCH, 0, width)

    # every slot placed, dummies tied to both rails
    pads = []
    for slot, letter in enumerate(row):
        x = slot * PITCH - outline.x0
        drawing.place(segment.cell, x, origin_y)
        top, bottom = segment.top.moved(x, origin_y), segment.bottom.moved(x, origin_y)
        if letter == "D":
            route.met1_pin(top, top.cx, rail_top)
            route.met1_pin(bottom, bottom.cx, rail_bottom)
        else:
            pads.append((top, bottom))

    # one p+ implant over the row, where the segments' own would stand closer than psd.2 allows
    implant = segment.implant
    drawing.rect(kit.PSDM, Box(implant.x0 - outline.x0, implant.y0 + origin_y,
                               implant.x1 - outline.x0 + PITCH * (len(row) - 1), implant.y1 + origin_y))

    def track(name, net, y, x):
        return route.horizontal(name, net, y, x, x)

    if request.connection == "parallel":
        a = track("top.a", "a", line_top, pads[0][0].cx)
        b = track("bottom.b", "b", line_bottom, pads[0][1].cx)
        for top, bottom in pads:
            route.met1_pin(top, top.cx, a)
            route.met1_pin(bottom, bottom.cx, b)
    else:
        names = string_joints(request.segments, request.taps)

        # odd joints at the top, even ones at the bottom: a serpentine from a at the first bottom end
        for index in range(1, request.segments):
            at_top = index % 2 == 1
            first, second = (pad[0 if at_top else 1] for pad in (pads[index - 1], pads[index]))
            y0, y1 = (first.y1 - JOINT_HEIGHT, first.y1) if at_top else (first.y0, first.y0 + JOINT_HEIGHT)
            joint = drawing.rect(kit.MET1, Box(first.x0, y0, second.x1, y1))
            if request.taps:
                line = line_top if at_top else line_bottom
                side = "top" if at_top else "bottom"
                route.met1_pin(joint, joint.cx, track(f"{side}.{names[index]}", names[index], line, joint.cx))
        first_bottom = pads[0][1]
        route.met1_pin(first_bottom, first_bottom.cx, track("bottom.a", "a", line_bottom, first_bottom.cx))
        last_top, last_bottom = pads[-1]
        if request.segments % 2:
            route.met1_pin(last_top, last_top.cx, track("top.b", "b", line_top, last_top.cx))
        else:
            route.met1_pin(last_bottom, last_bottom.cx, track("bottom.b", "b", line_bottom, last_bottom.cx))

    # ring around everything, rails tied to its sides
    content = Box(0, 0, width, rail_top.position + half)
    for line in route.tracks.values():
        content = content.union(line.box())
    enclose(drawing, RING, content, RING_CLEARANCE, body, (rail_top, rail_bottom), route.tracks.values())
    return drawing
