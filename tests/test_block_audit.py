"""Block and MiM records, the block's placement audit, and how units and segments are named."""

import math
from types import SimpleNamespace

import klayout.db as db
import pytest

from ustena import kit
from ustena.audit import namer
from ustena.audit_block import audit_mim, placement
from ustena.audit_string import letter
from ustena.record import RecordError, check

SPOTS = [("tail", "dev_tail", 0.0, 0.0), ("load", "dev_load", 12.5, 8.0)]
MIM = {"format": 1, "primitive": "mim", "cell": "c1", "device": "cap_mim_m3_1", "w": 4.0, "l": 3.0,
       "side": "left", "nets": {"top": "vout", "bottom": "vss"}}


def dev(cell):
    return {"format": 1, "primitive": "dev", "cell": cell, "device": "nfet_01v8", "w": 2.0, "l": 0.5, "nf": 4}


def block(spots, cell="top"):
    return {"format": 1, "primitive": "block", "cell": cell,
            "placements": [{"name": name, "cell": child, "x": x, "y": y, "record": dev(child)}
                           for name, child, x, y in spots]}


# block and mim records

def test_block_record_passes():
    assert check(block(SPOTS))["placements"][1]["cell"] == "dev_load"


def other_cell(placements):
    placements[0]["record"]["cell"] = "dev_other"


def same_cell(placements):
    placements[1]["cell"] = placements[1]["record"]["cell"] = "dev_tail"


BAD_BLOCKS = {
    "empty": (lambda placements: placements.clear(), "places no cell"),
    "no x": (lambda placements: placements[0].pop("x"), "lacks 'x'"),
    "nan y": (lambda placements: placements[0].update(y=math.nan), "finite number"),
    "infinite y": (lambda placements: placements[0].update(y=math.inf), "finite number"),
    "boolean y": (lambda placements: placements[0].update(y=True), "finite number"),
    "nested": (lambda placements: placements[0].update(record=block(SPOTS, "dev_tail")), "a primitive's"),
    "other cell": (other_cell, "names the cell dev_other"),
    "twice": (same_cell, "dev_tail is placed twice"),
    "name twice": (lambda placements: placements[1].update(name=placements[0]["name"]), "used twice"),
    "name not text": (lambda placements: placements[0].update(name=3), "must be a name"),
    "itself": (lambda placements: [placements[0].update(cell="top"), placements[0]["record"].update(cell="top")],
               "places itself"),
}


@pytest.mark.parametrize("change, message", BAD_BLOCKS.values(), ids=BAD_BLOCKS.keys())
def test_bad_block_record_fails(change, message):
    record = block(SPOTS)
    change(record["placements"])
    with pytest.raises(RecordError, match=message):
        check(record)


def test_mim_record_passes():
    assert check(dict(MIM))["side"] == "left"


def test_mim_side_up_fails():
    with pytest.raises(RecordError, match="left or right"):
        check(dict(MIM, side="up"))


def test_mim_third_net_fails():
    with pytest.raises(RecordError, match="top and bottom"):
        check(dict(MIM, nets={"top": "vout", "bottom": "vss", "well": "vdd"}))


# placement audit

def at(x, y, angle=0, mirror=False):
    return db.DCplxTrans(1, angle, mirror, x, y)


def placed(instances):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, trans in instances:
        child = layout.cell(name) or layout.create_cell(name)
        top.insert(db.DCellInstArray(child.cell_index(), trans))
    return layout, top


def as_recorded(spots=SPOTS):
    return [(child, at(x, y)) for _, child, x, y in spots]


def problems(instances, spots=SPOTS):
    layout, top = placed(instances)
    return placement(layout, top, block(spots)).problems


def test_cells_where_recorded_pass():
    assert problems(as_recorded()) == []


@pytest.mark.parametrize("shift", [1.0, -1.0, 0.001], ids=["record ahead", "record behind", "one dbu"])
def test_moved_cell_fails(shift):
    spots = [SPOTS[0], ("load", "dev_load", 12.5 + shift, 8.0)]
    found = problems(as_recorded(), spots)
    assert len(found) == 1 and found[0].startswith("load: placed at (12.500, 8.000)")


@pytest.mark.parametrize("trans", [at(12.5, 8.0, mirror=True), at(12.5, 8.0, angle=90)],
                         ids=["mirrored", "rotated"])
def test_turned_cell_fails(trans):
    found = problems(as_recorded()[:1] + [("dev_load", trans)])
    assert len(found) == 1 and found[0].startswith("load: rotated, mirrored or scaled")


def test_cell_placed_twice_fails():
    found = problems(as_recorded() + [("dev_load", at(30.0, 8.0))])
    assert found == ["load: the cell dev_load is placed 2 times, not once"]


def test_unplaced_cell_fails():
    found = problems(as_recorded()[:1])
    assert found == ["load: the cell dev_load is placed 0 times, not once"]


def test_unrecorded_cell_fails():
    found = problems(as_recorded() + [("dev_stray", at(40.0, 0.0))])
    assert len(found) == 1 and "dev_stray" in found[0]


# mim audit

def capm(boxes, layer=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("c1")
    if layer:
        index = layout.layer(*kit.CAPM)
        for box in boxes:
            cell.shapes(index).insert(box)
    return audit_mim(layout, cell, MIM)


def test_mim_of_recorded_size_passes():
    ring, dummy, pattern = capm([db.DBox(0, 0, 4.0, 3.0)])
    assert not ring.judged and not dummy.judged
    assert pattern.judged and pattern.passed, pattern.problems


@pytest.mark.parametrize("boxes, layer", [
    ([db.DBox(0, 0, 4.01, 3.0)], True),
    ([db.DBox(0, 0, 4.0, 3.0), db.DBox(10.0, 0, 14.0, 3.0)], True),
    ([], True),
    ([], False),
], ids=["wide", "two", "none", "no layer"])
def test_wrong_mim_fails(boxes, layer):
    assert not capm(boxes, layer)[2].passed


# unit and segment names

@pytest.mark.parametrize("ends, string, expected", [
    (("vss", "n1"), ("vss", "out"), "R"),
    (("vss", "n1"), ("a", "b"), "?"),
    (("vss", "vss"), ("a", "b"), "D"),
    (("vss", "vss"), ("vss", "out"), "D"),
    (("n1", "n2"), ("a", "b"), "R"),
], ids=["to ground", "half on body", "dummy", "dummy beside ground", "inner"])
def test_segment_letter(ends, string, expected):
    assert letter(SimpleNamespace(ends=ends), "vss", string) == expected


def pair(ga, gb):
    return {"primitive": "pair",
            "nets": {"ga": ga, "gb": gb, "da": "o1m", "db": "o1p", "s": "vdd", "body": "vdd"}}


def test_load_pair_named_by_drain():
    name = namer(pair("cmc1", "cmc1"))
    assert name({"cmc1"}, {"vdd", "o1m"}) == "A"
    assert name({"cmc1"}, {"vdd", "o1p"}) == "B"
    assert name({"cmc1"}, {"vdd", "t1"}) is None


def test_input_pair_named_by_gate():
    name = namer(pair("inp", "inn"))
    assert name({"inp"}, {"vdd", "o1m"}) == "A"
    assert name({"inp"}, {"vdd", "o1p"}) is None
    assert name({"inn"}, {"vdd", "o1p"}) == "B"
    assert name({"inp", "inn"}, {"vdd", "o1m"}) is None


# found while writing the cases above

def test_an_l_shaped_capm_fails_though_its_box_has_the_size():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mim")
    index = layout.layer(*kit.CAPM)
    cell.shapes(index).insert(db.DBox(0, 0, 4, 1))
    cell.shapes(index).insert(db.DBox(0, 0, 1, 3))
    verdicts = audit_mim(layout, cell, {"w": 4.0, "l": 3.0})
    assert not verdicts[2].passed
    assert "not a rectangle" in verdicts[2].problems[0]
