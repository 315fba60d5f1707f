"""The ring audit of a pwell_iso ring, on a switch and on a ring alone, each fault drawn into a copy of the GDS."""

import json

import klayout.db as db
import pytest

from ustena import build, kit
from ustena.audit import RING_GAP_LIMIT, audit
from ustena.geometry import merged
from ustena.guardring import GuardRing
from ustena.guardring import RING_CLEARANCE
from ustena.switch import Switch
from cellcopy import edited, verdicts


@pytest.fixture(scope="module")
def switch(tmp_path_factory):
    return build.cell(Switch(), "sw", tmp_path_factory.mktemp("switch"))


@pytest.fixture(scope="module")
def ring_alone(tmp_path_factory):
    return build.cell(GuardRing("pwell_iso", 6, 4), "ri", tmp_path_factory.mktemp("ring"))


def ring_of(folder, tmp_path, change):
    return verdicts(edited(folder, tmp_path, change))["ring"]


def dbu(microns):
    return round(microns / kit.DBU)


def tap_loops(layout, cell):
    """[(outer, inner)] edges of the p-tap loop, then of the n-tap loop, in dbu."""
    pieces = sorted(merged(layout, cell, kit.TAP).each(), key=lambda piece: piece.bbox().area())
    return [(piece.bbox(), db.Polygon(list(piece.each_point_hole(0))).bbox()) for piece in pieces]


def cut(layout, cell, spec, box):
    index = layout.layer(*spec)
    kept = db.Region(cell.shapes(index)) - db.Region(box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


def replace(layout, cell, spec, region):
    index = layout.layer(*spec)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def bottom_slot(spec, loop, width):
    """A slot of the given width across one loop's bottom side, 1 um in from its corner."""
    def change(layout, cell):
        outer, inner = tap_loops(layout, cell)[loop]
        x = inner.left + dbu(1.0)
        cut(layout, cell, spec, db.Box(x, outer.bottom - 1, x + dbu(width), inner.bottom + 1))
    return change


def relabel(old, new):
    def change(layout, cell):
        for spec in (kit.MET1, kit.MET2):
            index = layout.find_layer(*kit.LABEL[spec])
            for shape in cell.shapes(index).each():
                if shape.is_text() and shape.text_string == old:
                    shape.text_string = new
    return change


def device(cell):
    return next(instance for instance in cell.each_inst() if instance.cell.name.startswith("sky130_fd_pr__"))


# clean cells

def test_switch_passes(switch):
    found = audit(switch)
    assert [verdict.audit for verdict in found] == ["ring", "dummy", "pattern"]
    ring, dummy, pattern = found
    assert ring.judged and ring.passed, ring.problems
    assert ring.summary.startswith("a p-tap loop on vcm inside an n-tap loop on vdd with deep n-well under both, "
                                   "around 1 device,")
    assert not dummy.judged and dummy.summary == "a switch has no dummies"
    assert pattern.judged and pattern.passed and pattern.summary == "A", pattern.problems


def test_ring_alone_passes(ring_alone):
    ring = verdicts(ring_alone)["ring"]
    assert ring.judged and ring.passed, ring.problems
    assert "around 0 devices" in ring.summary


def test_record_ring_kind_decides(ring_alone, tmp_path):
    copy = edited(ring_alone, tmp_path)
    path = copy / "ri.json"
    record = json.loads(path.read_text())
    del record["well"]
    path.write_text(json.dumps(dict(record, kind="psub")))
    assert verdicts(copy)["ring"].problems == ["the cell holds 2 separate tap pieces, not one ring"]


# tap loops

@pytest.mark.parametrize("loop, name", [(1, "outer n-tap"), (0, "inner p-tap")])
def test_cut_tap_opens_the_loop(switch, tmp_path, loop, name):
    ring = ring_of(switch, tmp_path, bottom_slot(kit.TAP, loop, 1.0))
    assert ring.problems == [f"the {name} ring is open: its tap is one piece with 0 holes, not one"]


@pytest.mark.parametrize("loop, name", [(0, "inner p-tap"), (1, "outer n-tap")])
@pytest.mark.parametrize("width, passes", [(RING_GAP_LIMIT, True), (RING_GAP_LIMIT + kit.GRID, False)])
def test_met1_slot(switch, tmp_path, loop, name, width, passes):
    ring = ring_of(switch, tmp_path, bottom_slot(kit.MET1, loop, width))
    if passes:
        assert ring.passed, ring.problems
        assert ring.summary.endswith(f"no bare stretch over {width:.3f} um")
    else:
        assert len(ring.problems) == 1, ring.problems
        assert ring.problems[0].startswith(f"the {name} ring's met1 leaves a gap of {width:.3f} um on the bottom side")


@pytest.mark.parametrize("inner, outer", [(0.30, 0.33), (0.33, 0.30)])
def test_widest_stretch_of_either_loop(switch, tmp_path, inner, outer):
    def change(layout, cell):
        bottom_slot(kit.MET1, 0, inner)(layout, cell)
        bottom_slot(kit.MET1, 1, outer)(layout, cell)
    ring = ring_of(switch, tmp_path, change)
    assert ring.passed, ring.problems
    assert ring.summary.endswith(f"no bare stretch over {max(inner, outer):.3f} um")


def test_third_tap_piece_fails(ring_alone, tmp_path):
    def change(layout, cell):
        cell.shapes(layout.layer(*kit.TAP)).insert(db.Box(-9000, -9000, -8000, -8000))
    ring = ring_of(ring_alone, tmp_path, change)
    assert ring.problems == ["the cell holds 3 separate tap piece(s), not the two loops of an isolated p-well"]


def test_loops_side_by_side_fail(ring_alone, tmp_path):
    def change(layout, cell):
        small = db.Region(db.Box(0, 0, 2000, 2000)) - db.Region(db.Box(500, 500, 1500, 1500))
        large = db.Region(db.Box(3000, 0, 6000, 3000)) - db.Region(db.Box(3500, 500, 5500, 2500))
        replace(layout, cell, kit.TAP, small + large)
    ring = ring_of(ring_alone, tmp_path, change)
    assert ring.problems == ["the p-tap loop does not lie inside the n-tap loop's hole"]


# nets

@pytest.mark.parametrize("old, new, problem", [
    ("vcm", "vdd", "the inner p-tap ring is tied to vdd, not vcm"),
    ("vdd", "vcm", "the outer n-tap ring is tied to vcm, not vdd"),
])
def test_label_on_the_wrong_net_fails(switch, tmp_path, old, new, problem):
    ring = ring_of(switch, tmp_path, relabel(old, new))
    assert ring.problems == [problem]


# devices

@pytest.mark.parametrize("shift, passes", [(RING_CLEARANCE, True), (RING_CLEARANCE + kit.GRID, False)])
def test_device_pushed_against_the_inner_ring(switch, tmp_path, shift, passes):
    def change(layout, cell):
        device(cell).transform(db.Trans(db.Vector(dbu(shift), 0)))
    ring = ring_of(switch, tmp_path, change)
    if passes:
        assert ring.passed, ring.problems
    else:
        assert len(ring.problems) == 1 and ring.problems[0].endswith("is not inside the inner p-tap ring")


def test_device_outside_the_inner_ring_fails(switch, tmp_path):
    def change(layout, cell):
        outer, _ = tap_loops(layout, cell)[0]
        device(cell).transform(db.Trans(db.Vector(outer.width(), 0)))
    ring = ring_of(switch, tmp_path, change)
    assert any(problem.endswith("is not inside the inner p-tap ring") for problem in ring.problems), ring.problems


# wells

def test_deep_nwell_removed_fails(switch, tmp_path):
    def change(layout, cell):
        cell.shapes(layout.layer(*kit.DNWELL)).clear()
    ring = ring_of(switch, tmp_path, change)
    assert ring.problems == ["the cell holds no deep n-well (64/18), so the p-well is not isolated"]


def deep_nwell_grown(microns):
    def change(layout, cell):
        index = layout.layer(*kit.DNWELL)
        box = db.Region(cell.shapes(index)).bbox().enlarged(dbu(microns), dbu(microns))
        replace(layout, cell, kit.DNWELL, db.Region(box))
    return change


@pytest.mark.parametrize("grow", [-(kit.NWELL_INSIDE_DNWELL + 0.1), kit.NWELL_OUTSIDE_DNWELL + 0.1])
def test_deep_nwell_edge_off_the_nwell_ring_fails(switch, tmp_path, grow):
    ring = ring_of(switch, tmp_path, deep_nwell_grown(grow))
    assert len(ring.problems) == 1, ring.problems
    assert ring.problems[0].startswith("the deep n-well's edge leaves the n-well ring")


def test_deep_nwell_short_of_the_inner_ring_fails(switch, tmp_path):
    def change(layout, cell):
        _, inner = tap_loops(layout, cell)[0]
        replace(layout, cell, kit.DNWELL, db.Region(inner))
    ring = ring_of(switch, tmp_path, change)
    assert "the deep n-well leaves part of the inner p-tap ring or its hole uncovered" in ring.problems


def test_nwell_removed_fails(switch, tmp_path):
    def change(layout, cell):
        cell.shapes(layout.layer(*kit.NWELL)).clear()
    ring = ring_of(switch, tmp_path, change)
    assert "the outer n-tap ring does not lie wholly in n-well" in ring.problems


def test_nwell_over_the_pwell_fails(switch, tmp_path):
    def change(layout, cell):
        index = layout.layer(*kit.NWELL)
        replace(layout, cell, kit.NWELL, db.Region(db.Region(cell.shapes(index)).bbox()))
    ring = ring_of(switch, tmp_path, change)
    assert ring.problems == ["n-well reaches over the inner p-tap ring or its hole"]
