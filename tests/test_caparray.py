import pytest

from ustena import build
from ustena.audit_bank import rule_problems
from ustena.caparray import MAX_BITS, CapArray, core_shape, place, with_ring
from ustena.netlist import netlist
from ustena.record import RecordError, check


@pytest.mark.parametrize("units, shape", [(1, (1, 1)), (7, (3, 3)), (9, (3, 3)), (10, (3, 5)), (15, (3, 5)),
                                          (31, (5, 7)), (45, (5, 9)), (46, (7, 7))])
def test_core_shape_smallest_then_squarest(units, shape):
    assert core_shape(units) == shape


def test_three_bit_bank_is_the_plan_example_up_to_placement():
    fixed, rows = CapArray(bits=3).check()
    assert fixed == 2
    assert "/".join(rows) == "DDDDD/D122D/DF0FD/D221D/DDDDD"


@pytest.mark.parametrize("bits, fixed, core", [(3, None, (3, 3)), (4, None, (3, 5)), (5, 14, (5, 9)),
                                               (5, None, (5, 7)), (6, None, (7, 9))])
def test_every_bank_obeys_its_rules(bits, fixed, core):
    resolved, rows = CapArray(bits=bits, fixed=fixed).check()
    assert (len(rows) - 2, len(rows[0]) - 2) == core
    assert rule_problems("/".join(rows), bits, resolved, 1) == []


def test_five_bit_filter_bank():
    fixed, rows = CapArray(bits=5, fixed=14).check()
    core = "".join(rows[1:-1])
    assert fixed == 14 and core.count("F") == 14 + 0
    assert [core.count(str(bit)) for bit in range(5)] == [1, 2, 4, 8, 16]


def test_no_ring():
    fixed, rows = CapArray(bits=3, dummies=0).check()
    assert rows == place(3, 2) and "D" not in "".join(rows)
    assert with_ring(rows, 1)[0] == "DDDDD"


@pytest.mark.parametrize("request_, message", [
    (CapArray(device="nokit"), "unknown capacitor"),
    (CapArray(bits=0), "bits must be"),
    (CapArray(bits=MAX_BITS + 1), "bits must be"),
    (CapArray(bits=True), "bits must be"),
    (CapArray(w=1.995), "from 2 to 30"),
    (CapArray(l=30.005), "from 2 to 30"),
    (CapArray(w=2.001), "off the"),
    (CapArray(fixed=3), "even whole number"),
    (CapArray(fixed=-2), "even whole number"),
    (CapArray(bits=5, fixed=12), "fill no core"),
    (CapArray(dummies=2), "0 or 1"),
])
def test_refusals(request_, message):
    with pytest.raises(ValueError, match=message):
        request_.check()


def test_largest_sizes_pass():
    CapArray(bits=MAX_BITS, w=30, l=30).check()


def test_record_and_netlist(tmp_path):
    request = CapArray(bits=3)
    record = check(dict(request.record("bank3"), format=1))
    assert record["nets"] == {"com": "com", "body": "vss", "fix": "fix", "b0": "b0", "b1": "b1", "b2": "b2"}
    lines = netlist(record).splitlines()
    assert lines[1] == ".subckt bank3 com fix b0 b1 b2 vss"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 25
    assert sum(line.startswith("XD") for line in devices) == 16
    assert "XB0_1 b0 com sky130_fd_pr__cap_mim_m3_1 w=2 l=2" in devices
    assert sum(line.startswith("XB2_") for line in devices) == 4
    assert not any(" m=" in line for line in lines)


def test_bank_without_fixed_part_has_no_fix_port():
    record = check(dict(CapArray(bits=4).record("bank4"), format=1))
    assert netlist(record).splitlines()[1] == ".subckt bank4 com b0 b1 b2 b3 vss"


@pytest.mark.parametrize("change, message", [
    (lambda record: record["nets"].pop("b1"), "lacks the nets b1"),
    (lambda record: record.update(pattern="DDD/D0D/DD"), "rows of one length"),
    (lambda record: record.update(pattern="DDDDD/D1X2D/DF0FD/D212D/DDDDD"), "holding only"),
    (lambda record: record.update(device="nokit"), "unknown device"),
    (lambda record: record.update(fixed=-1), "at least 0"),
])
def test_garbled_record(change, message):
    record = dict(CapArray(bits=3).record("bank3"), format=1)
    change(record)
    with pytest.raises(RecordError, match=message):
        check(record)


def test_build_writes_the_three_files(tmp_path):
    folder = build.cell(CapArray(bits=3), "bank3", tmp_path)
    assert sorted(path.name for path in folder.iterdir()) == ["bank3.gds", "bank3.json", "bank3.spice"]
