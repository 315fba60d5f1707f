"""The dummy and pattern audit of a capacitor bank, read from its GDS: units told apart by their top plate's net."""

from dataclasses import dataclass

import klayout.db as db

from . import kit
from .audit import CENTROID_LIMIT, SIZE_TOLERANCE, AuditError, Verdict, net_name

UNIT_PREFIX = "sky130_fd_pr__cap_mim_m3_1"
# units whose centres lie this close share a row or a column of the grid
GRID_TOLERANCE = 0.05
MISSING = "-"
UNKNOWN = "?"


@dataclass
class MimUnit:
    box: db.DBox
    top: str
    bottom: str
    capm: list

    @property
    def cx(self):
        return self.box.center().x

    @property
    def cy(self):
        return self.box.center().y


class BankExtraction:
    """Nets of the flattened bank, named by the top cell's labels; a via3 over capm lands on the top plate."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        capm = self.flat(kit.CAPM)
        met3, via3, met4 = self.flat(kit.MET3), self.flat(kit.VIA3), self.flat(kit.MET4)
        self.regions = {"capm": capm, "met3": met3, "met4": met4,
                        "via3_top": via3 & capm, "via3": via3 - capm}
        for name, region in self.regions.items():
            self.l2n.register(region, name)
        for name in self.regions:
            self.l2n.connect(self.regions[name])
        self.l2n.connect(self.regions["capm"], self.regions["via3_top"])
        self.l2n.connect(self.regions["via3_top"], self.regions["met4"])
        self.l2n.connect(self.regions["met3"], self.regions["via3"])
        self.l2n.connect(self.regions["via3"], self.regions["met4"])
        for name, spec in (("met3", kit.MET3), ("met4", kit.MET4)):
            index = layout.find_layer(*kit.LABEL[spec])
            texts = db.Texts(cell.shapes(index)) if index is not None else db.Texts()
            self.l2n.register(texts, f"{name}.label")
            self.l2n.connect(self.regions[name], texts)
        self.l2n.extract_netlist()
        self.units = self.find_units()

    def flat(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def net_at(self, name, point):
        return net_name(self.l2n.probe_net(self.regions[name], point))

    def find_units(self):
        units = []
        capm = self.regions["capm"].merged()
        for instance in self.cell.each_inst():
            if not instance.cell.name.startswith(UNIT_PREFIX):
                continue
            box = instance.bbox()
            inside = [polygon for polygon in capm.each() if box.contains(polygon.bbox().center())]
            if len(inside) != 1:
                raise AuditError(f"the MiM unit at {instance.dbbox().center()} holds {len(inside)} capm "
                                 "pieces, not one")
            centre = inside[0].bbox().center()
            units.append(MimUnit(instance.dbbox(), self.net_at("capm", centre), self.net_at("met3", centre),
                                 inside))
        total = sum(1 for _ in capm.each())
        if total != len(units):
            raise AuditError(f"the cell holds {total} capm pieces but {len(units)} MiM units")
        return units


def clusters(values):
    """Sorted centres of groups of values lying within GRID_TOLERANCE of each other."""
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] <= GRID_TOLERANCE:
            groups[-1].append(value)
        else:
            groups.append([value])
    return [sum(group) / len(group) for group in groups]


@dataclass
class Grid:
    """The bank read as rows from the bottom: a letter a slot, '-' where no unit stands."""
    rows: list
    units: dict
    xs: list
    ys: list

    def text(self):
        return "/".join(self.rows)


def letter_of(unit, nets, dummy):
    """A bit's digit or F for a unit whose bottom plate is the common plate, D for one wholly on the dummy net."""
    if unit.top == dummy and unit.bottom == dummy:
        return "D"
    if unit.bottom != nets["com"]:
        return UNKNOWN
    names = {net: ("F" if key == "fix" else key[1:]) for key, net in nets.items()
             if key == "fix" or (key.startswith("b") and key[1:].isdigit())}
    return names.get(unit.top, UNKNOWN)


def read_grid(extraction, record):
    units = extraction.units
    if not units:
        raise AuditError("the cell holds no MiM unit")
    xs, ys = clusters([unit.cx for unit in units]), clusters([unit.cy for unit in units])
    slots = {}
    for unit in units:
        column = min(range(len(xs)), key=lambda index: abs(xs[index] - unit.cx))
        row = min(range(len(ys)), key=lambda index: abs(ys[index] - unit.cy))
        if (row, column) in slots:
            raise AuditError(f"two MiM units share the slot at ({xs[column]:.3f}, {ys[row]:.3f})")
        slots[(row, column)] = unit
    nets, dummy = record["nets"], record["nets"]["body"]
    rows = []
    for row in range(len(ys)):
        rows.append("".join(letter_of(slots[(row, column)], nets, dummy) if (row, column) in slots else MISSING
                            for column in range(len(xs))))
    return Grid(rows, slots, xs, ys)


def is_ring(rows, row, column, dummies):
    return bool(dummies) and (row in (0, len(rows) - 1) or column in (0, len(rows[0]) - 1))


def core_of(rows, dummies):
    if not dummies:
        return list(rows)
    return [row[1:-1] for row in rows[1:-1]]


def rule_problems(pattern, bits, fixed, dummies):
    """Where a bank's slot string breaks the bank's rules: weights, odd core, bit 0 centred, point symmetry."""
    problems = []
    rows = pattern.split("/")
    if dummies and (len(rows) < 3 or len(rows[0]) < 3):
        return [f"the bank's grid {pattern!r} has no room for a dummy ring"]
    core = core_of(rows, dummies)
    height, width = len(core), len(core[0])
    if height % 2 == 0 or width % 2 == 0:
        problems.append(f"the core is {height} x {width} slots, and both must be odd for a centre slot")
    else:
        centre = core[height // 2][width // 2]
        if centre != "0":
            problems.append(f"the core's centre slot holds {centre}, not bit 0")
    letters = "".join(core)
    for bit in range(bits):
        found = letters.count(str(bit))
        if found != 2 ** bit:
            problems.append(f"bit {bit} holds {found} units, not {2 ** bit}")
    if letters.count("F") != fixed:
        problems.append(f"the fixed part holds {letters.count('F')} units, not {fixed}")
    for row in range(height):
        for column in range(width):
            mirror = core[height - 1 - row][width - 1 - column]
            if core[row][column] != mirror and (row, column) < (height - 1 - row, width - 1 - column):
                problems.append(f"the core's slots at row {row}, column {column} ({core[row][column]}) and "
                                f"its reflection ({mirror}) differ, so the bank is not point-symmetric")
    return problems


def dummy(grid, record):
    """Every ring slot, and every core slot the record gives a D, must hold a unit with both plates on the dummy net."""
    verdict = Verdict("dummy")
    wanted = record["pattern"].split("/")
    dummies = record["dummies"]
    inner = {(row, column) for row, text in enumerate(wanted) for column, letter in enumerate(text)
             if letter == "D" and not is_ring(wanted, row, column, dummies)}
    if not dummies and not inner:
        verdict.judged = False
        verdict.summary = "the bank was asked for no dummy ring and has no spare slot"
        return verdict
    if (len(grid.rows), len(grid.rows[0])) != (len(wanted), len(wanted[0])):
        verdict.problems.append(f"a dummy is missing: the GDS holds a grid of {len(grid.rows)} x "
                                f"{len(grid.rows[0])} slots, the record {len(wanted)} x {len(wanted[0])}")
        return verdict
    body = record["nets"]["body"]
    for row, text in enumerate(grid.rows):
        for column, letter in enumerate(text):
            ring = is_ring(grid.rows, row, column, dummies)
            if letter == "D" or not (ring or (row, column) in inner):
                continue
            where = f"row {row}, column {column} of the {'ring' if ring else 'core'}"
            if letter == MISSING:
                verdict.problems.append(f"a dummy is missing at {where}")
            else:
                unit = grid.units[(row, column)]
                verdict.problems.append(f"the unit at {where} is not a dummy tied to {body} "
                                        f"(top plate on {unit.top}, bottom plate on {unit.bottom})")
    parts = []
    if dummies:
        parts.append(f"the ring's {2 * (len(grid.rows) + len(grid.rows[0])) - 4} slots")
    if inner:
        parts.append(f"the core's {len(inner)} spare slots")
    verdict.summary = f"every one of {' and '.join(parts)} holds a dummy with both plates on {body}"
    return verdict


def pattern(extraction, grid, record):
    verdict = Verdict("pattern")
    if grid.text() != record["pattern"]:
        verdict.problems.append(f"the GDS holds the bank as {grid.text()}, not {record['pattern']}")
        for (row, column), unit in sorted(grid.units.items()):
            if grid.rows[row][column] == UNKNOWN:
                verdict.problems.append(f"the unit at row {row}, column {column} is none of the bank's units "
                                        f"(top plate on {unit.top}, bottom plate on {unit.bottom})")
    verdict.problems += rule_problems(record["pattern"], record["bits"], record["fixed"], record["dummies"])

    for (row, column), unit in sorted(grid.units.items()):
        box = unit.capm[0].bbox()
        width, length = box.width() * extraction.layout.dbu, box.height() * extraction.layout.dbu
        if len(unit.capm) != 1 or not unit.capm[0].is_box() or \
                abs(width - record["w"]) > SIZE_TOLERANCE or abs(length - record["l"]) > SIZE_TOLERANCE:
            verdict.problems.append(f"the unit at row {row}, column {column} has a {width:g} x {length:g} um "
                                    f"capm, not {record['w']:g} x {record['l']:g}")

    worst, name = centroid_offsets(grid, extraction.layout.dbu)
    if worst > CENTROID_LIMIT + 1e-9:
        verdict.problems.append(f"the centroid of {name} lies {worst * 1000:.1f} nm from the bank's centre, "
                                f"more than {CENTROID_LIMIT * 1000:g} nm")
    verdict.summary = f"{grid.text()}, every bit's and the fixed part's centroid within {worst * 1000:.1f} nm " \
                      "of the bank's centre"
    return verdict


def centroid_offsets(grid, dbu):
    """The largest distance of a group's capm centroid from the bank's centre, and that group's name.

    The centre is that of all units' capm, ring included, so that a unit moved inside the core
    moves its group's centroid and not the reference too."""
    sums, whole = {}, db.Box()
    for (row, column), unit in grid.units.items():
        letter = grid.rows[row][column]
        for polygon in unit.capm:
            whole += polygon.bbox()
        if letter in ("D", UNKNOWN):
            continue
        total = sums.setdefault(letter, [0.0, 0.0, 0.0])
        for polygon in unit.capm:
            area = polygon.area()
            centre = polygon.bbox().center()
            total[0] += area * centre.x
            total[1] += area * centre.y
            total[2] += area
    centre = whole.center()
    points = {letter: (x / area, y / area) for letter, (x, y, area) in sums.items()}
    return worst_offset(points, (centre.x, centre.y), dbu)


def worst_offset(points, centre, dbu):
    worst, name = 0.0, ""
    for letter in sorted(points):
        x, y = points[letter]
        distance = ((x - centre[0]) ** 2 + (y - centre[1]) ** 2) ** 0.5 * dbu
        if distance > worst:
            worst, name = distance, ("the fixed part" if letter == "F" else f"bit {letter}")
    return worst, name


def audit_bank(layout, cell, record):
    extraction = BankExtraction(layout, cell)
    grid = read_grid(extraction, record)
    return [Verdict("ring", summary="a bank has no tap ring; its dummy ring is judged by the dummy audit",
                    judged=False),
            dummy(grid, record), pattern(extraction, grid, record)]
