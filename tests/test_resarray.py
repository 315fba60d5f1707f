import math
import re

import klayout.db as db
import pytest

from ustena import build, kit
from ustena.geometry import labels, loops, merged, read_cell
from ustena.netlist import netlist
from ustena.record import RecordError, check, read
from ustena.resarray import MAX_DUMMIES, MAX_SEGMENTS, PITCH, ResArray

MODEL = "sky130_fd_pr__res_xhigh_po_0p35"


def segments(cell):
    """Bounding boxes of the kit resistor instances, left to right, in um."""
    found = [instance.dbbox() for instance in cell.each_inst() if instance.cell.name.startswith(MODEL)]
    return sorted(found, key=lambda box: box.left)


def port_names(layout, cell):
    return sorted({text for spec in (kit.MET1, kit.MET2) for text, _ in labels(layout, cell, spec)})


@pytest.fixture(scope="module")
def series(tmp_path_factory):
    out = tmp_path_factory.mktemp("series")
    folder = build.cell(ResArray(segments=5, dummies=2), "s5", out)
    return read_cell(folder / "s5.gds", "s5")


@pytest.fixture(scope="module")
def tapped(tmp_path_factory):
    out = tmp_path_factory.mktemp("tapped")
    folder = build.cell(ResArray(segments=4, taps=True), "t4", out)
    return read_cell(folder / "t4.gds", "t4")


@pytest.fixture(scope="module")
def parallel(tmp_path_factory):
    out = tmp_path_factory.mktemp("parallel")
    folder = build.cell(ResArray(segments=3, connection="parallel", dummies=0, l=4.0), "p3", out)
    return folder, read_cell(folder / "p3.gds", "p3")


# placement

def test_segments_side_by_side_at_one_pitch(series):
    layout, cell = series
    boxes = segments(cell)
    assert len(boxes) == 5 + 2 * 2
    steps = {round(second.left - first.left, 3) for first, second in zip(boxes, boxes[1:])}
    assert steps == {PITCH}
    assert len({(round(box.bottom, 3), round(box.top, 3)) for box in boxes}) == 1


def test_segments_stand_vertical(series):
    layout, cell = series
    body = merged(layout, cell, kit.POLY) & merged(layout, cell, kit.POLY_RES)
    assert body.count() == 9
    for piece in body.each():
        box = piece.bbox()
        assert (box.width() * kit.DBU, box.height() * kit.DBU) == pytest.approx((0.35, 2.0))


def test_one_ring_around_every_segment(series):
    layout, cell = series
    assert loops(layout, cell, kit.TAP) == [1]
    ring = next(merged(layout, cell, kit.TAP).each())
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    for box in segments(cell):
        assert (db.Region(box.to_itype(layout.dbu)) - hole).is_empty()


def test_one_implant_over_the_row(series):
    layout, cell = series
    implants = [piece for piece in merged(layout, cell, kit.PSDM).each() if piece.holes() == 0]
    assert len(implants) == 1
    row = segments(cell)
    assert implants[0].bbox().width() * kit.DBU > row[-1].right - row[0].left - 1.0


@pytest.mark.parametrize("fixture, ports", [
    ("series", ["a", "b", "vss"]),
    ("tapped", ["a", "b", "t1", "t2", "t3", "vss"]),
])
def test_ports_labelled_on_metal(request, fixture, ports):
    layout, cell = request.getfixturevalue(fixture)
    assert port_names(layout, cell) == ports


def test_parallel_ports(parallel):
    _, (layout, cell) = parallel
    assert port_names(layout, cell) == ["a", "b", "vss"]
    assert len(segments(cell)) == 3


def test_built_parallel_record(parallel):
    folder, _ = parallel
    record = read(folder / "p3.json")
    assert (record["pattern"], record["connection"], record["l"], record["taps"]) == ("RRR", "parallel", 4.0, False)
    assert record["nets"] == {"a": "a", "b": "b", "body": "vss"}


# refusals and the limits just past each

@pytest.mark.parametrize("change, good", [
    ({"segments": 1}, True),
    ({"segments": MAX_SEGMENTS}, True),
    ({"segments": 0}, False),
    ({"segments": MAX_SEGMENTS + 1}, False),
    ({"dummies": 0}, True),
    ({"dummies": MAX_DUMMIES}, True),
    ({"dummies": MAX_DUMMIES + 1}, False),
    ({"dummies": -1}, False),
    ({"l": 0.51}, True),
    ({"l": 0.5}, False),
    ({"l": 2.01}, True),
    ({"l": 2.005}, False),
])
def test_limits(change, good):
    request = ResArray(**change)
    if good:
        request.check()
    else:
        with pytest.raises(ValueError):
            request.check()


@pytest.mark.parametrize("change, problem", [
    ({"device": "nfet_01v8"}, "unknown resistor 'nfet_01v8'"),
    ({"device": "nokit"}, "unknown resistor 'nokit'"),
    ({"segments": 65}, "from 1 to 64 (got 65)"),
    ({"segments": 2.0}, "segments must be a whole number"),
    ({"segments": True}, "segments must be a whole number"),
    ({"l": 0}, "L must be positive and finite"),
    ({"l": -2.0}, "L must be positive and finite"),
    ({"l": math.inf}, "L must be positive and finite"),
    ({"l": math.nan}, "L must be positive and finite"),
    ({"l": 0.5}, "L=0.5 is below the least L of 0.51"),
    ({"l": 2.005}, "not a whole number of the generator's 0.01 um steps"),
    ({"connection": "ladder"}, "unknown connection 'ladder'"),
    ({"connection": "parallel", "taps": True}, "a parallel one has none"),
    ({"taps": "yes"}, "taps must be True or False"),
    ({"dummies": 3}, "from 0 to 2 (got 3)"),
    ({"ring": "nwell"}, "takes the ring kind psub, not nwell"),
    ({"ring": "pwell"}, "unknown ring kind 'pwell'"),
])
def test_refusals(change, problem):
    with pytest.raises(ValueError, match=re.escape(problem)):
        ResArray(**change).check()


@pytest.mark.parametrize("other", [
    {"l": 3.0}, {"segments": 8}, {"connection": "parallel"}, {"taps": True}, {"dummies": 2},
])
def test_names_follow_every_parameter(other):
    assert ResArray().name != ResArray(**other).name


def test_name_of_the_default():
    assert ResArray().name == "resarray_res_xhigh_po_l2_seg4_series_d1"
    assert ResArray(l=2.5, taps=True).name == "resarray_res_xhigh_po_l2p5_seg4_series_taps_d1"


# record and netlist

def record(**change):
    return dict(ResArray(**change).record("r"), format=1)


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_series_netlist():
    text = netlist(record(segments=4))
    assert ".subckt r a b vss" in text.splitlines()
    assert devices(text) == [
        f"XD1 vss vss vss {MODEL} l=2",
        f"XR1 a n1 vss {MODEL} l=2",
        f"XR2 n1 n2 vss {MODEL} l=2",
        f"XR3 n2 n3 vss {MODEL} l=2",
        f"XR4 n3 b vss {MODEL} l=2",
        f"XD2 vss vss vss {MODEL} l=2",
    ]
    assert text.splitlines()[-1] == ".ends"


def test_tapped_netlist_names_every_joint_a_port():
    text = netlist(record(segments=3, taps=True, dummies=0, l=1.5))
    assert ".subckt r a b t1 t2 vss" in text.splitlines()
    assert devices(text) == [f"XR1 a t1 vss {MODEL} l=1.5", f"XR2 t1 t2 vss {MODEL} l=1.5",
                             f"XR3 t2 b vss {MODEL} l=1.5"]


def test_parallel_netlist():
    text = netlist(record(segments=2, connection="parallel", dummies=2))
    assert devices(text) == [f"XD1 vss vss vss {MODEL} l=2", f"XD2 vss vss vss {MODEL} l=2",
                             f"XR1 a b vss {MODEL} l=2", f"XR2 a b vss {MODEL} l=2",
                             f"XD3 vss vss vss {MODEL} l=2", f"XD4 vss vss vss {MODEL} l=2"]


def test_one_segment_runs_from_a_to_b():
    assert devices(netlist(record(segments=1, dummies=0))) == [f"XR1 a b vss {MODEL} l=2"]


def test_no_m_on_any_line():
    assert not any(" m=" in line for line in devices(netlist(record(segments=12))))


def test_record():
    found = record(segments=3, taps=True)
    assert (found["pattern"], found["ring"]) == ("DRRRD", "psub")
    assert found["nets"] == {"a": "a", "b": "b", "body": "vss", "t1": "t1", "t2": "t2"}
    check(found)


@pytest.mark.parametrize("change, problem", [
    ({"pattern": "DRRD"}, "pattern 'DRRD' is not 'DRRRD'"),
    ({"pattern": "RDRRD"}, "is not 'DRRRD'"),
    ({"connection": "ladder"}, "neither series nor parallel"),
    ({"connection": "parallel"}, "a parallel string has no taps"),
    ({"ring": "nwell"}, "ring is psub, not 'nwell'"),
    ({"nets": {"a": "a", "b": "b", "body": "vss", "t1": "t1"}}, "lacks the nets t2"),
    ({"nets": {"a": "a", "b": "b", "body": "vss", "t1": "t1", "t2": "t2", "t3": "t3"}}, "does not draw: t3"),
    ({"device": "nfet_01v8"}, "unknown device 'nfet_01v8'"),
    ({"taps": 1}, "'taps' must be bool"),
    ({"segments": 0}, "'segments' must be at least 1"),
])
def test_record_refuses(change, problem):
    with pytest.raises(RecordError, match=re.escape(problem)):
        check(dict(record(segments=3, taps=True), **change))


def test_mos_record_refuses_a_resistor():
    mos = {"format": 1, "primitive": "dev", "cell": "d", "device": "res_xhigh_po", "w": 2.0, "l": 0.5, "nf": 2}
    with pytest.raises(RecordError, match="unknown device 'res_xhigh_po'"):
        check(mos)


@pytest.mark.parametrize("length", [0.51, 1.23, 10.0])
def test_body_drawn_as_long_as_asked(length, tmp_path):
    folder = build.cell(ResArray(segments=1, dummies=0, l=length), "r1", tmp_path)
    layout, cell = read_cell(folder / "r1.gds", "r1")
    body = merged(layout, cell, kit.POLY) & merged(layout, cell, kit.POLY_RES)
    assert [round(piece.bbox().height() * kit.DBU, 3) for piece in body.each()] == [length]
