import json

import klayout.db as db
import pytest

from ustena import build, kit
from ustena.audit import CENTROID_LIMIT, RING_GAP_LIMIT, AuditError, audit, centroid_spread
from ustena.geometry import GeometryError, merged
from ustena.mirror import Mirror
from ustena.pair import UNIT_GAP, Pair
from ustena.record import RecordError
from cellcopy import cut_record, edited, garble_gds, rename_top_cell, verdicts


@pytest.fixture(scope="module")
def pair4(tmp_path_factory):
    out = tmp_path_factory.mktemp("pair4")
    return build.cell(Pair("nfet_01v8", units=4, pattern="ABBA"), "pair4", out)


@pytest.fixture(scope="module")
def mirror122(tmp_path_factory):
    out = tmp_path_factory.mktemp("mirror122")
    return build.cell(Mirror("pfet_01v8", ratio="1:2:2", centroid=True), "mirror122", out)


def dbu(microns):
    return round(microns / kit.DBU)


def ring_edges(layout, cell):
    """Outer and inner edges of the ring's tap, in dbu."""
    loop = next(merged(layout, cell, kit.TAP).each())
    return loop.bbox(), db.Polygon(list(loop.each_point_hole(0))).bbox()


def cut_met1(layout, cell, box):
    index = layout.layer(*kit.MET1)
    kept = db.Region(cell.shapes(index)) - db.Region(box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


def units(cell):
    """The kit device instances, left to right."""
    found = [instance for instance in cell.each_inst() if instance.cell.name.startswith("sky130_fd_pr__")]
    return sorted(found, key=lambda instance: instance.bbox().left)


def slots(folder):
    record = json.loads((folder / f"{folder.name}.json").read_text())
    return "D" * record["dummies"] + record["pattern"] + "D" * record["dummies"]


# clean cells

@pytest.mark.parametrize("name", ["pair4", "mirror122"])
def test_clean_cell_passes(request, name):
    found = audit(request.getfixturevalue(name))
    assert [verdict.audit for verdict in found] == ["ring", "dummy", "pattern"]
    assert all(verdict.judged and verdict.passed for verdict in found), [verdict.lines() for verdict in found]


# ring gaps at the limit and one grid step past it

def bottom_slot(width):
    def change(layout, cell):
        outer, inner = ring_edges(layout, cell)
        # 1 um in from the corner, where only the ring's own met1 crosses the band
        x = inner.left + dbu(1.0)
        cut_met1(layout, cell, db.Box(x, outer.bottom, x + dbu(width), inner.bottom))
    return change


@pytest.mark.parametrize("width, passes", [(RING_GAP_LIMIT, True), (RING_GAP_LIMIT + kit.GRID, False)])
def test_met1_slot_on_bottom_side(pair4, tmp_path, width, passes):
    ring = verdicts(edited(pair4, tmp_path, bottom_slot(width)))["ring"]
    if passes:
        assert ring.passed, ring.problems
        assert ring.summary.endswith(f"no bare stretch over {width:.3f} um")
    else:
        assert any(f"met1 leaves a gap of {width:.3f} um on the bottom side" in problem
                   for problem in ring.problems), ring.problems


def licon_stretch(stretch):
    """Move one licon of the bottom row right until the bare stretch to its left neighbour is stretch."""
    def change(layout, cell):
        _, inner = ring_edges(layout, cell)
        index = layout.layer(*kit.LICON)
        row = sorted((shape for shape in cell.shapes(index).each() if shape.bbox().top <= inner.bottom),
                     key=lambda shape: shape.bbox().left)
        before, moved, after = row[3], row[4], row[5]
        shift = dbu(stretch) - (moved.bbox().left - before.bbox().right)
        assert 0 < shift < after.bbox().left - moved.bbox().right
        moved.transform(db.Trans(db.Vector(shift, 0)))
    return change


@pytest.mark.parametrize("stretch, passes", [(RING_GAP_LIMIT, True), (RING_GAP_LIMIT + kit.GRID, False)])
def test_licon_stretch_on_bottom_row(pair4, tmp_path, stretch, passes):
    ring = verdicts(edited(pair4, tmp_path, licon_stretch(stretch)))["ring"]
    if passes:
        assert ring.passed, ring.problems
        assert ring.summary.endswith(f"no bare stretch over {stretch:.3f} um")
    else:
        assert any(f"licon leaves a gap of {stretch:.3f} um on the bottom side" in problem
                   for problem in ring.problems), ring.problems


def shift_unit(folder, letter, dx):
    """Move the first unit of letter by dx dbu."""
    position = slots(folder).index(letter)

    def change(layout, cell):
        units(cell)[position].transform(db.Trans(db.Vector(dx, 0)))
    return change


@pytest.mark.parametrize("centroid_shift, passes", [(CENTROID_LIMIT, True), (2 * CENTROID_LIMIT, False)])
def test_centroid_shift(pair4, tmp_path, centroid_shift, passes):
    # A has two equal units, so one of them moves twice as far as A's centroid
    dx = dbu(centroid_shift) * slots(pair4).count("A")
    pattern = verdicts(edited(pair4, tmp_path, shift_unit(pair4, "A", dx)))["pattern"]
    assert pattern.summary == f"ABBA, centroids {centroid_shift * 1000:.1f} nm apart"
    assert not any("holds the units" in problem for problem in pattern.problems)
    if passes:
        assert pattern.passed, pattern.problems
    else:
        assert pattern.problems == [f"the centroids of A and B are {centroid_shift * 1000:.1f} nm apart, "
                                    f"more than {CENTROID_LIMIT * 1000:g} nm"]


# the worst value follows the larger of two

def side_slots(left, right):
    def change(layout, cell):
        outer, inner = ring_edges(layout, cell)
        y = inner.center().y
        cut_met1(layout, cell, db.Box(outer.left, y, inner.left, y + dbu(left)))
        cut_met1(layout, cell, db.Box(inner.right, y, outer.right, y + dbu(right)))
    return change


@pytest.mark.parametrize("left, right, side", [(0.5, 0.7, "right"), (0.7, 0.5, "left")])
def test_larger_met1_gap_is_reported(pair4, tmp_path, left, right, side):
    ring = verdicts(edited(pair4, tmp_path, side_slots(left, right)))["ring"]
    met1 = [problem for problem in ring.problems if "met1" in problem]
    assert len(met1) == 1, ring.problems
    assert f"a gap of {max(left, right):.3f} um on the {side} side" in met1[0]
    assert f"over {max(left, right):.3f} um" in ring.summary


@pytest.mark.parametrize("points, worst, names", [
    ({"A": (0.0, 0.0), "B": (0.03, 0.0), "C": (0.01, 0.0)}, 0.03, ("A", "B")),
    ({"C": (0.03, 0.0), "B": (0.0, 0.0), "A": (0.01, 0.0)}, 0.03, ("B", "C")),
])
def test_centroid_spread_takes_farthest_pair(points, worst, names):
    spread, found = centroid_spread(points)
    assert spread == pytest.approx(worst)
    assert found == names


# units and nets

def test_unit_outside_ring_fails(pair4, tmp_path):
    position = slots(pair4).rindex("D")

    def change(layout, cell):
        units(cell)[position].transform(db.Trans(db.Vector(dbu(10), 0)))
    ring = verdicts(edited(pair4, tmp_path, change))["ring"]
    assert any("is not inside the ring" in problem for problem in ring.problems), ring.problems


def test_ring_on_wrong_net_fails(pair4, tmp_path):
    def change(layout, cell):
        for spec in (kit.MET1, kit.MET2, kit.MET3):
            for shape in cell.shapes(layout.layer(*kit.LABEL[spec])).each():
                if shape.is_text() and shape.text_string == "vss":
                    shape.text_string = "gnd"
    ring = verdicts(edited(pair4, tmp_path, change))["ring"]
    assert "the ring is tied to gnd, not vss" in ring.problems


# records and GDS that cannot be audited

def remove_record(folder):
    (folder / f"{folder.name}.json").unlink()


def rename_in_record(folder):
    path = folder / f"{folder.name}.json"
    record = json.loads(path.read_text())
    path.write_text(json.dumps(dict(record, cell="other")))


def remove_gds(folder):
    (folder / f"{folder.name}.gds").unlink()


@pytest.mark.parametrize("spoil, error, message", [
    (remove_record, RecordError, "no request record at .*pair4.json"),
    (cut_record, RecordError, "pair4.json is not valid JSON"),
    (rename_in_record, AuditError, "names the cell other, not pair4"),
    (remove_gds, GeometryError, "no GDS at .*pair4.gds"),
    (garble_gds, GeometryError, "pair4.gds cannot be read"),
    (rename_top_cell, GeometryError, "holds no cell named pair4"),
])
def test_unreadable_cell_raises(pair4, tmp_path, spoil, error, message):
    folder = edited(pair4, tmp_path)
    spoil(folder)
    with pytest.raises(error, match=message):
        audit(folder)


# review finding 4: units drawn as AABB

def swap_slots(first, second):
    """Trade two slots' devices together with their wiring.

    The wiring is every top cell shape in the slot's column inside the ring. Every unit is the same
    device cell and differs only in its stubs to the tracks, so the stubs must move with the instances."""
    def change(layout, cell):
        _, hole = ring_edges(layout, cell)
        instances = units(cell)
        columns = [instances[first].bbox(), instances[second].bbox()]
        shift = columns[1].left - columns[0].left
        margin = dbu(UNIT_GAP / 2)
        moves = []
        for column, move in zip(columns, (shift, -shift)):
            inside = db.Box(column.left - margin, hole.bottom, column.right + margin, hole.top)
            for index in layout.layer_indexes():
                moves += [(shape, move) for shape in cell.shapes(index).each()
                          if not shape.is_text() and inside.contains(shape.bbox().p1)
                          and inside.contains(shape.bbox().p2)]
        for shape, move in moves:
            shape.transform(db.Trans(db.Vector(move, 0)))
        instances[first].transform(db.Trans(db.Vector(shift, 0)))
        instances[second].transform(db.Trans(db.Vector(-shift, 0)))
    return change


def test_aabb_fails_pattern(pair4, tmp_path):
    row = slots(pair4)
    second_a, first_b = row.rindex("A"), row.index("B")
    found = verdicts(edited(pair4, tmp_path, swap_slots(first_b, second_a)))
    assert found["ring"].passed and found["dummy"].passed
    assert "the GDS holds the units as AABB, not ABBA" in found["pattern"].problems


def test_pair_unit_with_the_other_drain_fails(pair4, tmp_path):
    """A units draining into db read as no requested unit, although their gates are ga."""
    def change(layout, cell):
        for spec in (kit.MET1, kit.MET2, kit.MET3):
            for shape in cell.shapes(layout.layer(*kit.LABEL[spec])).each():
                if shape.is_text() and shape.text_string in ("da", "db"):
                    shape.text_string = {"da": "db", "db": "da"}[shape.text_string]
    pattern = verdicts(edited(pair4, tmp_path, change))["pattern"]
    assert "the GDS holds the units as ????, not ABBA" in pattern.problems


def test_unit_raised_within_the_row_keeps_its_place(pair4, tmp_path):
    position = slots(pair4).index("A")

    def change(layout, cell):
        units(cell)[position].transform(db.Trans(db.Vector(0, dbu(kit.GRID))))
    found = verdicts(edited(pair4, tmp_path, change))
    assert found["dummy"].passed, found["dummy"].problems
    assert found["pattern"].summary.startswith("ABBA")


def test_cell_without_units_fails_every_audit_that_reads_them(pair4, tmp_path):
    def change(layout, cell):
        for instance in units(cell):
            instance.delete()
    found = verdicts(edited(pair4, tmp_path, change))
    assert "the GDS holds 0 row(s) of units, not 1" in found["dummy"].problems
    assert any("holds the units as , not ABBA" in problem for problem in found["pattern"].problems)


def test_empty_cell_fails_every_audit(pair4, tmp_path):
    def change(layout, cell):
        cell.clear()
    found = verdicts(edited(pair4, tmp_path, change))
    assert found["ring"].problems == ["the cell holds no tap, so it has no ring"]
    assert not found["dummy"].passed and not found["pattern"].passed
