"""A differential pair: equal units A and B in one or two rows, dummies at the row ends, one guard ring."""

from dataclasses import dataclass
from pathlib import Path

from . import kit
from .device import UNIT_L, UNIT_NF, UNIT_W, Device, MosCell, draw_devices, wire
from .guardring import RING_CLEARANCE, check_kind, enclose, well_kind
from .layout import Box, Drawing
from .route import Route

PATTERNS = ("ABBA", "ABAB", "ABBA/BAAB")
# ABAB interleaves the units but leaves the centroids one pitch apart
COMMON_CENTROID = ("ABBA", "ABBA/BAAB")
UNIT_GAP = 0.40
LEAST_PITCH = 0.70
TRACK_CLEARANCE = 0.55
ROW_GAP = 0.46
NETS = {"A": ("ga", "da"), "B": ("gb", "db")}
# a rail inside the band; the pair's keeps each gate one track away from its own drain
RAIL = None
BAND = ["da", RAIL, "ga", "gb", RAIL, "db"]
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
    # ABAB alternates, so it tiles by AB and takes any even count
    tiles = ["AB"] if base == "ABAB" else rows
    per_row = units // len(rows)
    if units % len(rows) or per_row % len(tiles[0]):
        raise ValueError(f"pattern {base} does not fit {units} units: "
                         f"each of its {len(rows)} row(s) takes a multiple of {len(tiles[0])}")
    return "/".join(tile * (per_row // len(tile)) for tile in tiles)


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
        return draw_rows(cell, outdir, size, slots.split("/"), self.dummies, self.ring, NETS, BAND)


def draw_rows(cell, outdir, size, rows, dummies, ring_kind, letters, band):
    """Rows of equal units with dummies at each row end, tracks above and below each row, one ring.

    letters maps a slot letter to its (gate net, drain net). band orders the top band's tracks between
    its two outer rails, RAIL standing for a rail inside it, and must read the same backwards with the
    twins swapped, so that each matched net has its twin's neighbours."""
    body = body_net(ring_kind)
    gds = draw_devices([size], Path(outdir) / "magic", guard=False)[size]
    drawing = Drawing(cell)
    mos = MosCell(drawing, gds)

    # the unit's wired outline, from a scratch drawing
    scratch = Drawing("scratch")
    outline = wire(scratch, MosCell(scratch, gds), 0.0, 0.0).outline
    pitch = max(outline.width + UNIT_GAP, LEAST_PITCH)

    route = Route(drawing)
    track_nets_top = [body, *(body if net is RAIL else net for net in band), body]
    track_nets_bottom = [body, SOURCE]
    signal_nets = {net for net in band if net is not RAIL}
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
        band_rails = [track for track in top if track.net == body]
        tracks = {track.net: track for track in top if track.net in signal_nets}
        rails += [*band_rails, bottom[0]]

        # every signal stub runs across the whole band, so each crosses every track once;
        # a dummy's stubs stop at the near rail
        through = max(track.position for track in tracks.values())
        row_slots = "D" * dummies + row + "D" * dummies
        for slot, letter in enumerate(row_slots):
            origin_x = slot * pitch - outline.x0
            pins = wire(drawing, mos, origin_x, origin_y)
            centre = pins.source.cx
            gate_x = centre
            if not pins.gate.x0 + kit.MET1_STUB / 2 <= centre <= pins.gate.x1 - kit.MET1_STUB / 2:
                gate_x = pins.gate.cx
            if letter == "D":
                route.met1_pin(pins.gate, gate_x, top[0])
                route.met2_pin(pins.drain, centre, top[0])
                route.met2_pin(pins.source, centre, bottom[0])
                continue
            gate_net, drain_net = letters[letter]
            route.met1_pin(pins.gate, gate_x, tracks[gate_net], through)
            route.met2_pin(pins.drain, centre, tracks[drain_net], through)
            route.met2_pin(pins.source, centre, bottom[1])

        # a rail wall between every two units, so each unit's stubs see the same whatever its neighbours are
        for slot in range(1, len(row_slots)):
            wall(drawing, slot * pitch - UNIT_GAP / 2, bottom[0], band_rails)
        y = top[-1].position + half + ROW_GAP

    # columns join the rows' tracks, in the band's order, with the source's column outside them;
    # every signal track runs on to the last rail column, so each crosses every column
    right = width
    if len(rows) > 1:
        top_y = y - ROW_GAP
        columns = []
        for index, net in enumerate([*track_nets_top, SOURCE]):
            x = width + 0.6 + index * kit.MET3_PITCH
            columns.append(route.vertical(f"column{index}.{net}", net, x, 0, top_y))
            right = x + kit.MET3_WIDTH / 2 + 0.3
        for track in route.tracks.values():
            if track.horizontal and track.net in signal_nets:
                track.reach(columns[len(track_nets_top) - 1].position)
    route.join()

    # ring around everything, rails tied to its sides
    content = Box(0, 0, right, y - ROW_GAP)
    for track in route.tracks.values():
        content = content.union(track.box())
    enclose(drawing, ring_kind, content, RING_CLEARANCE, body, rails, route.tracks.values())
    return drawing


def wall(drawing, x, bottom_rail, band_rails):
    """A rail wall at x: met3 from the bottom rail up through the band and met1 across the band, tied to every rail.

    met1 stops at the band, because below it the units' gate bars and finger strips leave too little room."""
    near, far = band_rails[0], band_rails[-1]
    drawing.rect(kit.MET3, Box(x - kit.MET3_WIDTH / 2, bottom_rail.position - kit.MET3_WIDTH / 2,
                               x + kit.MET3_WIDTH / 2, far.position + kit.MET3_WIDTH / 2))
    drawing.rect(kit.MET1, Box(x - kit.MET1_STUB / 2, near.position, x + kit.MET1_STUB / 2, far.position))
    drawing.via2(x, bottom_rail.position)
    for rail in band_rails:
        drawing.via1(x, rail.position)
        drawing.via2(x, rail.position)
