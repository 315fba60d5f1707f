import pytest

from ustena import build, kit
from ustena.geometry import loops, merged, read_cell
from ustena.mirror import MAX_UNITS, Mirror, place
from ustena.netlist import netlist
from ustena.record import RecordError, check, read


def centres(slots):
    """{letter: mean slot index} of a one-row slot string."""
    found = {}
    for index, letter in enumerate(slots):
        found.setdefault(letter, []).append(index)
    return {letter: sum(indices) / len(indices) for letter, indices in found.items()}


# placement

@pytest.mark.parametrize("counts, centroid, slots", [
    ([1, 1], False, "RB"),
    ([1, 2, 2], False, "RBBCC"),
    ([1, 2, 2], True, "CBRBC"),
    ([1, 4, 4], True, "CBCBRBCBC"),
    ([2, 2], True, "BRRB"),
    ([3, 2, 2], True, "CBRRRBC"),
    ([2, 4, 2, 2, 2], True, "FECBRBBRBCEF"),
    ([2, 4, 12, 16, 4, 1, 2, 2, 1], False, "RRBBBB" + "C" * 12 + "E" * 16 + "FFFFGHHIIJ"),
])
def test_place(counts, centroid, slots):
    assert place(counts, centroid) == slots
    assert [slots.count(letter) for letter in "RBCEFGHIJ"[:len(counts)]] == counts


@pytest.mark.parametrize("counts", [[1, 2, 2], [1, 4, 4], [2, 2], [3, 2, 2], [1, 2, 4, 6], [2, 4, 2, 2, 2]])
def test_centroid_places_every_branch_on_the_centre(counts):
    slots = place(counts, True)
    middle = (len(slots) - 1) / 2
    assert all(centre == middle for centre in centres(slots).values())


@pytest.mark.parametrize("counts", [[1, 1], [1, 2, 3], [3, 3]])
def test_centroid_refuses_two_odd_branches(counts):
    with pytest.raises(ValueError, match="at most one branch with an odd unit count"):
        place(counts, True)


@pytest.mark.parametrize("ratio, good", [("1:23:24", True), ("1:24:24", False)])
def test_unit_count_limit(ratio, good):
    request = Mirror(ratio=ratio)
    assert sum(int(part) for part in ratio.split(":")) in (MAX_UNITS, MAX_UNITS + 1)
    if good:
        request.check()
    else:
        with pytest.raises(ValueError, match=f"more than {MAX_UNITS}"):
            request.check()


def test_centroid_must_be_a_bool():
    with pytest.raises(ValueError, match="True or False"):
        Mirror(ratio="1:2:2", centroid="yes").check()


# record and netlist

RECORD = dict(Mirror("pfet_01v8", ratio="1:2:2", centroid=True).record("m122"), format=1)


def test_record():
    assert (RECORD["pattern"], RECORD["ring"], RECORD["centroid"]) == ("CBRBC", "nwell", True)
    assert RECORD["nets"] == {"ref": "ref", "db": "db", "dc": "dc", "s": "s", "body": "vdd"}
    check(RECORD)


@pytest.mark.parametrize("change, problem", [
    ({"pattern": "CBRRC"}, "does not hold the ratio 1:2:2"),
    ({"pattern": "CBXBC"}, "does not hold the ratio"),
    ({"ratio": "1:2"}, "does not hold the ratio 1:2"),
    ({"ratio": "1:two:2"}, "whole numbers"),
    ({"centroid": 1}, "'centroid' must be bool"),
    ({"nets": {"ref": "ref", "db": "db", "s": "s", "body": "vdd"}}, "lacks the nets dc"),
])
def test_record_refuses(change, problem):
    with pytest.raises(RecordError, match=problem):
        check(dict(RECORD, **change))


def test_netlist_of_1_2_2():
    lines = netlist(RECORD).splitlines()
    assert lines[1] == ".subckt m122 ref db dc s vdd"
    model = "sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2"
    assert lines[2:-1] == [
        f"XD1 vdd vdd vdd vdd {model}",
        f"XC1 dc ref s vdd {model}",
        f"XB1 db ref s vdd {model}",
        f"XR1 ref ref s vdd {model}",
        f"XB2 db ref s vdd {model}",
        f"XC2 dc ref s vdd {model}",
        f"XD2 vdd vdd vdd vdd {model}",
    ]
    assert lines[-1] == ".ends"


# the drawn cell

@pytest.fixture(scope="module")
def mirror144(tmp_path_factory):
    out = tmp_path_factory.mktemp("mirror144")
    return build.cell(Mirror("pfet_01v8", ratio="1:4:4", centroid=True, dummies=2), "m144", out)


def test_one_tap_loop_and_one_well(mirror144):
    layout, cell = read_cell(mirror144 / "m144.gds", "m144")
    assert loops(layout, cell, kit.TAP) == [1]
    assert loops(layout, cell, kit.NWELL) == [0]
    diffs = merged(layout, cell, kit.DIFF)
    assert diffs.count() == 9 + 2 * 2
    assert (diffs - merged(layout, cell, kit.NWELL)).is_empty()


def test_built_record(mirror144):
    record = read(mirror144 / "m144.json")
    assert (record["pattern"], record["dummies"], record["ratio"]) == ("CBCBRBCBC", 2, "1:4:4")


# two rows

def test_two_rows_split_the_grouped_row_in_half():
    _, slots = Mirror("nfet_01v8", 4, 1, 1, "2:4:12:16:4:1:2:2:1", rows=2).check()
    assert slots == "RRBBBBCCCCCCCCCCCCEEEE/EEEEEEEEEEEEFFFFGHHIIJ"


@pytest.mark.parametrize("change, problem", [
    ({"rows": 3}, "1 or 2 rows"),
    ({"rows": True}, "1 or 2 rows"),
    ({"rows": 2, "centroid": True}, "common centroid is drawn in one row"),
    ({"rows": 2, "ratio": "1:2"}, "can't share equally"),
])
def test_rows_refused(change, problem):
    request = Mirror(**{"ratio": "1:1", **change})
    with pytest.raises(ValueError, match=problem):
        request.check()


def test_a_two_row_mirror_is_named_apart():
    assert Mirror(ratio="1:1", rows=2).name != Mirror(ratio="1:1").name
