"""The ring, dummy and pattern audit of a cell, read from its GDS alone and judged against its request record."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit, record as records
from .geometry import GeometryError, read_cell
from .guardring import ISOLATED
from .record import mirror_drain_keys

# a ring's contacts and metal may leave no stretch of the loop bare for longer than this
RING_GAP_LIMIT = kit.LICON_PITCH
CENTROID_LIMIT = 0.005
ROW_TOLERANCE = 0.01
SIZE_TOLERANCE = 0.001
RING_LAYERS = ("licon", "li", "mcon", "met1")

CONDUCTORS = {"poly": kit.POLY, "diff": kit.DIFF, "tap": kit.TAP, "licon": kit.LICON, "li": kit.LI,
              "mcon": kit.MCON, "met1": kit.MET1, "via1": kit.VIA1, "met2": kit.MET2,
              "via2": kit.VIA2, "met3": kit.MET3}
STACK = [("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
         ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3")]
LABELLED = {"li": kit.LI, "met1": kit.MET1, "met2": kit.MET2, "met3": kit.MET3}


class AuditError(ValueError):
    pass


@dataclass
class Verdict:
    audit: str
    problems: list = field(default_factory=list)
    summary: str = ""
    judged: bool = True

    @property
    def passed(self):
        return not self.problems

    def lines(self):
        if not self.judged:
            return [f"N/A   {self.audit:8} {self.summary}"]
        if self.passed:
            return [f"PASS  {self.audit:8} {self.summary}"]
        return [f"FAIL  {self.audit:8} {problem}" for problem in self.problems]


@dataclass
class Finger:
    gate: str
    ends: tuple
    x: float
    y: float
    w: float
    l: float


@dataclass
class Unit:
    """One kit device instance of the top cell, with the fingers found inside it."""
    model: str
    box: db.DBox
    fingers: list = field(default_factory=list)

    @property
    def cx(self):
        return self.box.center().x

    @property
    def cy(self):
        return self.box.center().y

    def nets(self):
        return {finger.gate for finger in self.fingers}, {end for finger in self.fingers for end in finger.ends}


class Extraction:
    """Nets of the flattened cell, named by the top cell's labels, and its MOS fingers by instance."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        self.regions = {name: self.flat(spec) for name, spec in CONDUCTORS.items()}
        gate = self.regions["diff"] & self.regions["poly"]
        self.regions["sd"] = self.regions["diff"] - self.regions["poly"]
        for name, region in self.regions.items():
            self.l2n.register(region, name)
        self.l2n.register(gate, "gate")

        texts = register_labels(self.l2n, layout, cell)

        extractor = db.DeviceExtractorMOS3Transistor("MOS")
        self.l2n.extract_devices(extractor, {"SD": self.regions["sd"], "G": gate, "P": self.regions["poly"]})
        for name in CONDUCTORS:
            self.l2n.connect(self.regions[name])
        self.l2n.connect(self.regions["sd"])
        for lower, upper in STACK:
            self.l2n.connect(self.regions[lower], self.regions[upper])
        for name, text in texts.items():
            self.l2n.connect(self.regions[name], text)
        self.l2n.extract_netlist()
        self.circuit = next(self.l2n.netlist().each_circuit_top_down())
        self.units = self.find_units()

    def flat(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def find_units(self):
        units = []
        for instance in self.cell.each_inst():
            name = instance.cell.name
            if name.startswith("sky130_fd_pr__"):
                units.append(Unit(name.rsplit("_", 1)[0], instance.dbbox()))
        for device in self.circuit.each_device():
            point = device.trans.disp
            x, y = point.x, point.y
            terminals = {definition.name: net_name(device.net_for_terminal(definition.id()))
                         for definition in device.device_class().terminal_definitions()}
            finger = Finger(terminals["G"], tuple(sorted((terminals["S"], terminals["D"]))), x, y,
                            device.parameter("W"), device.parameter("L"))
            owners = [unit for unit in units if unit.box.contains(db.DPoint(x, y))]
            if len(owners) != 1:
                raise AuditError(f"the gate at ({x:.3f}, {y:.3f}) lies in {len(owners)} device cells, not one")
            owners[0].fingers.append(finger)
        return units

    def net_at(self, region_name, point):
        """Name of the net on the named layer at a point in dbu."""
        return net_name(self.l2n.probe_net(self.regions[region_name], point))


def register_labels(l2n, layout, cell):
    """The top cell's labels on each labelled metal, registered with l2n; {layer name: texts}."""
    texts = {}
    for name, spec in LABELLED.items():
        index = layout.find_layer(*kit.LABEL[spec])
        texts[name] = db.Texts(cell.shapes(index)) if index is not None else db.Texts()
        l2n.register(texts[name], f"{name}.label")
    return texts


def net_name(net):
    if net is None:
        return "(none)"
    return net.name or net.expanded_name()


# ring

def ring(extraction, net):
    verdict = Verdict("ring")
    taps = extraction.regions["tap"].merged()
    pieces = list(taps.each())
    if not pieces:
        verdict.problems.append("the cell holds no tap, so it has no ring")
        return verdict
    if len(pieces) > 1:
        verdict.problems.append(f"the cell holds {len(pieces)} separate tap pieces, not one ring")
        return verdict
    loop = pieces[0]
    if loop.holes() != 1:
        verdict.problems.append(f"the ring is open: its tap is one piece with {loop.holes()} holes, not one")
        return verdict
    hull, hole = loop_boxes(loop)
    if hull is None:
        verdict.problems.append("the ring is not rectangular, and the audit reads rectangular rings only")
        return verdict

    for unit in units_outside(extraction, hole):
        verdict.problems.append(f"the device at ({unit.cx:.3f}, {unit.cy:.3f}) is not inside the ring")

    widest = 0.0
    for name, gap, where in loop_gaps(extraction, taps, hull, hole):
        widest = max(widest, gap)
        if gap > RING_GAP_LIMIT + 1e-6:
            verdict.problems.append(f"the ring's {name} leaves a gap of {gap:.3f} um {where}, "
                                    f"longer than one contact pitch ({RING_GAP_LIMIT} um)")

    tied = loop_net(extraction, hull, hole)
    if tied != net:
        verdict.problems.append(f"the ring is tied to {tied}, not {net}")
    verdict.summary = (f"one closed tap loop around {len(extraction.units)} devices, tied to {tied}, "
                       f"no bare stretch over {widest:.3f} um")
    return verdict


def loop_boxes(loop):
    """The outer and inner edges of a tap loop with one hole as boxes in dbu, or (None, None) unless both are boxes."""
    hull = db.Polygon(list(loop.each_point_hull()))
    hole = db.Polygon(list(loop.each_point_hole(0)))
    if not (hull.is_box() and hole.is_box()):
        return None, None
    return hull.bbox(), hole.bbox()


def units_outside(extraction, hole):
    hole_region = db.Region(hole)
    return [unit for unit in extraction.units
            if not (db.Region(unit.box.to_itype(extraction.layout.dbu)) - hole_region).is_empty()]


def loop_gaps(extraction, taps, outer, inner):
    """(layer, longest bare stretch in um, where) for each ring layer along one loop; licon counts on taps only."""
    found = []
    for name in RING_LAYERS:
        region = extraction.regions[name].merged()
        if name == "licon":
            region = region & taps
        gap, where = longest_gap(region, outer, inner, extraction.layout.dbu)
        found.append((name, gap, where))
    return found


def loop_net(extraction, outer, inner):
    """The net of a loop's tap, probed on its bottom side's centre line."""
    return extraction.net_at("tap", db.Point(outer.center().x, (outer.bottom + inner.bottom) // 2))


ISOLATED_LOOPS = ("inner p-tap", "outer n-tap")


def isolated_ring(extraction, body, well):
    """A p-tap loop on the body net inside an n-tap loop on the well net, deep n-well from the one to the other."""
    verdict = Verdict("ring")
    problems = verdict.problems
    taps = extraction.regions["tap"].merged()
    pieces = sorted(taps.each(), key=lambda piece: piece.bbox().area())
    if not pieces:
        problems.append("the cell holds no tap, so it has no ring")
        return verdict
    if len(pieces) != 2:
        problems.append(f"the cell holds {len(pieces)} separate tap piece(s), "
                        "not the two loops of an isolated p-well")
        return verdict
    loops = []
    for name, piece in zip(ISOLATED_LOOPS, pieces):
        if piece.holes() != 1:
            problems.append(f"the {name} ring is open: its tap is one piece with {piece.holes()} holes, not one")
            continue
        hull, hole = loop_boxes(piece)
        if hull is None:
            problems.append(f"the {name} ring is not rectangular, and the audit reads rectangular rings only")
            continue
        loops.append((name, db.Region(piece), hull, hole))
    if problems:
        return verdict
    (_, inner_tap, inner_hull, inner_hole), (_, outer_tap, outer_hull, outer_hole) = loops
    if not outer_hole.contains(inner_hull.p1) or not outer_hole.contains(inner_hull.p2):
        problems.append("the p-tap loop does not lie inside the n-tap loop's hole")
        return verdict

    for unit in units_outside(extraction, inner_hole):
        problems.append(f"the device at ({unit.cx:.3f}, {unit.cy:.3f}) is not inside the inner p-tap ring")

    widest = 0.0
    for (name, tap, hull, hole), net in zip(loops, (body, well)):
        for layer, gap, where in loop_gaps(extraction, tap, hull, hole):
            widest = max(widest, gap)
            if gap > RING_GAP_LIMIT + 1e-6:
                problems.append(f"the {name} ring's {layer} leaves a gap of {gap:.3f} um {where}, "
                                f"longer than one contact pitch ({RING_GAP_LIMIT} um)")
        tied = loop_net(extraction, hull, hole)
        if tied != net:
            problems.append(f"the {name} ring is tied to {tied}, not {net}")

    # the wells: n-well round the p-well, deep n-well under it with its edge beneath the n-well
    nwell = extraction.flat(kit.NWELL).merged()
    deep = extraction.flat(kit.DNWELL).merged()
    inside = db.Region(inner_hull)
    if not (outer_tap - nwell).is_empty():
        problems.append("the outer n-tap ring does not lie wholly in n-well")
    if not (inside & nwell).is_empty():
        problems.append("n-well reaches over the inner p-tap ring or its hole")
    if deep.is_empty():
        problems.append("the cell holds no deep n-well (64/18), so the p-well is not isolated")
    else:
        if not (inside - deep).is_empty():
            problems.append("the deep n-well leaves part of the inner p-tap ring or its hole uncovered")
        stray = deep.edges().outside_part(nwell)
        if not stray.is_empty():
            edge = min(stray.each(), key=lambda edge: (edge.bbox().left, edge.bbox().bottom))
            where = edge.bbox().center().to_dtype(extraction.layout.dbu)
            problems.append(f"the deep n-well's edge leaves the n-well ring, first at ({where.x:.3f}, {where.y:.3f}), "
                            "so it does not lie under the ring all round")
    count = len(extraction.units)
    verdict.summary = (f"a p-tap loop on {body} inside an n-tap loop on {well} with deep n-well under both, "
                       f"around {count} device{'' if count == 1 else 's'}, no bare stretch over {widest:.3f} um")
    return verdict


def device_ring(extraction, record, body):
    """A lone device drawn in a ring of its own kind is judged like a pair's; one with the generator's is not."""
    if "ring" not in record:
        return Verdict("ring", summary="a lone device keeps the generator's own ring, which is not audited",
                       judged=False)
    kind = record["ring"]
    if kind not in ("psub", "nwell"):
        raise AuditError(f"a lone device's ring is psub or nwell, not {kind!r}")
    return ring(extraction, body)


def ring_verdict(extraction, kind, body, well=None):
    """The ring audit that the record's ring kind asks for."""
    if kind == ISOLATED:
        return isolated_ring(extraction, body, well)
    return ring(extraction, body)


def longest_gap(region, outer, inner, dbu):
    """The longest stretch of the loop's centre line that region leaves bare, in um, and where it lies.

    Each side is read along its own centre line, which runs on through the corners, so a corner
    contact counts for both sides that meet there."""
    x0, x1 = (outer.left + inner.left) // 2, (outer.right + inner.right) // 2
    y0, y1 = (outer.bottom + inner.bottom) // 2, (outer.top + inner.top) // 2
    width, height = x1 - x0, y1 - y0
    sides = [
        ("on the bottom side", db.Box(outer.left, y0 - 1, outer.right, y0 + 1), True, x0, x1, 0, 1),
        ("on the right side", db.Box(x1 - 1, outer.bottom, x1 + 1, outer.top), False, y0, y1, width, 1),
        ("on the top side", db.Box(outer.left, y1 - 1, outer.right, y1 + 1), True, x0, x1,
         width + height, -1),
        ("on the left side", db.Box(x0 - 1, outer.bottom, x0 + 1, outer.top), False, y0, y1,
         2 * width + height, -1),
    ]
    perimeter = 2 * (width + height)
    covered = []
    for _, band, horizontal, low, high, offset, sense in sides:
        for piece in (region & db.Region(band)).each():
            box = piece.bbox()
            start, stop = (box.left, box.right) if horizontal else (box.bottom, box.top)
            start, stop = max(start, low), min(stop, high)
            if stop < start:
                continue
            if sense > 0:
                covered.append((offset + start - low, offset + stop - low))
            else:
                covered.append((offset + high - stop, offset + high - start))
    if not covered:
        return perimeter * dbu, "all round"

    covered.sort()
    gaps = []
    reach = covered[0][1]
    for start, stop in covered[1:]:
        if start > reach:
            gaps.append((start - reach, reach))
        reach = max(reach, stop)
    gaps.append((perimeter - reach + covered[0][0], reach))
    length, at = max(gaps)
    position = at % perimeter
    for name, _, horizontal, low, high, offset, sense in sides:
        span = width if horizontal else height
        if position < offset + span or name == sides[-1][0]:
            along = position - offset
            coordinate = low + along if sense > 0 else high - along
            return length * dbu, f"{name} from {'x' if horizontal else 'y'} = {coordinate * dbu:.3f} um"


# rows of units, classified by the net that tells them apart

@dataclass
class Reading:
    """What the GDS holds, row by row from the bottom, with each unit's letter."""
    rows: list
    letters: list
    reasons: dict


def namer(record):
    """How a unit's gate and source-drain nets name it: a pair by gate, a mirror by drain."""
    primitive = record["primitive"]
    if primitive in ("dev", "switch"):
        nets = record.get("nets", {})
        gate, ends = nets.get("g", "g"), {nets.get("d", "d"), nets.get("s", "s")}
        return lambda found_gates, found_ends: "A" if (found_gates, found_ends) == ({gate}, ends) else None
    nets = record["nets"]
    if primitive == "pair":
        gate = {"A": nets["ga"], "B": nets["gb"]}
        drain = {"A": nets["da"], "B": nets["db"]}

        # a unit whose drain is not its own side's is wired wrong, whatever its gate says;
        # a load pair has one gate net, and its drain alone then names the side
        def by_gate_net(gates, ends):
            if len(gates) != 1:
                return None
            for letter in "AB":
                if gates == {gate[letter]} and ends == {nets["s"], drain[letter]}:
                    return letter
            return None
        return by_gate_net
    drains = mirror_drain_keys(record["ratio"])
    by_drain = {nets[key]: letter for letter, key in drains.items()}

    def by_drain_net(gates, ends):
        drain = ends - {nets["s"]}
        if gates != {nets["ref"]} or len(drain) != 1:
            return None
        return by_drain.get(next(iter(drain)))
    return by_drain_net


def classify(extraction, record, body):
    """The units in rows from the bottom, left to right, each named by its nets; D is a dummy."""
    name = namer(record)
    rows = []
    for unit in sorted(extraction.units, key=lambda unit: unit.cy):
        if rows and abs(rows[-1][0].cy - unit.cy) <= ROW_TOLERANCE:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    rows = [sorted(row, key=lambda unit: unit.cx) for row in rows]
    letters, reasons = [], {}
    for row in rows:
        text = ""
        for unit in row:
            gates, ends = unit.nets()
            if not unit.fingers:
                letter = None
            elif gates | ends == {body}:
                letter = "D"
            else:
                letter = name(gates, ends)
            reasons[id(unit)] = (f"gate on {', '.join(sorted(gates)) or '(none)'}, "
                                 f"source and drain on {', '.join(sorted(ends)) or '(none)'}")
            text += letter or "?"
        letters.append(text)
    return Reading(rows, letters, reasons)


def end_dummies(text):
    left = len(text) - len(text.lstrip("D"))
    right = len(text) - len(text.rstrip("D"))
    if left == len(text):
        return left, 0
    return left, right


def dummy(reading, record):
    verdict = Verdict("dummy")
    wanted = record["dummies"]
    body = record["nets"]["body"]
    rows = record["pattern"].count("/") + 1
    if len(reading.letters) != rows:
        verdict.problems.append(f"the GDS holds {len(reading.letters)} row(s) of units, not {rows}")
    for index, text in enumerate(reading.letters):
        left, right = end_dummies(text)
        for side, found in (("left", left), ("right", right)):
            if found < wanted:
                verdict.problems.append(f"a dummy is missing at row {index}'s {side} end: "
                                        f"{found} of {wanted} found tied to {body}")
            elif found > wanted:
                verdict.problems.append(f"row {index}'s {side} end holds {found} dummies, {wanted} requested")
    verdict.summary = f"{wanted} at each end of {len(reading.letters)} row(s), tied to {body}"
    return verdict


def pattern(extraction, reading, record):
    verdict = Verdict("pattern")
    wanted = record["pattern"].split("/")
    inner = []
    for text in reading.letters:
        left, right = end_dummies(text)
        inner.append(text[left:len(text) - right])
    found = "/".join(inner)
    if found != record["pattern"]:
        verdict.problems.append(f"the GDS holds the units as {found}, not {record['pattern']}")
        for row, text in zip(reading.rows, reading.letters):
            for unit, letter in zip(row, text):
                if letter == "?":
                    verdict.problems.append(f"the unit at ({unit.cx:.3f}, {unit.cy:.3f}) is none of the "
                                            f"requested units ({reading.reasons[id(unit)]})")
    if len(wanted) != len(reading.letters):
        verdict.problems.append(f"the GDS holds {len(reading.letters)} row(s), not {len(wanted)}")

    model = kit.mos(record["device"]).model
    for unit in extraction.units:
        sizes = {(round(finger.w, 3), round(finger.l, 3)) for finger in unit.fingers}
        if unit.model != model or len(unit.fingers) != record["nf"] or \
                any(abs(w - record["w"]) > SIZE_TOLERANCE or abs(l - record["l"]) > SIZE_TOLERANCE
                    for w, l in sizes):
            verdict.problems.append(
                f"the unit at ({unit.cx:.3f}, {unit.cy:.3f}) is {unit.model} with {len(unit.fingers)} "
                f"finger(s) of W/L {sorted(sizes)}, not {model} with {record['nf']} of "
                f"{record['w']:g}/{record['l']:g}")

    summary = f"{found}"
    if record["centroid"]:
        spread, names = centroid_spread(centroids(reading))
        summary += f", centroids {spread * 1000:.1f} nm apart"
        if spread > CENTROID_LIMIT + 1e-9:
            verdict.problems.append(f"the centroids of {names[0]} and {names[1]} are {spread * 1000:.1f} nm "
                                    f"apart, more than {CENTROID_LIMIT * 1000:g} nm")
    verdict.summary = summary
    return verdict


def centroids(reading):
    """{letter: (x, y)} of every requested unit's gates, weighted by gate area."""
    sums = {}
    for row, text in zip(reading.rows, reading.letters):
        for unit, letter in zip(row, text):
            if letter in "D?":
                continue
            for finger in unit.fingers:
                area = finger.w * finger.l
                total = sums.setdefault(letter, [0.0, 0.0, 0.0])
                total[0] += area * finger.x
                total[1] += area * finger.y
                total[2] += area
    return {letter: (x / area, y / area) for letter, (x, y, area) in sums.items()}


def centroid_spread(points):
    """The greatest distance between two of the centroids, and which two."""
    worst, names = 0.0, ("", "")
    letters = sorted(points)
    for index, first in enumerate(letters):
        for second in letters[index + 1:]:
            (x0, y0), (x1, y1) = points[first], points[second]
            distance = ((x1 - x0) ** 2 + (y1 - y0) ** 2) ** 0.5
            if distance > worst:
                worst, names = distance, (first, second)
    return worst, names


# the whole audit

def audit(folder):
    """Verdicts of ring, dummy and pattern for the cell in folder (folder/CELL.gds and CELL.json)."""
    folder = Path(folder)
    name = folder.name
    record = records.read(folder / f"{name}.json")
    if record["cell"] != name:
        raise AuditError(f"the record in {folder} names the cell {record['cell']}, not {name}")
    layout, cell = read_cell(folder / f"{name}.gds", name)
    return audit_record(layout, cell, record)


def audit_record(layout, cell, record):
    """Verdicts for one cell of a layout against its record; a block's placed cells are each judged in place."""
    primitive = record["primitive"]
    if primitive == "block":
        from .audit_block import audit_block
        return audit_block(layout, cell, record)
    if primitive == "mim":
        from .audit_block import audit_mim
        return audit_mim(layout, cell, record)

    # a bank and a string hold no MOS, and each is read by its own module
    if primitive == "caparray":
        from .audit_bank import audit_bank
        return audit_bank(layout, cell, record)
    if primitive == "resarray":
        from .audit_string import audit_string
        return audit_string(layout, cell, record)

    extraction = Extraction(layout, cell)
    if primitive == "guardring":
        return [ring_verdict(extraction, record["kind"], record["net"], record.get("well")),
                Verdict("dummy", summary="a ring alone holds no units", judged=False),
                Verdict("pattern", summary="a ring alone holds no units", judged=False)]
    if primitive == "switch":
        nets = record["nets"]
        reading = classify(extraction, record, nets["body"])
        return [ring_verdict(extraction, record["ring"], nets["body"], nets["well"]),
                Verdict("dummy", summary="a switch has no dummies", judged=False),
                pattern(extraction, reading, dict(record, pattern="A", centroid=False))]
    if primitive == "dev":
        body = record.get("nets", {}).get("b", "b")
        reading = classify(extraction, record, body)
        return [device_ring(extraction, record, body),
                Verdict("dummy", summary="a lone device has no dummies", judged=False),
                pattern(extraction, reading, dict(record, pattern="A", centroid=False))]

    nets = record["nets"]
    reading = classify(extraction, record, nets["body"])
    return [ring_verdict(extraction, record["ring"], nets["body"], nets.get("well")), dummy(reading, record),
            pattern(extraction, reading, record)]


__all__ = ["audit", "audit_record", "AuditError", "GeometryError", "Verdict"]
