"""A kit MOS from Magic's generator with its fingers joined on metal, alone or as a unit of a primitive."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit, magic
from .guardring import RING_CLEARANCE, check_kind, draw_ring, well_kind
from .layout import Box, Drawing

# A matched unit: L well above the least to cut Vt mismatch, and two fingers
# so the drain sits in the middle between two sources.
UNIT_W = 2.0
UNIT_L = 0.5
UNIT_NF = 2


@dataclass(frozen=True)
class Device:
    """ring=None keeps the generator's own tap ring, which the audit does not judge; the device's well kind
    (psub or nwell) draws a Ustena ring round it instead, which the ring audit reads."""
    device: str = "nfet_01v8"
    w: float = UNIT_W
    l: float = UNIT_L
    nf: int = UNIT_NF
    ring: str | None = None

    def check(self):
        kind = kit.mos(self.device)
        if self.ring is not None:
            check_kind(self.ring)
            if self.ring != well_kind(self.device):
                raise ValueError(f"{self.device} takes the ring kind {well_kind(self.device)}, not {self.ring}")
        if not kit.positive_finite(self.w, self.l):
            raise ValueError(f"W and L must be positive and finite (got W={self.w}, L={self.l})")
        if not (isinstance(self.nf, int) and self.nf > 0):
            raise ValueError(f"nf must be a positive whole number (got {self.nf})")
        if self.l < kind.lmin - 1e-9:
            raise ValueError(f"L={self.l} is below the kit's least L of {kind.lmin} for {self.device}")
        if self.w < kit.WIRED_WMIN - 1e-9:
            raise ValueError(f"W={self.w} is below {kit.WIRED_WMIN}, the least finger width "
                             "that holds the source and drain straps")
        for name, value in (("W", self.w), ("L", self.l)):
            if abs(kit.snap(value) - value) > 1e-9:
                raise ValueError(f"{name}={value} is off the {kit.GRID} um grid")
        return kind

    def generator_params(self, guard):
        params = {"w": self.w, "l": self.l, "nf": self.nf, "m": 1, "guard": 1 if guard else 0, "botc": 0}
        if guard:
            params["viagt"] = 100
        return params

    @property
    def generator(self):
        return kit.mos(self.device).model

    @property
    def name(self):
        name = f"dev_{self.device}_w{self.w:g}_l{self.l:g}_nf{self.nf}".replace(".", "p")
        return name if self.ring is None else f"{name}_{self.ring}"

    def record(self, cell):
        record = {"primitive": "dev", "cell": cell, "device": self.device,
                  "w": self.w, "l": self.l, "nf": self.nf}
        if self.ring is not None:
            record["ring"] = self.ring
        return record

    def draw(self, cell, scratch):
        """Alone in its own ring, the generator's or one of its kind; ports d g s b labelled on metal."""
        self.check()
        generator_ring = self.ring is None
        gds = draw_devices([self], Path(scratch) / "magic", guard=generator_ring)[self]
        drawing = Drawing(cell)
        mos = MosCell(drawing, gds)
        if generator_ring and (mos.ring is None or not mos.ring_metal):
            raise RuntimeError(f"{cell}: the generator drew no tap ring with metal")
        pins = wire(drawing, mos, 0.0, 0.0)
        body = pins.body
        if not generator_ring:
            body = draw_ring(drawing, self.ring, pins.outline.grown(RING_CLEARANCE), "b").side("bottom")
        drawing.label(kit.MET1, "g", pins.gate)
        drawing.label(kit.MET2, "s", pins.source)
        drawing.label(kit.MET2, "d", pins.drain)
        drawing.label(kit.MET1, "b", body)
        return drawing


@dataclass
class Pins:
    """Where a placed unit is reached, in the top cell's microns."""
    gate: Box
    source: Box
    drain: Box
    outline: Box
    body: Box = None
    extra: list = field(default_factory=list)


class MosCell:
    """The generator's cell and what the wiring needs from it, read from its GDS."""

    def __init__(self, drawing, gds_path):
        self.cell = drawing.device(gds_path)

        def boxes(spec):
            return drawing.boxes(self.cell, spec)

        diffs = boxes(kit.DIFF)
        if len(diffs) != 1:
            raise RuntimeError(f"{self.cell.name}: expected one diffusion, found {len(diffs)}")
        self.diff = diffs[0]
        taps = boxes(kit.TAP)
        self.ring = None
        if taps:
            ring = taps[0]
            for tap in taps[1:]:
                ring = ring.union(tap)
            self.ring = ring

        polys = boxes(kit.POLY)
        self.strips, self.pads_top, self.pads_bottom, self.ring_metal = [], [], [], []
        for box in boxes(kit.MET1):
            if self.ring and (box.y0 > self.ring.y1 - 0.5 or box.y1 < self.ring.y0 + 0.5) \
                    and box.width > self.diff.width:
                self.ring_metal.append(box)
            elif box.y0 >= self.diff.y0 - 1e-6 and box.y1 <= self.diff.y1 + 1e-6:
                self.strips.append(box)
            elif any(overlaps(box, poly) for poly in polys):
                (self.pads_top if box.cy > self.diff.cy else self.pads_bottom).append(box)
        self.strips.sort(key=lambda box: box.cx)

        nf = len(self.strips) - 1
        if nf < 1 or not self.pads_top:
            raise RuntimeError(f"{self.cell.name}: could not find the fingers' contacts")
        self.outline = Box.of(self.cell.dbbox())


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def wire(drawing, mos, x, y):
    """Place the device at (x, y) and join its fingers; return its pins."""
    drawing.place(mos.cell, x, y)

    def moved(box):
        return box.moved(x, y)

    strips = [moved(box) for box in mos.strips]
    sources, drains = strips[0::2], strips[1::2]
    reach = kit.VIA1_SIZE / 2 + kit.MET2_OVER_VIA1
    span_x0 = strips[0].cx - reach
    span_x1 = strips[-1].cx + reach

    # gate bars over the pads, joined down the left side when the pads alternate
    top = bar_over([moved(box) for box in mos.pads_top])
    drawing.rect(kit.MET1, top)
    gate = top
    if mos.pads_bottom:
        bottom = bar_over([moved(box) for box in mos.pads_bottom])
        rail_x1 = strips[0].cx - kit.MET1_STUB / 2 - kit.MET1_SPACE
        rail = Box(rail_x1 - 0.23, bottom.y0, rail_x1, top.y1)
        drawing.rect(kit.MET1, rail)
        drawing.rect(kit.MET1, Box(rail.x0, top.y0, top.x1, top.y1))
        drawing.rect(kit.MET1, Box(rail.x0, bottom.y0, bottom.x1, bottom.y1))
        gate = Box(rail.x0, top.y0, top.x1, top.y1)

    # source strap low, drain strap high, each on met2 across every finger
    strap_height = kit.VIA1_SIZE + 2 * kit.MET1_OVER_VIA1
    strip_y0 = max(box.y0 for box in strips)
    strip_y1 = min(box.y1 for box in strips)
    source_y = strip_y0 + strap_height / 2
    drain_y = strip_y1 - strap_height / 2
    for strips_of_net, strap_y in ((sources, source_y), (drains, drain_y)):
        for strip in strips_of_net:
            drawing.rect(kit.VIA1, Box.around(strip.cx, strap_y, kit.VIA1_SIZE, kit.VIA1_SIZE))
            drawing.rect(kit.MET1, Box.around(strip.cx, strap_y, kit.MET1_STUB, strap_height))
    source = Box(span_x0, source_y - strap_height / 2, span_x1, source_y + strap_height / 2)
    drain = Box(span_x0, drain_y - strap_height / 2, span_x1, drain_y + strap_height / 2)
    widen_for_via2(source)
    widen_for_via2(drain)
    drawing.rect(kit.MET2, source)
    drawing.rect(kit.MET2, drain)

    outline = moved(mos.outline).union(gate).union(source).union(drain)
    body = None
    if mos.ring_metal:
        body = moved(max(mos.ring_metal, key=lambda box: box.cy))
    return Pins(gate=gate, source=source, drain=drain, outline=outline, body=body)


def bar_over(pads):
    bar = pads[0]
    for pad in pads[1:]:
        bar = bar.union(pad)
    return bar


def widen_for_via2(strap):
    """A strap on one finger is too short for a via2 and its met2 enclosure."""
    least = kit.VIA2_SIZE + 2 * kit.MET2_OVER_VIA2 + 0.01
    if strap.width < least:
        grow = (least - strap.width) / 2
        strap.x0 -= grow
        strap.x1 += grow


def draw_devices(sizes, workdir, guard):
    """Magic draws each distinct Device once; returns {Device: GDS path}."""
    requests, keys = [], {}
    for index, size in enumerate(dict.fromkeys(sizes)):
        key = f"device{index}"
        keys[size] = key
        requests.append((key, size.generator, size.generator_params(guard)))
    drawn = magic.draw(requests, workdir)
    return {size: drawn[key] for size, key in keys.items()}

