"""A binary-weighted MiM capacitor bank: bit k of 2^k equal units about the core's centre, a fixed part, a dummy ring."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import kit, magic
from .layout import Box, Drawing

DEVICE = "cap_mim_m3_1"
GENERATOR = "sky130_fd_pr__cap_mim_m3_1"
UNIT = 2.0
LARGEST = 30.0
MAX_BITS = 6
COMMON = "com"
FIXED = "fix"
DUMMY_NET = "vss"
SHIELD = "sh"

# Magic's own spacing between MiM units, kept in x; the rows are further apart for their channels
COLUMN_GAP = 1.2
TRACK_PITCH = 0.7
STRAP = 0.4
BUS_PITCH = 0.8
BUS_LENGTH = 1.0
# the shield buses reach past every other bus, and a met4 strap there joins them
SHIELD_REACH = 1.4
SHIELD_STRAP = 0.6
# every unit shares the common plate's and the fixed part's wiring, so their buses and the common track are wide,
# their vias doubled, and each bus is labelled at SHARED_LEADS heights for as many leads out of the cell
WIDE = 1.0
SHARED_LEADS = 3
LEAD_SPACING = 1.0
VIA3_PITCH = kit.VIA3_SIZE + 0.2
# met3 of another net keeps 1.2 um from a bottom plate (capm.2b) and 1.34 um from capm (capm.11)
PLATE_CLEARANCE = 1.2
LANDING = kit.VIA3_SIZE + 2 * 0.09
BUS_CLEARANCE = PLATE_CLEARANCE + STRAP / 2 + 0.1
LANDING_RISE = PLATE_CLEARANCE + LANDING / 2 + 0.01
FIRST_TRACK_RISE = 2.05
CHANNEL_TOP = PLATE_CLEARANCE + LANDING / 2 + 0.01


def bit_net(bit):
    return f"b{bit}"


def core_shape(units):
    """The smallest grid of odd rows by odd columns holding units, rows <= columns <= 2 rows - 1; squarest on a tie."""
    best = None
    rows = 1
    while rows * rows <= max(units, 1) * 4:
        for columns in range(rows, 2 * rows, 2):
            if rows * columns >= units:
                key = (rows * columns, columns - rows)
                if best is None or key < best[0]:
                    best = (key, (rows, columns))
                break
        rows += 2
    return best[1]


def resolve_fixed(bits, fixed):
    """The fixed part's unit count: given, or what fills the core."""
    units = 2 ** bits - 1
    if fixed is None:
        rows, columns = core_shape(units)
        return rows * columns - units
    return fixed


def spare_slots(bits, fixed):
    """Slots of the smallest core that the bits and the fixed part leave to inner dummies."""
    units = 2 ** bits - 1 + fixed
    rows, columns = core_shape(units)
    return rows * columns - units


def place(bits, fixed):
    """Core rows from the bottom, one character a slot: a bit's digit, F, or D for a spare slot.

    Bit 0 takes the centre slot. Every other slot is paired with its point reflection, and the
    pairs, taken from the centre outwards, go each to the group with the largest share of its
    pairs still to place, so that every group spreads evenly and its centroid is the centre."""
    units = 2 ** bits - 1 + fixed
    rows, columns = core_shape(units)
    pitch_x, pitch_y = 1.0, 1.0
    centre = (rows // 2, columns // 2)
    pairs = []
    for row in range(rows):
        for column in range(columns):
            partner = (rows - 1 - row, columns - 1 - column)
            if (row, column) < partner:
                dx, dy = (column - centre[1]) * pitch_x, (row - centre[0]) * pitch_y
                pairs.append((math.hypot(dx, dy), math.atan2(dy, dx), (row, column), partner))
    pairs.sort()

    wanted = {str(bit): 2 ** (bit - 1) for bit in range(1, bits)}
    if fixed:
        wanted["F"] = fixed // 2
    left = dict(wanted)
    grid = [[None] * columns for _ in range(rows)]
    grid[centre[0]][centre[1]] = "0"

    # spare pairs take the slots farthest from the centre (the corners first), so the active units stay
    # as compact as in a full core; each spare slot's outer neighbour in its row is spare too, so a row
    # of dummies always reaches the ring
    spare = (rows * columns - units) // 2
    for _, _, slot, partner in pairs[len(pairs) - spare:]:
        for row, column in (slot, partner):
            grid[row][column] = "D"
    pairs = pairs[:len(pairs) - spare]
    order = list(wanted)
    for _, _, slot, partner in pairs:
        group = max(order, key=lambda name: (left[name] / wanted[name], wanted[name], name))
        left[group] -= 1
        for row, column in (slot, partner):
            grid[row][column] = group
    return ["".join(row) for row in grid]


def with_ring(core, dummies):
    if not dummies:
        return list(core)
    width = len(core[0]) + 2
    return ["D" * width] + [f"D{row}D" for row in core] + ["D" * width]


@dataclass(frozen=True)
class CapArray:
    """fixed=None fills the core, and a smaller fixed part leaves spare slots to inner dummies, which need the ring;
    dummies is the count of dummy rings, 0 or 1."""
    device: str = DEVICE
    bits: int = 5
    w: float = UNIT
    l: float = UNIT
    fixed: int | None = None
    dummies: int = 1

    def check(self):
        if self.device != DEVICE:
            raise ValueError(f"unknown capacitor '{self.device}': use {DEVICE}")
        if not (isinstance(self.bits, int) and not isinstance(self.bits, bool) and 1 <= self.bits <= MAX_BITS):
            raise ValueError(f"bits must be a whole number from 1 to {MAX_BITS} (got {self.bits})")
        check_unit(self.w, self.l)
        if self.fixed is not None and not (isinstance(self.fixed, int) and not isinstance(self.fixed, bool)
                                           and self.fixed >= 0 and self.fixed % 2 == 0):
            raise ValueError(f"the fixed part must be an even whole number of units, because its units "
                             f"come in point-symmetric pairs (got {self.fixed})")
        if self.dummies not in (0, 1) or isinstance(self.dummies, bool):
            raise ValueError(f"dummies must be 0 or 1 rings of dummy units (got {self.dummies})")
        fixed = resolve_fixed(self.bits, self.fixed)
        spare = spare_slots(self.bits, fixed)
        if spare and not self.dummies:
            raise ValueError(f"{self.bits} bits and {fixed} fixed units leave {spare} slots of the core to "
                             "dummies, whose bottom plates reach the dummy net through the ring: ask for the ring")
        return fixed, with_ring(place(self.bits, fixed), self.dummies)

    @property
    def name(self):
        fixed = resolve_fixed(self.bits, self.fixed) if isinstance(self.bits, int) else self.fixed
        size = f"w{self.w:g}_l{self.l:g}".replace(".", "p")
        return f"caparray_mim_{size}_b{self.bits}_f{fixed}_d{self.dummies}"

    def nets(self, fixed):
        nets = {"com": COMMON, "body": DUMMY_NET, "shield": SHIELD}
        if fixed:
            nets["fix"] = FIXED
        for bit in range(self.bits):
            nets[bit_net(bit)] = bit_net(bit)
        return nets

    def record(self, cell):
        fixed, rows = self.check()
        return {"primitive": "caparray", "cell": cell, "device": self.device, "w": self.w, "l": self.l,
                "bits": self.bits, "fixed": fixed, "dummies": self.dummies, "pattern": "/".join(rows),
                "nets": self.nets(fixed)}

    def draw(self, cell, outdir):
        fixed, rows = self.check()
        gds = magic.draw([("unit", GENERATOR, {"w": self.w, "l": self.l, "nx": 1, "ny": 1})],
                         Path(outdir) / "magic")["unit"]
        return Bank(cell, gds, rows, self.nets(fixed)).drawing


class MimCell:
    """The generator's unit and what the wiring needs from it: plate, top pad and bottom strip."""

    def __init__(self, drawing, gds_path):
        self.cell = drawing.device(gds_path)

        def boxes(spec):
            return drawing.boxes(self.cell, spec)

        plates, caps = boxes(kit.MET3), boxes(kit.CAPM)
        if len(plates) != 1 or len(caps) != 1:
            raise RuntimeError(f"{self.cell.name}: expected one met3 plate and one capm, "
                               f"found {len(plates)} and {len(caps)}")
        self.plate, self.capm = plates[0], caps[0]
        pads = [box for box in boxes(kit.MET4) if overlaps(box, self.capm)]
        strips = [box for box in boxes(kit.MET4) if not overlaps(box, self.capm)]
        if len(pads) != 1 or len(strips) != 1:
            raise RuntimeError(f"{self.cell.name}: expected one met4 pad on the top plate and one strip "
                               f"on the bottom plate, found {len(pads)} and {len(strips)}")
        self.pad, self.strip = pads[0], strips[0]


def check_unit(w, l):
    """A MiM unit's W and L within the generator's range and on the grid."""
    for name, value in (("W", w), ("L", l)):
        if not kit.positive_finite(value) or not UNIT - 1e-9 <= value <= LARGEST + 1e-9:
            raise ValueError(f"{name}={value} must lie from {UNIT:g} to {LARGEST:g} um, "
                             "the generator's range")
        if abs(kit.snap(value) - value) > 1e-9:
            raise ValueError(f"{name}={value} is off the {kit.GRID} um grid")


def via3(drawing, x, y, across=1, along=1):
    """A block of via3 cuts, across in x and along in y, with its met3 landing and met4 pad."""
    size = kit.VIA3_SIZE
    for column in range(across):
        for row in range(along):
            cut_x = x + (column - (across - 1) / 2) * VIA3_PITCH
            cut_y = y + (row - (along - 1) / 2) * VIA3_PITCH
            drawing.rect(kit.VIA3, Box.around(kit.snap(cut_x), kit.snap(cut_y), size, size))
    width, height = (across - 1) * VIA3_PITCH + size, (along - 1) * VIA3_PITCH + size
    drawing.rect(kit.MET3, Box.around(x, y, width + LANDING - size, height + LANDING - size))
    drawing.rect(kit.MET4, Box.around(x, y, width + 2 * kit.MET4_OVER_VIA3, height + 2 * kit.MET4_OVER_VIA3))


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


class Bank:
    """The grid drawn slot by slot, rows from the bottom, with every unit's plates on its nets."""

    def __init__(self, name, gds, rows, nets):
        self.drawing = Drawing(name)
        self.unit = MimCell(self.drawing, gds)
        self.rows, self.nets = rows, nets
        self.ring = rows[0].startswith("D") and set(rows[0]) == {"D"}
        plate = self.unit.plate

        # one channel above every row, tall enough for the busiest row's tracks and shields
        busiest = max(len(self.row_tracks(row)) for row in rows)
        channel = FIRST_TRACK_RISE + max(busiest - 1, 0) * TRACK_PITCH + CHANNEL_TOP
        self.pitch_x = plate.width + COLUMN_GAP
        self.pitch_y = plate.height + channel
        self.bottom_channel = 0.0 if self.ring else channel

        self.tracks = {}
        self.shields = []
        for row_index, row in enumerate(rows):
            for column, letter in enumerate(row):
                self.slot(row_index, column, letter)
        self.shield_tracks()
        self.join_plates()
        self.common_track()
        self.buses()

    def row_nets(self, row):
        return [self.letter_net(letter) for letter in dict.fromkeys(row) if letter != "D"]

    def row_tracks(self, row):
        """The row's plate nets from the bottom of its channel, a shield between every two of them."""
        tracks = []
        for net in self.row_nets(row):
            tracks += [self.nets["shield"], net] if tracks else [net]
        return tracks

    def letter_net(self, letter):
        return self.nets["fix"] if letter == "F" else self.nets[bit_net(int(letter))]

    def origin(self, row, column):
        """Where the unit's cell goes so that its plate's lower left sits on the slot."""
        plate = self.unit.plate
        return (column * self.pitch_x - plate.x0, self.bottom_channel + row * self.pitch_y - plate.y0)

    def placed(self, box, row, column):
        x, y = self.origin(row, column)
        return box.moved(x, y)

    def track_y(self, row, index):
        plate = self.placed(self.unit.plate, row, 0)
        return kit.snap(plate.y1 + FIRST_TRACK_RISE + index * TRACK_PITCH)

    def slot(self, row, column, letter):
        drawing = self.drawing
        x, y = self.origin(row, column)
        drawing.place(self.unit.cell, x, y)
        pad = self.placed(self.unit.pad, row, column)
        strip = self.placed(self.unit.strip, row, column)
        plate = self.placed(self.unit.plate, row, column)

        # a dummy's top plate is tied to its own bottom plate
        if letter == "D":
            y0, y1 = max(pad.y0, strip.y0), min(pad.y1, strip.y1)
            drawing.rect(kit.MET4, Box(pad.x1 - 0.1, y0, strip.x0 + 0.1, y1))
            return

        # top plate up a met4 stub, over to met3, up to its net's track in the channel above
        net = self.letter_net(letter)
        track = self.track_y(row, self.row_tracks(self.rows[row]).index(net))
        stub_x = kit.snap(pad.cx)
        landing = kit.snap(plate.y1 + LANDING_RISE)
        half = kit.MET4_WIDTH / 2 + 0.015
        drawing.rect(kit.MET4, Box(stub_x - half, pad.y1 - 0.1, stub_x + half, landing))
        self.via3(stub_x, landing)
        riser = LANDING / 2
        drawing.rect(kit.MET3, Box(stub_x - riser, landing, stub_x + riser, track))
        self.via3(stub_x, track)
        span = self.tracks.setdefault((row, net), [stub_x, stub_x])
        span[0], span[1] = min(span[0], stub_x), max(span[1], stub_x)

    def via3(self, x, y, across=1, along=1):
        via3(self.drawing, x, y, across, along)

    def shield_tracks(self):
        """(y, right end) of every shield track, each as long as the longest plate track of its row."""
        shield = self.nets["shield"]
        for row_index, row in enumerate(self.rows):
            ends = [x1 for (track_row, _), (_, x1) in self.tracks.items() if track_row == row_index]
            for index, net in enumerate(self.row_tracks(row)):
                if net == shield:
                    self.shields.append((self.track_y(row_index, index), max(ends)))

    def strap_x(self, column):
        strip = self.placed(self.unit.strip, 0, column)
        return kit.snap(strip.cx)

    def join_plates(self):
        """Bottom plates of neighbouring active units, and of neighbouring dummies, ring or inner, joined on met3."""
        drawing = self.drawing
        rows = self.rows
        for row_index, row in enumerate(rows):
            for column, letter in enumerate(row):
                here = self.placed(self.unit.plate, row_index, column)
                right = column + 1 < len(row) and self.same_plate(row_index, column, row_index, column + 1)
                up = row_index + 1 < len(rows) and self.same_plate(row_index, column, row_index + 1, column)
                if right:
                    drawing.rect(kit.MET3, Box(here.x1 - 0.1, here.cy - 0.5, here.x1 + COLUMN_GAP + 0.1,
                                               here.cy + 0.5))
                if up:
                    above = self.placed(self.unit.plate, row_index + 1, column)
                    x = self.strap_x(column)
                    drawing.rect(kit.MET3, Box(x - STRAP / 2, here.y1 - 0.1, x + STRAP / 2, above.y0 + 0.1))

        if self.ring:
            corner = self.placed(self.unit.plate, 0, 0)
            self.drawing.label(kit.MET3, self.nets["body"],
                               Box(corner.x1, corner.cy - 0.5, corner.x1 + COLUMN_GAP, corner.cy + 0.5))

    def is_ring(self, row, column):
        return self.ring and (row in (0, len(self.rows) - 1) or column in (0, len(self.rows[0]) - 1))

    def same_plate(self, row, column, other_row, other_column):
        """Two slots share a bottom plate net: both active units (com), or both dummies, ring or inner (vss)."""
        return (self.rows[row][column] == "D") == (self.rows[other_row][other_column] == "D")

    def core_rows(self):
        return [index for index, row in enumerate(self.rows) if not self.is_ring(index, 1)]

    def common_track(self):
        """The common plate leaves on a wide met4 track under the lowest core row, reached by a strap a column."""
        lowest = self.core_rows()[0]
        plate = self.placed(self.unit.plate, lowest, 0)
        y = kit.snap(plate.y0 - CHANNEL_TOP)
        columns = [column for column, letter in enumerate(self.rows[lowest]) if letter != "D"]
        for column in columns:
            x = self.strap_x(column)
            self.drawing.rect(kit.MET3, Box(x - STRAP / 2, y - VIA3_PITCH / 2, x + STRAP / 2, plate.y0 + 0.1))
            self.via3(x, y, 1, 2)
        self.common = (y, self.strap_x(columns[0]), self.strap_x(columns[-1]))



    def buses(self):
        """A met3 bus a net left of the array, a shield bus between every two, each track run out to its bus;
        labels on the buses, the shield's on the one nearest the array."""
        drawing = self.drawing
        shield = self.nets["shield"]
        shared = {self.nets["com"], self.nets.get("fix")}
        nets = [self.nets["com"]] + [net for key, net in self.nets.items() if key not in ("com", "body", "shield")]
        order = [nets[0]]
        for net in nets[1:]:
            order += [shield, net]
        runs = {net: [] for net in nets}
        for (row, net), (x0, x1) in self.tracks.items():
            runs[net].append((self.track_y(row, self.row_tracks(self.rows[row]).index(net)), x1))
        y, _, x1 = self.common
        runs[self.nets["com"]].append((y, x1))

        # bus centres from the array outwards, the shared ones wide
        widths = [WIDE if net in shared else STRAP for net in order]
        edge = self.placed(self.unit.plate, 0, 0).x0 - PLATE_CLEARANCE - 0.1
        xs = []
        for width in widths:
            xs.append(kit.snap(edge - width / 2))
            edge = xs[-1] - width / 2 - (BUS_PITCH - STRAP)

        spans = []
        for x, net, width in zip(xs, order, widths):
            if net == shield:
                continue
            ys = [y for y, _ in runs[net]]
            if not ys:
                raise RuntimeError(f"net {net} has no unit in the bank")
            for y, x_end in runs[net]:
                half = (WIDE if net == self.nets["com"] else kit.MET4_WIDTH) / 2
                drawing.rect(kit.MET4, Box(x - width / 2, y - half, x_end + 0.2, y + half))
                if net in shared:
                    self.via3(x, y, 2, 2 if net == self.nets["com"] else 1)
                else:
                    self.via3(x, y)
            low, high = min(ys) - 0.2, max(ys) + 0.2
            least = SHARED_LEADS * LEAD_SPACING if net in shared else BUS_LENGTH
            if high - low < least:
                low, high = (low + high - least) / 2, (low + high + least) / 2
            spans.append((low, high))
            if net in shared:
                # a pin at each of SHARED_LEADS heights, spread over the bus
                drawing.rect(kit.MET3, Box(x - width / 2, low, x + width / 2, high))
                step = (high - low) / SHARED_LEADS
                for index in range(SHARED_LEADS):
                    middle = kit.snap(low + (index + 0.5) * step)
                    drawing.label(kit.MET3, net, Box(x - width / 2, middle - 0.3, x + width / 2, middle + 0.3))
            else:
                drawing.label(kit.MET3, net, Box(x - width / 2, low, x + width / 2, high))

        # shield buses past every other bus, joined by a strap at each end and by the shield tracks
        half = kit.MET4_WIDTH / 2
        shield_xs = [x for x, net in zip(xs, order) if net == shield]
        low = min(low for low, _ in spans) - SHIELD_REACH
        high = max(high for _, high in spans) + SHIELD_REACH
        for index, x in enumerate(shield_xs):
            bus = Box(x - STRAP / 2, low, x + STRAP / 2, high)
            if index == 0:
                drawing.label(kit.MET3, shield, bus)
            else:
                drawing.rect(kit.MET3, bus)
        for y in (low + SHIELD_STRAP, high - SHIELD_STRAP):
            drawing.rect(kit.MET4, Box(shield_xs[-1] - 0.2, y - half, shield_xs[0] + 0.2, y + half))
            for x in shield_xs:
                self.via3(x, y)
        for y, x_end in self.shields:
            drawing.rect(kit.MET4, Box(shield_xs[-1] - 0.2, y - half, x_end + 0.2, y + half))
            for x in shield_xs:
                self.via3(x, y)
