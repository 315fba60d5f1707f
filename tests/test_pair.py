import json

import klayout.db as db
import pytest

from ustena import build, kit
from ustena.geometry import loops, merged, read_cell
from ustena.pair import Pair, expand


@pytest.fixture(scope="module")
def pair16(tmp_path_factory):
    out = tmp_path_factory.mktemp("pair16")
    request = Pair("nfet_01v8", 2, 0.5, 2, 16, "ABBA/BAAB", 1, "psub")
    return build.cell(request, "pair16", out)


@pytest.fixture(scope="module")
def pair8_p(tmp_path_factory):
    out = tmp_path_factory.mktemp("pair8")
    request = Pair("pfet_01v8_lvt", 2, 0.5, 2, 8, "ABAB", 1, "nwell")
    return build.cell(request, "pair8_p", out)


def devices(layout, cell):
    """Bounding boxes of the kit device instances, in dbu."""
    found = []
    for instance in cell.each_inst():
        if instance.cell.name.startswith("sky130_fd_pr__"):
            found.append(instance.bbox())
    return found


# review finding 1: one tap loop, the generator's own rings left out

def test_one_tap_loop_16_unit(pair16):
    layout, cell = read_cell(pair16 / "pair16.gds", "pair16")
    assert loops(layout, cell, kit.TAP) == [1]


def test_one_tap_loop_8_unit_abba(tmp_path):
    request = Pair("nfet_01v8", 2, 0.5, 2, 8, "ABBA", 1, "psub")
    folder = build.cell(request, "pair8_n", tmp_path)
    layout, cell = read_cell(folder / "pair8_n.gds", "pair8_n")
    assert loops(layout, cell, kit.TAP) == [1]


def test_every_device_inside_the_ring(pair16):
    layout, cell = read_cell(pair16 / "pair16.gds", "pair16")
    ring = next(merged(layout, cell, kit.TAP).each())
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    boxes = devices(layout, cell)
    assert len(boxes) == 16 + 2 * 2
    assert all(hole.interacting(db.Region(box)).count() == 1 for box in boxes)
    assert all((db.Region(box) - hole).is_empty() for box in boxes)


def test_pmos_units_share_one_nwell(pair8_p):
    layout, cell = read_cell(pair8_p / "pair8_p.gds", "pair8_p")
    wells = merged(layout, cell, kit.NWELL)
    assert loops(layout, cell, kit.NWELL) == [0]
    diffs = merged(layout, cell, kit.DIFF)
    assert diffs.count() == 8 + 2
    assert (diffs - wells).is_empty()


def test_record_names_every_slot(pair16):
    record = json.loads((pair16 / "pair16.json").read_text())
    assert record["pattern"] == "ABBAABBA/BAABBAAB"
    assert record["nets"]["body"] == "vss"


# patterns

@pytest.mark.parametrize("pattern, units, slots", [
    ("ABBA", 4, "ABBA"),
    ("ABBA", 8, "ABBAABBA"),
    ("abab", 8, "ABABABAB"),
    ("ABAB", 2, "AB"),
    ("ABAB", 10, "ABABABABAB"),
    ("ABBA/BAAB", 8, "ABBA/BAAB"),
    ("ABBA/BAAB", 16, "ABBAABBA/BAABBAAB"),
])
def test_expand(pattern, units, slots):
    assert expand(pattern, units) == slots


@pytest.mark.parametrize("pattern, units", [
    ("ABBA", 6), ("ABAB", 3), ("ABBA/BAAB", 12), ("AABB", 4), ("ABBA", 0), ("", 4),
])
def test_expand_refuses(pattern, units):
    with pytest.raises(ValueError):
        expand(pattern, units)


@pytest.mark.parametrize("dummies, good", [(0, True), (4, True), (5, False), (-1, False)])
def test_dummy_count_limits(dummies, good):
    request = Pair(dummies=dummies)
    if good:
        request.check()
    else:
        with pytest.raises(ValueError):
            request.check()


@pytest.mark.parametrize("w, good", [(1.0, True), (0.995, False)])
def test_least_wired_width(w, good):
    request = Pair(w=w)
    if good:
        request.check()
    else:
        with pytest.raises(ValueError, match="least finger width"):
            request.check()
