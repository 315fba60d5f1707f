"""A differential pair: equal units A and B in one or two rows, dummies at the row ends, one guard ring."""

from dataclasses import dataclass
from pathlib import Path

from . import kit
from .device import UNIT_L, UNIT_NF, UNIT_W, Device, MosCell, draw_devices, wire
from .guardring import check_kind, enclose, well_kind
from .layout import Box, Drawing
from .route import Route

PATTERNS = ("ABBA", "ABAB", "ABBA/BAAB")
# ABAB interleaves the units but leaves the centroids one pitch apart
COMMON_CENTROID = ("ABBA", "ABBA/BAAB")
UNIT_GAP = 0.40
LEAST_PITCH = 0.70
TRACK_CLEARANCE = 0.55
ROW_GAP = 0.46
RING_CLEARANCE = 0.45
NETS = {"A": ("ga", "da"), "B": ("gb", "db")}
SOURCE = "s"


def body_net(ring):
    return "vss" if ring == "psub" else "vdd"


def expand(pattern, units):
    """The slot-by-slot pattern string for a base pattern tiled over the units."""
    if not (isinstance(units, int) and units > 0):
        raise ValueError(f"the unit count must be a positive whole number (got {units})")
    base = pattern.upper()
    if base not in PATTERNS:
        raise ValueError(f"unknown pattern '{pattern}': use one of {', '.join(PATTERNS)}")
    rows = base.split("/")
    per_row = units // len(rows)
    if units % len(rows) or per_row % len(rows[0]):
        raise ValueError(f"pattern {base} does not fit {units} units: "
                         f"each of its {len(rows)} row(s) takes a multiple of {len(rows[0])}")
    return "/".join(row * (per_row // len(row)) for row in rows)


def check_units(request):
    """The unit, dummy count and ring kind that a pair and a mirror share; returns the unit."""
    size = Device(request.device, request.w, request.l, request.nf)
    size.check()
    if not (isinstance(request.dummies, int) and 0 <= request.dummies <= 4):
        raise ValueError(f"dummies per row end must be a whole number from 0 to 4 (got {request.dummies})")
    check_kind(request.ring)
    wanted = well_kind(request.device)
    if request.ring != wanted:
        raise ValueError(f"{request.device} takes the ring kind {wanted}, not {request.ring}")
    return size


@dataclass(frozen=True)
class Pair:
    """ring=None takes the device's own well kind."""
    device: str = "nfet_01v8"
    w: float = UNIT_W
    l: float = UNIT_L
    nf: int = UNIT_NF
    units: int = 4
    pattern: str = "ABBA"
    dummies: int = 1
    ring: str | None = None

    def __post_init__(self):
        if self.ring is None and self.device in kit.MOS:
            object.__setattr__(self, "ring", well_kind(self.device))

    def check(self):
        size = check_units(self)
        return size, expand(self.pattern, self.units)

    @property
    def name(self):
        size = Device(self.device, self.w, self.l, self.nf).name.removeprefix("dev_")
        pattern = self.pattern.lower().replace("/", "_")
        return f"pair_{size}_u{self.units}_{pattern}_d{self.dummies}"

    def record(self, cell):
        _, slots = self.check()
        body = body_net(self.ring)
        return {
            "primitive": "pair", "cell": cell, "device": self.device,
            "w": self.w, "l": self.l, "nf": self.nf, "units": self.units,
            "pattern": slots, "centroid": self.pattern.upper() in COMMON_CENTROID,
            "dummies": self.dummies, "ring": self.ring,
            "nets": {"ga": "ga", "gb": "gb", "da": "da", "db": "db", "s": SOURCE, "body": body},
        }

    def draw(self, cell, outdir):
        size, slots = self.check()
        return draw_rows(cell, outdir, size, slots.split("/"), self.dummies, self.ring, NETS,
                         ["ga", "gb", "da", "db"])


def draw_rows(cell, outdir, size, rows, dummies, ring_kind, letters, signal_nets):
    """Rows of equal units with dummies at each row end, tracks above and below each row, one ring.

    letters maps a slot letter to its (gate net, drain net); signal_nets orders the top band."""
    body = body_net(ring_kind)
    gds = draw_devices([size], Path(outdir) / "magic", guard=False)[size]
    drawing = Drawing(cell)
    mos = MosCell(drawing, gds)

    # the unit's wired outline, from a scratch drawing
    scratch = Drawing("scratch")
    outline = wire(scratch, MosCell(scratch, gds), 0.0, 0.0).outline
    pitch = max(outline.width + UNIT_GAP, LEAST_PITCH)

    route = Route(drawing)
    track_nets_top = list(signal_nets) + [body]
    track_nets_bottom = [body, SOURCE]
    y = 0.0
    width = pitch * (len(rows[0]) + 2 * dummies) - UNIT_GAP
    rails = []
    for index, row in enumerate(rows):

        # bottom band, row of units, top band
        half = kit.MET2_WIDTH / 2
        bottom = route.band(f"r{index}.bottom", track_nets_bottom, y + half, kit.MET2_PITCH, 0, width)
        y = bottom[-1].position + half + TRACK_CLEARANCE
        origin_y = y - outline.y0
        y += outline.height + TRACK_CLEARANCE + half
        top = route.band(f"r{index}.top", track_nets_top, y, kit.MET2_PITCH, 0, width)
        tracks = {track.net: track for track in top}
        rail_top, rail_bottom = top[-1], bottom[0]
        rails += [rail_top, rail_bottom]

        # each slot's gate, drain and source down its own stubs
        row_slots = "D" * dummies + row + "D" * dummies
        for slot, letter in enumerate(row_slots):
            origin_x = slot * pitch - outline.x0
            pins = wire(drawing, mos, origin_x, origin_y)
            centre = pins.source.cx
            gate_x = centre
            if not pins.gate.x0 + kit.MET1_STUB / 2 <= centre <= pins.gate.x1 - kit.MET1_STUB / 2:
                gate_x = pins.gate.cx
            if letter == "D":
                gate_track, drain_track, source_track = rail_top, rail_top, rail_bottom
            else:
                gate_net, drain_net = letters[letter]
                gate_track, drain_track, source_track = tracks[gate_net], tracks[drain_net], bottom[1]
            route.met1_pin(pins.gate, gate_x, gate_track)
            route.met2_pin(pins.drain, centre, drain_track)
            route.met2_pin(pins.source, centre, source_track)
        y = top[-1].position + half + ROW_GAP

    # columns join the rows' tracks of each signal net
    right = width
    if len(rows) > 1:
        top_y = y - ROW_GAP
        for index, net in enumerate(list(signal_nets) + [SOURCE]):
            x = width + 0.6 + index * kit.MET3_PITCH
            route.vertical(f"column.{net}", net, x, 0, top_y)
            right = x + kit.MET3_WIDTH / 2 + 0.3
    route.join()

    # ring around everything, rails tied to its sides
    content = Box(0, 0, right, y - ROW_GAP)
    for track in route.tracks.values():
        content = content.union(track.box())
    enclose(drawing, ring_kind, content, RING_CLEARANCE, body, rails, route.tracks.values())
    return drawing
