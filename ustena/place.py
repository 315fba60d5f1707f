"""A block of placed primitives in two columns, wired through one channel of met3 columns between them.

Each primitive is drawn with its own role names and copied in as a subcell whose labels are renamed to the
block's nets. Every labelled port of a placed cell is carried on met2 from its end nearest the channel, over the
cell's ring, to its net's met3 column; a port whose way is blocked inside its cell leaves from its far end and
comes round under the cell. Rows stack upwards, and the right cell of a row is raised until no two leads at
the same height meet in the channel."""

import shutil
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit, record as records
from .device import overlaps
from .layout import Box, Drawing
from .route import Route

# between a cell and the channel, kept wide enough that a MiM plate stays 1.2 um from the columns
CELL_GAP = 1.6
ROW_GAP = 2.4
COLUMN_MARGIN = 0.6
COLUMN_END = 0.4
VIA1_PAD_WIDTH = kit.VIA1_SIZE + 2 * kit.MET1_OVER_VIA1
VIA1_PAD_HEIGHT = kit.MET1_STUB
LEAD_CLEARANCE = kit.MET2_WIDTH / 2 + kit.MET2_SPACE
LEAD_PITCH = kit.MET2_PITCH
# detours: out past the cell's far side on met3, then under the cell on met2
DETOUR_OUT = 0.8
DETOUR_LANE = 0.8
RAISE_STEP = 0.5
RAISE_LIMIT = 200
LABELLED = (kit.MET1, kit.MET2, kit.MET3)


class PlaceError(RuntimeError):
    pass


@dataclass
class Port:
    role: str
    net: str
    layer: tuple
    box: Box


@dataclass
class Lead:
    """One port's way to the channel, in block microns once the cell is placed: met2 from start at y.

    A met1 port takes a via1 at via_x first, a met3 bus a via2 at start. A detour runs on met2 from far at port_y
    out to out, then on met3 down to y, the lane under the cell, where the met2 to the channel starts."""
    net: str
    y: float
    start: float
    via_x: float = None
    far: float = None
    port_y: float = None
    bus: bool = False

    @property
    def detour(self):
        return self.far is not None

    def moved(self, dx, dy):
        shift = (lambda value: None if value is None else kit.snap(value + dx))
        return Lead(self.net, kit.snap(self.y + dy), kit.snap(self.start + dx), shift(self.via_x), shift(self.far),
                    None if self.port_y is None else kit.snap(self.port_y + dy), self.bus)


@dataclass
class Placed:
    name: str
    request: object
    nets: dict
    cell: str = ""
    bbox: Box = None
    ports: list = field(default_factory=list)
    record: dict = None
    x: float = 0.0
    y: float = 0.0
    index: int = None
    # leads in the cell's own microns, by side, found once
    found: dict = field(default_factory=dict)


def mapped_nets(placed, record):
    """The record's nets with each of the primitive's own names replaced by the block's net; every one must be given."""
    nets = {}
    for role, name in record["nets"].items():
        if name not in placed.nets:
            raise PlaceError(f"{placed.name}: the block gives no net for {name} ({role})")
        nets[role] = placed.nets[name]
    unused = sorted(set(placed.nets) - set(record["nets"].values()))
    if unused:
        raise PlaceError(f"{placed.name}: the primitive has no net {', '.join(unused)}")
    return nets


def copy_in(layout, drawing, cell_name, roles, nets):
    """Copy the drawing's top cell into layout as cell_name with its ports; labels are renamed to the block's nets.

    roles maps each label of the drawing to its role in the record, nets each label to the block's net."""
    cell = layout.create_cell(cell_name)
    cell.copy_tree(drawing.top)
    ports = []
    for spec in LABELLED:
        label_index = layout.find_layer(*kit.LABEL[spec])
        pin_index = layout.find_layer(*kit.PIN[spec])
        if label_index is None:
            continue
        pins = [Box.of(shape.dbbox()) for shape in cell.shapes(pin_index).each()] if pin_index is not None else []
        for shape in list(cell.shapes(label_index).each()):
            if not shape.is_text():
                continue
            text = shape.text
            if text.string not in nets or text.string not in roles:
                raise PlaceError(f"{cell_name}: the label {text.string} has no net in the block")
            x, y = text.trans.disp.x * layout.dbu, text.trans.disp.y * layout.dbu
            under = [box for box in pins if box.x0 - 1e-6 <= x <= box.x1 + 1e-6 and box.y0 - 1e-6 <= y <= box.y1 + 1e-6]
            if len(under) != 1:
                raise PlaceError(f"{cell_name}: the label {text.string} lies on {len(under)} pin boxes, not one")
            ports.append(Port(roles[text.string], nets[text.string], spec, under[0]))
            text.string = nets[text.string]
            shape.text = text
    return cell, ports


def flat_boxes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return [Box.of(item.shape().dbbox().transformed(item.dtrans()))
            for item in cell.begin_shapes_rec(index).each()]


class Block:
    """Rows of (left cell, right cell) with the channel between; nets lists the channel's columns in order,
    None leaving a column's place empty. With stacked, each column stacks its own cells, and a right cell is
    raised until its leads meet none of the left column's, so that a tall cell stands beside several rows.

    The nets in centred are labelled on their column alone, whose label sits at its middle: an extraction with
    resistance takes one of a net's labels as its port, and a lead's label would put the port at a cell's edge."""

    def __init__(self, name, rows, nets, twins=(), stacked=False, centred=()):
        self.name = name
        self.centred = set(centred)
        self.rows = rows
        self.stacked = stacked
        self.nets = list(nets)
        self.twins = list(twins)
        self.spans = {}
        named = [net for net in self.nets if net is not None]
        if len(set(named)) != len(named):
            raise PlaceError("a net is named twice in the channel")
        if self.centred - set(named):
            raise PlaceError(f"the centred nets {', '.join(sorted(self.centred - set(named)))} have no column")
        self.drawing = Drawing(name)
        self.layout = self.drawing.layout
        self.channel_x0 = 0.0
        self.channel_x1 = 2 * COLUMN_MARGIN + (len(self.nets) - 1) * kit.MET3_PITCH

    def column_x(self, net):
        if net is None or net not in self.nets:
            raise PlaceError(f"the net {net} has no column in the channel")
        return kit.snap(self.channel_x0 + COLUMN_MARGIN + self.nets.index(net) * kit.MET3_PITCH)

    def draw(self, scratch):
        """Draw, place and wire every cell; returns the block's record."""
        for row in self.rows:
            for placed in row:
                if placed is not None:
                    self.prepare(placed, scratch)
        self.place_rows()
        self.wire()
        return {"primitive": "block", "cell": self.name, "format": records.FORMAT,
                "placements": [{"name": placed.name, "cell": placed.cell, "x": placed.x, "y": placed.y,
                                "record": placed.record}
                               for row in self.rows for placed in row if placed is not None]}

    def prepare(self, placed, scratch):
        placed.cell = f"{self.name}_{placed.name}"
        kit.check_name(placed.cell)
        record = dict(placed.request.record(placed.cell), format=records.FORMAT)
        # a lone device's record names no nets, and its labels are d, g, s and b
        record.setdefault("nets", {name: name for name in "dgsb"})
        roles = {name: role for role, name in record["nets"].items()}
        record["nets"] = mapped_nets(placed, record)
        placed.record = record
        drawing = placed.request.draw(placed.cell, Path(scratch) / placed.name)
        cell, placed.ports = copy_in(self.layout, drawing, placed.cell, roles, placed.nets)
        if cell.name != placed.cell:
            raise PlaceError(f"the block already holds a cell named {placed.cell}")
        placed.bbox = Box.of(cell.dbbox())
        placed.index = cell.cell_index()

    def place_rows(self):
        if self.stacked:
            self.place_columns()
            return
        y = 0.0
        for row in self.rows:
            left, right = (list(row) + [None, None])[:2]
            top = y
            if left is not None:
                left.x = kit.snap(self.channel_x0 - CELL_GAP - left.bbox.x1)
                left.y = kit.snap(y - left.bbox.y0 + DETOUR_LANE + LEAD_PITCH)
                top = max(top, left.y + left.bbox.y1)
            if right is not None:
                right.x = kit.snap(self.channel_x1 + CELL_GAP - right.bbox.x0)
                base = kit.snap(y - right.bbox.y0 + DETOUR_LANE + LEAD_PITCH)
                for step in range(RAISE_LIMIT):
                    right.y = kit.snap(base + step * RAISE_STEP)
                    if left is None or not self.meet(left, right):
                        break
                else:
                    raise PlaceError(f"no height for {right.name} keeps its leads off {left.name}'s")
                top = max(top, right.y + right.bbox.y1)
            y = top + ROW_GAP

    def place_columns(self):
        lefts = [row[0] for row in self.rows if row and row[0] is not None]
        rights = [row[1] for row in self.rows if len(row) > 1 and row[1] is not None]
        y = 0.0
        for left in lefts:
            left.x = kit.snap(self.channel_x0 - CELL_GAP - left.bbox.x1)
            left.y = kit.snap(y - left.bbox.y0 + DETOUR_LANE + LEAD_PITCH)
            y = left.y + left.bbox.y1 + ROW_GAP
        y = 0.0
        for right in rights:
            right.x = kit.snap(self.channel_x1 + CELL_GAP - right.bbox.x0)
            base = kit.snap(y - right.bbox.y0 + DETOUR_LANE + LEAD_PITCH)
            for step in range(RAISE_LIMIT):
                right.y = kit.snap(base + step * RAISE_STEP)
                if not any(self.meet(left, right) for left in lefts):
                    break
            else:
                raise PlaceError(f"no height for {right.name} keeps its leads off the left column's")
            y = right.y + right.bbox.y1 + ROW_GAP

    def leads(self, placed, side):
        """Leads of a placed cell on the given side of the channel, in block microns."""
        if side not in placed.found:
            placed.found[side] = self.cell_leads(placed, side)
        return [lead.moved(placed.x, placed.y) for lead in placed.found[side]]

    def cell_leads(self, placed, side):
        toward = 1 if side == "left" else -1
        cell = self.layout.cell(placed.index)
        shapes = {spec: flat_boxes(self.layout, cell, spec) for spec in (kit.MET1, kit.MET2)}
        # a lone device's body is b, every other primitive's is body
        body_role = "b" if placed.record["primitive"] == "dev" else "body"
        found, bodies = [], []
        # a met3 column inside a cell joins that net's met2 tracks, which the leads take instead
        reached = {port.role for port in placed.ports if port.layer != kit.MET3}
        for port in placed.ports:
            if port.layer == kit.MET3 and port.role in reached:
                continue
            if port.role == body_role:
                bodies.append(port)
            else:
                found.append(self.lead(placed, port, toward, shapes, found))
        for port in bodies:
            try:
                found.append(self.lead(placed, port, toward, shapes, found, detour=False))
                break
            except PlaceError:
                continue
        else:
            if bodies:
                raise PlaceError(f"{placed.name}: no body port reaches the channel")
        lanes = [lead for lead in found if lead.detour]
        for index, lead in enumerate(lanes):
            lead.y = placed.bbox.y0 - DETOUR_LANE - index * LEAD_PITCH
        return found

    def lead(self, placed, port, toward, shapes, taken, detour=True):
        box, bbox = port.box, placed.bbox
        edge = bbox.x1 if toward > 0 else bbox.x0
        if port.layer == kit.MET3:
            return self.bus_lead(placed, port, edge, shapes, taken)
        met1 = port.layer == kit.MET1
        near = self.met1_end(box, toward) if met1 else (box.x1 if toward > 0 else box.x0)
        for y in self.heights(box, met1):
            if self.free(shapes, box, y, near, edge, met1, taken):
                return Lead(port.net, kit.snap(y), near, via_x=near if met1 else None)
        if not detour:
            raise PlaceError(f"{placed.name}: the port {port.net} is blocked")
        far_edge = bbox.x0 if toward > 0 else bbox.x1
        far = self.met1_end(box, -toward) if met1 else (box.x0 if toward > 0 else box.x1)
        for y in self.heights(box, met1):
            if self.free(shapes, box, y, far, far_edge, met1, []):
                out = far_edge - toward * DETOUR_OUT
                return Lead(port.net, y, out, via_x=far if met1 else None, far=far, port_y=kit.snap(y))
        raise PlaceError(f"{placed.name}: the port {port.net} is blocked on both sides")

    def bus_lead(self, placed, port, edge, shapes, taken):
        """A met3 port (a bank's vertical buses) left through a via2 anywhere along it."""
        box = port.box
        # a short link between two plates is left from its middle
        reach = max(box.height / 2 - kit.MET3_WIDTH / 2, 0.0) if box.height > box.width else 0.0
        steps = int(reach / 0.05)
        shifts = [0.0] + [sign * step * 0.05 for step in range(1, steps + 1) for sign in (1, -1)]
        x = kit.snap(box.cx)
        for shift in shifts:
            y = box.cy + shift
            if self.free(shapes, box, y, x, edge, False, taken):
                return Lead(port.net, kit.snap(y), x, bus=True)
        raise PlaceError(f"{placed.name}: the bus {port.net} has no free height to leave from")

    def heights(self, box, met1):
        """Where a lead may leave the port: a track's own line, or a met1 port's via1 moved up or down a little."""
        if not met1:
            return [box.cy]
        reach = box.height / 2 + VIA1_PAD_HEIGHT / 2 - 0.1
        shifts = [0.0] + [sign * step * 0.05 for step in range(1, 7) for sign in (1, -1)]
        return [box.cy + shift for shift in shifts if abs(shift) <= reach + 1e-9]

    def free(self, shapes, own, y, start, edge, met1, taken):
        if self.blocked(shapes[kit.MET2], own, y, start, edge):
            return False
        if met1:
            pad = Box.around(start, y, VIA1_PAD_WIDTH, VIA1_PAD_HEIGHT).grown(kit.MET1_SPACE - 0.005)
            if any(overlaps(shape, pad) and not overlaps(shape, own) for shape in shapes[kit.MET1]):
                return False
        return all(abs(lead.y - y) >= LEAD_PITCH - 1e-6 or lead.detour for lead in taken)

    def met1_end(self, box, toward):
        inset = kit.VIA1_SIZE / 2 + kit.MET1_OVER_VIA1
        return box.x1 - inset if toward > 0 else box.x0 + inset

    def blocked(self, shapes, own, y, start, edge):
        corridor = Box(min(start, edge) + 0.005, y - LEAD_CLEARANCE, max(start, edge) - 0.005, y + LEAD_CLEARANCE)
        for shape in shapes:
            inside_own = own.x0 - 1e-6 <= shape.x0 and shape.x1 <= own.x1 + 1e-6 and \
                own.y0 - 1e-6 <= shape.y0 and shape.y1 <= own.y1 + 1e-6
            if not inside_own and overlaps(shape, corridor):
                return True
        return False

    def meet(self, left, right):
        """True when a lead of the left cell and one of the right cell come within a pitch in the channel."""
        for a in self.leads(left, "left"):
            for b in self.leads(right, "right"):
                if abs(a.y - b.y) >= LEAD_PITCH - 1e-6:
                    continue
                if self.column_x(a.net) + kit.MET3_PITCH / 2 > self.column_x(b.net) - kit.MET3_PITCH / 2:
                    return True
        return False

    def wire(self):
        drawing = self.drawing
        route = Route(drawing)
        spans = {}
        count = 0
        for row in self.rows:
            for side, placed in zip(("left", "right"), row):
                if placed is None:
                    continue
                drawing.place(self.layout.cell(placed.index), placed.x, placed.y)
                for lead in self.leads(placed, side):
                    column = self.column_x(lead.net)
                    if lead.via_x is not None:
                        drawing.via1(lead.via_x, lead.port_y if lead.detour else lead.y)
                    if lead.bus:
                        drawing.via2(lead.start, lead.y)
                    if lead.detour:
                        self.draw_detour(lead)
                    route.horizontal(f"lead{count}.{lead.net}", lead.net, lead.y,
                                     min(lead.start, column), max(lead.start, column),
                                     labelled=lead.net not in self.centred)
                    count += 1
                    low, high = spans.get(lead.net, (lead.y, lead.y))
                    spans[lead.net] = (min(low, lead.y), max(high, lead.y))
        for net in filter(None, self.nets):
            if net not in spans:
                raise PlaceError(f"the channel's net {net} reaches no port")

        # twin columns run the same length, so each sees the same crossings
        for first, second in self.twins:
            low = min(spans[first][0], spans[second][0])
            high = max(spans[first][1], spans[second][1])
            spans[first] = spans[second] = (low, high)
        self.spans = spans
        for net in filter(None, self.nets):
            low, high = spans[net]
            # long enough for met3's least area when a single lead reaches the column
            route.vertical(f"column.{net}", net, self.column_x(net), low - COLUMN_END, high + COLUMN_END)
        route.finish()

    def draw_detour(self, lead):
        """From the port's far end out past the cell on met2, down on met3 to the lane under the cell."""
        drawing = self.drawing
        out, top = lead.start, lead.port_y
        half = kit.MET2_WIDTH / 2
        drawing.rect(kit.MET2, Box(min(out, lead.far), top - half, max(out, lead.far), top + half))
        drawing.via2(out, top)
        drawing.via2(out, lead.y)
        half3 = kit.MET3_WIDTH / 2
        drawing.rect(kit.MET3, Box(out - half3, lead.y - half3, out + half3, top + half3))


def build(block, outdir):
    """Draw the block into outdir/NAME/NAME.gds with its record NAME.json; a drawing that fails writes nothing."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".ustena-", dir=outdir))
    try:
        record = block.draw(scratch)
        target = outdir / block.name
        target.mkdir(exist_ok=True)
        block.drawing.write(target / f"{block.name}.gds")
        records.write(record, target / f"{block.name}.json")
        return target
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
