"""The ring, dummy and pattern audit of a resistor string, its segments told apart by the nets at their two ends."""

from dataclasses import dataclass

import klayout.db as db

from . import kit
from .audit import CONDUCTORS, ROW_TOLERANCE, SIZE_TOLERANCE, STACK, AuditError, Unit, Verdict, \
    end_dummies, net_name, register_labels, ring
from .record import string_joints

# the poly heads take the place of the MOS stack's poly, and a string has no diffusion
STRING_STACK = [("heads", "licon")] + [(lower, upper) for lower, upper in STACK if lower not in ("poly", "sd")]


@dataclass
class Segment:
    model: str
    ends: tuple
    x: float
    y: float
    w: float
    l: float


class StringExtraction:
    """Nets of the flattened cell, named by the top cell's labels, and one resistor a poly body under the marker."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        self.regions = {name: self.flat(spec) for name, spec in CONDUCTORS.items() if name not in ("poly", "diff")}
        poly, marker = self.flat(kit.POLY), self.flat(kit.POLY_RES)
        self.regions["heads"] = poly - marker
        for name, region in self.regions.items():
            self.l2n.register(region, name)
        body = poly & marker
        self.l2n.register(body, "body")

        texts = register_labels(self.l2n, layout, cell)

        # the sheet value only sets R, which the audit does not judge
        extractor = db.DeviceExtractorResistor("RES", 1.0)
        self.l2n.extract_devices(extractor, {"R": body, "C": self.regions["heads"]})
        for region in self.regions.values():
            self.l2n.connect(region)
        for lower, upper in STRING_STACK:
            self.l2n.connect(self.regions[lower], self.regions[upper])
        for name, text in texts.items():
            self.l2n.connect(self.regions[name], text)
        self.l2n.extract_netlist()
        self.circuit = next(self.l2n.netlist().each_circuit_top_down())
        self.units, self.segments = self.find_segments()

    def flat(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def find_segments(self):
        units = [Unit(instance.cell.name.rsplit("_", 1)[0], instance.dbbox())
                 for instance in self.cell.each_inst() if instance.cell.name.startswith("sky130_fd_pr__")]
        segments = []
        for device in self.circuit.each_device():
            point = device.trans.disp
            x, y = point.x, point.y
            owners = [unit for unit in units if unit.box.contains(db.DPoint(x, y))]
            if len(owners) != 1:
                raise AuditError(f"the resistor at ({x:.3f}, {y:.3f}) lies in {len(owners)} device cells, not one")
            ends = tuple(sorted(net_name(device.net_for_terminal(terminal.id()))
                                for terminal in device.device_class().terminal_definitions()))
            segments.append(Segment(owners[0].model, ends, x, y, device.parameter("W"), device.parameter("L")))
        return units, sorted(segments, key=lambda segment: segment.x)

    def net_at(self, region_name, point):
        return net_name(self.l2n.probe_net(self.regions[region_name], point))


def letter(segment, body, ends=()):
    """D when both ends are on the body net, ? when one is, R otherwise.

    A string whose own end is the body net (a resistor to ground) has one segment with one end there."""
    on_body = segment.ends.count(body)
    if on_body == 1 and body in ends:
        return "R"
    return {2: "D", 1: "?"}.get(on_body, "R")


def string_ends(record):
    nets = record["nets"]
    return (nets["a"], nets["b"])


def where(segment):
    return f"({segment.x:.3f}, {segment.y:.3f})"


def dummy(extraction, record):
    verdict = Verdict("dummy")
    wanted = record["dummies"]
    body = record["nets"]["body"]
    ends = string_ends(record)
    text = "".join(letter(segment, body, ends) for segment in extraction.segments)
    left, right = end_dummies(text)
    for side, found in (("left", left), ("right", right)):
        if found < wanted:
            verdict.problems.append(f"a dummy is missing at the {side} end: {found} of {wanted} found "
                                    f"with both ends on {body}")
        elif found > wanted:
            verdict.problems.append(f"the {side} end holds {found} dummies, {wanted} requested")
    for segment, found in zip(extraction.segments, text):
        if found == "?":
            verdict.problems.append(f"the segment at {where(segment)} has one end on {body} and the other "
                                    f"on {[end for end in segment.ends if end != body][0]}")
    verdict.summary = f"{wanted} at each end, both ends on {body}"
    return verdict


def chain_problems(actives, record):
    """Why the active segments, left to right, are not the string that the record's connection gives."""
    nets = record["nets"]
    if record["connection"] == "parallel":
        wanted = tuple(sorted((nets["a"], nets["b"])))
        return [f"segment {index} at {where(segment)} is on {', '.join(segment.ends)}, not {', '.join(wanted)}"
                for index, segment in enumerate(actives, 1) if segment.ends != wanted]

    # series: each segment goes on from where the one before it ends
    names = [nets.get(key, key) for key in string_joints(record["segments"], record["taps"])]
    labelled = set(nets.values())
    previous, seen = names[0], {names[0]}
    for index, segment in enumerate(actives, 1):
        ends = list(segment.ends)
        if previous not in ends:
            return [f"segment {index} at {where(segment)} is on {', '.join(ends)} and does not go on "
                    f"from {previous}"]
        ends.remove(previous)
        following = ends[0]
        wanted = names[index] if index < len(names) else None
        named = record["taps"] or index == len(names) - 1
        if named and following != wanted:
            return [f"segment {index} at {where(segment)} runs from {previous} to {following}, not to {wanted}"]
        if not named and following in labelled:
            return [f"segment {index} at {where(segment)} runs from {previous} to the port {following}, "
                    "not to an inner joint"]
        if following in seen:
            return [f"segment {index} at {where(segment)} runs from {previous} back to {following}"]
        seen.add(following)
        previous = following
    return []


def pattern(extraction, record):
    verdict = Verdict("pattern")
    body = record["nets"]["body"]
    segments = extraction.segments
    ends = string_ends(record)
    text = "".join(letter(segment, body, ends) for segment in segments)
    if text != record["pattern"]:
        verdict.problems.append(f"the GDS holds the segments as {text}, not {record['pattern']}")
    heights = sorted(segment.y for segment in segments)
    rows = 1 + sum(upper - lower > ROW_TOLERANCE for lower, upper in zip(heights, heights[1:]))
    if segments and rows > 1:
        verdict.problems.append(f"the segments stand in {rows} rows, not one")

    left, right = end_dummies(text)
    actives = segments[left:len(segments) - right]
    if len(actives) != record["segments"]:
        verdict.problems.append(f"the GDS holds {len(actives)} segments between the end dummies, "
                                f"not {record['segments']}")
    verdict.problems += chain_problems(actives, record)

    kind = kit.resistor(record["device"])
    for segment in segments:
        if segment.model != kind.model or abs(segment.w - kind.w) > SIZE_TOLERANCE or \
                abs(segment.l - record["l"]) > SIZE_TOLERANCE:
            verdict.problems.append(f"the segment at {where(segment)} is {segment.model} of W/L "
                                    f"{segment.w:.3f}/{segment.l:.3f}, not {kind.model} of "
                                    f"{kind.w:g}/{record['l']:g}")
    for unit in extraction.units:
        if not any(unit.box.contains(db.DPoint(segment.x, segment.y)) for segment in segments):
            verdict.problems.append(f"the device cell at ({unit.cx:.3f}, {unit.cy:.3f}) holds no resistor")

    if record["connection"] == "series":
        shown = "taps named" if record["taps"] else "inner joints unlabelled"
        verdict.summary = f"{text}, a series string from a to b, {shown}"
    else:
        verdict.summary = f"{text}, every segment from a to b"
    return verdict


def audit_string(layout, cell, record):
    extraction = StringExtraction(layout, cell)
    return [ring(extraction, record["nets"]["body"]), dummy(extraction, record), pattern(extraction, record)]
