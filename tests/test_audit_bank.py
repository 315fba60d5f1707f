"""The bank's dummy and pattern audit: review findings 4, 17 and 19."""

import json
import shutil

import klayout.db as db
import pytest

from test_audit_patched import CASES, FAULTS, patched_build
from ustena import build, kit
from ustena.audit import AuditError, audit
from ustena.audit_bank import rule_problems, worst_offset
from ustena.caparray import CapArray
from ustena.geometry import GeometryError
from ustena.record import RecordError
from cellcopy import edited, verdicts


@pytest.fixture(scope="module")
def bank3(tmp_path_factory):
    return build.cell(CapArray(bits=3), "bank3", tmp_path_factory.mktemp("bank3"))


@pytest.fixture(scope="module")
def bank5(tmp_path_factory):
    return build.cell(CapArray(bits=5, fixed=14), "bank5", tmp_path_factory.mktemp("bank5"))


@pytest.fixture(scope="module")
def bank5_inner(tmp_path_factory):
    """The filter's bank with 12 fixed units, so 2 core slots hold inner dummies at rows 1 and 5."""
    return build.cell(CapArray(bits=5, fixed=12), "bank5i", tmp_path_factory.mktemp("bank5i"))


INNER = [(1, 9), (5, 1)]


def units_by_place(cell):
    """The MiM instances, keyed by (row, column) in the order of their centres."""
    instances = [instance for instance in cell.each_inst() if "cap_mim" in instance.cell.name]
    ys = sorted({round(instance.dbbox().center().y, 2) for instance in instances})
    xs = sorted({round(instance.dbbox().center().x, 2) for instance in instances})
    return {(ys.index(round(instance.dbbox().center().y, 2)), xs.index(round(instance.dbbox().center().x, 2))):
            instance for instance in instances}


def test_good_banks_pass(bank3, bank5):
    for folder in (bank3, bank5):
        found = verdicts(folder)
        assert not found["ring"].judged
        assert found["dummy"].passed and found["pattern"].passed, found


def test_finding_17_dummy_gone_from_the_middle_of_the_top_row(bank5, tmp_path):
    def remove(layout, cell):
        places = units_by_place(cell)
        top = max(row for row, _ in places)
        places[(top, 5)].delete()
    found = verdicts(edited(bank5, tmp_path, remove))
    assert any("a dummy is missing at row 6, column 5" in problem for problem in found["dummy"].problems)
    assert any("DDDDD-DDDDD" in problem for problem in found["pattern"].problems)


def test_dummy_corner_gone(bank3, tmp_path):
    found = verdicts(edited(bank3, tmp_path, lambda layout, cell: units_by_place(cell)[(0, 0)].delete()))
    assert any("a dummy is missing at row 0, column 0" in problem for problem in found["dummy"].problems)


def test_whole_top_row_gone(bank3, tmp_path):
    def remove(layout, cell):
        for (row, _), instance in units_by_place(cell).items():
            if row == 4:
                instance.delete()
    found = verdicts(edited(bank3, tmp_path, remove))
    assert any("4 x 5 slots, the record 5 x 5" in problem for problem in found["dummy"].problems)
    assert not found["pattern"].passed


def test_dummy_top_plate_left_floating_fails(bank3, tmp_path):
    """The met4 tie from a ring unit's top plate to its bottom plate is cut away."""
    def cut(layout, cell):
        unit = units_by_place(cell)[(0, 2)].dbbox()
        shapes = cell.shapes(layout.find_layer(*kit.MET4))
        for shape in list(shapes.each()):
            if unit.contains(shape.dbbox().center()):
                shapes.erase(shape)
    found = verdicts(edited(bank3, tmp_path, cut))
    assert any("row 0, column 2 of the ring is not a dummy tied to vss" in problem
               for problem in found["dummy"].problems)


def test_two_bits_swapped_fails_pattern(bank3, tmp_path):
    """Labels b1 and b2 exchanged: both plates wired, but to the other bit's net."""
    def swap(layout, cell):
        index = layout.find_layer(*kit.LABEL[kit.MET3])
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string in ("b1", "b2"):
                shape.text_string = {"b1": "b2", "b2": "b1"}[shape.text_string]
    found = verdicts(edited(bank3, tmp_path, swap))
    assert any("as DDDDD/D211D" in problem for problem in found["pattern"].problems)
    assert not any(" units, not " in problem for problem in found["pattern"].problems)


def test_finding_4_bit_4_in_one_corner_fails_pattern(tmp_path):
    """Review findings 4 and 19: string and drawing agree, so only the bank's rules and the centroid catch it."""
    _, folder = patched_build(tmp_path, "bank_bit4_corner.patch",
                              ["caparray", "cap_mim_m3_1", "--bits", "5", "--fixed", "14", "--name", "bank5"],
                              FAULTS)
    found = verdicts(folder)
    assert found["dummy"].passed
    problems = found["pattern"].problems
    assert not any("not DDDD" in problem for problem in problems)
    assert any("not point-symmetric" in problem for problem in problems)
    assert any("centroid of bit 4" in problem for problem in problems)


# inner dummies, in the core's spare slots

def test_bank_with_inner_dummies_passes(bank5_inner):
    record = json.loads((bank5_inner / "bank5i.json").read_text())
    rows = record["pattern"].split("/")
    assert [(row, column) for row in range(1, 6) for column in range(1, 10) if rows[row][column] == "D"] == INNER
    found = verdicts(bank5_inner)
    assert found["dummy"].passed and found["pattern"].passed, found
    assert "the ring's 32 slots and the core's 2 spare slots" in found["dummy"].summary


def test_inner_dummy_top_plate_on_a_bit_fails(tmp_path):
    """The deliberate test bug wires the lower inner dummy's top plate to bit 4 and leaves its bottom plate on vss."""
    _, folder = patched_build(tmp_path, "bank_inner_dummy_on_bit.patch",
                              ["caparray", "cap_mim_m3_1", "--bits", "5", "--fixed", "12", "--name", "bank5i"],
                              CASES)
    found = verdicts(folder)
    assert found["dummy"].problems == ["the unit at row 1, column 9 of the core is not a dummy tied to vss "
                                       "(top plate on b4, bottom plate on vss)"]
    assert any("row 1, column 9 is none of the bank's units" in problem for problem in found["pattern"].problems)


def test_inner_dummy_gone_fails(bank5_inner, tmp_path):
    found = verdicts(edited(bank5_inner, tmp_path, lambda layout, cell: units_by_place(cell)[INNER[1]].delete()))
    assert found["dummy"].problems == ["a dummy is missing at row 5, column 1 of the core"]
    assert not found["pattern"].passed


def test_inner_dummy_top_plate_left_floating_fails(bank5_inner, tmp_path):
    """The met4 tie from the upper inner dummy's top plate to its bottom plate is cut away."""
    def cut(layout, cell):
        unit = units_by_place(cell)[INNER[1]].dbbox()
        shapes = cell.shapes(layout.find_layer(*kit.MET4))
        for shape in list(shapes.each()):
            if unit.contains(shape.dbbox().center()):
                shapes.erase(shape)
    found = verdicts(edited(bank5_inner, tmp_path, cut))
    assert len(found["dummy"].problems) == 1
    assert "row 5, column 1 of the core is not a dummy tied to vss" in found["dummy"].problems[0]


def test_record_without_the_inner_dummy_fails(bank5_inner, tmp_path):
    """The record gives the spare pair to the fixed part (14 units), the drawing holds dummies there."""
    record = json.loads((bank5_inner / "bank5i.json").read_text())
    rows = [list(row) for row in record["pattern"].split("/")]
    for row, column in INNER:
        rows[row][column] = "F"
    found = verdicts(edited(bank5_inner, tmp_path, record={"pattern": "/".join(map("".join, rows)), "fixed": 14}))
    assert found["dummy"].passed
    assert any(f"not {'/'.join(map(''.join, rows))}" in problem for problem in found["pattern"].problems)


# the bank's rules, on strings

PLAN = "DDDDD/D212D/DF0FD/D212D/DDDDD"


def test_rules_pass_a_good_string():
    assert rule_problems("DDDDD/D122D/DF0FD/D221D/DDDDD", 3, 2, 1) == []


def test_rules_pass_the_plan_example():
    assert rule_problems(PLAN, 3, 2, 1) == []


def test_rules_catch_a_wrong_weight():
    """Finding 19: an earlier example string gave bit 2 too few units."""
    problems = rule_problems("DDDDD/D1F2D/DF0FD/D2F1D/DDDDD", 3, 2, 1)
    assert any("bit 2 holds 2 units, not 4" in problem for problem in problems)
    assert any("fixed part holds 4 units, not 2" in problem for problem in problems)


@pytest.mark.parametrize("pattern, fixed, message", [
    ("DDDDD/D122D/D0FFD/D221D/DDDDD", 2, "centre slot holds F"),
    ("DDDDDD/D1222D/DF0FFD/D2221D/DDDDDD", 3, "both must be odd"),
    ("DDDDD/D122D/DF0FD/D212D/DDDDD", 2, "not point-symmetric"),
    ("DDDDD/D122D/DF0FD/D221D/DDDDD", 4, "fixed part holds 2 units, not 4"),
    ("DDD/DDD", 0, "no room for a dummy ring"),
])
def test_rules_refuse(pattern, fixed, message):
    assert any(message in problem for problem in rule_problems(pattern, 3, fixed, 1))


INNER_PATTERN = "DDDDDDDDDDD/D4444134FDD/D33F342F2FD/D4F4F0F4F4D/DF2F243F33D/DDF4314444D/DDDDDDDDDDD"


def test_rules_pass_a_point_symmetric_pair_of_inner_dummies():
    assert rule_problems(INNER_PATTERN, 5, 12, 1) == []


def test_rules_judge_the_fixed_part_against_the_record_with_inner_dummies():
    """12 fixed units on either side of the record's count: 10 and 14 both fail."""
    for fixed in (10, 14):
        assert rule_problems(INNER_PATTERN, 5, fixed, 1) == [f"the fixed part holds 12 units, not {fixed}"]


def test_rules_refuse_an_inner_dummy_without_its_reflection():
    """The upper inner dummy swapped with the bit 4 unit beside it: counts hold, symmetry does not."""
    rows = [list(row) for row in INNER_PATTERN.split("/")]
    rows[5][1], rows[5][2] = rows[5][2], rows[5][1]
    problems = rule_problems("/".join(map("".join, rows)), 5, 12, 1)
    assert problems and all("not point-symmetric" in problem for problem in problems)


def test_rules_refuse_a_single_inner_dummy():
    """One spare slot given to bit 4's place leaves bit 4 one unit short and the core asymmetric."""
    rows = [list(row) for row in INNER_PATTERN.split("/")]
    rows[3][1] = "D"
    problems = rule_problems("/".join(map("".join, rows)), 5, 12, 1)
    assert "bit 4 holds 15 units, not 16" in problems
    assert any("not point-symmetric" in problem for problem in problems)


# the centroid limit, on points in dbu

def test_centroid_just_inside_and_just_past_the_limit():
    assert worst_offset({"0": (0, 0), "1": (5, 0)}, (0, 0), kit.DBU)[0] == pytest.approx(0.005)
    worst, name = worst_offset({"0": (0, 0), "1": (0, 6)}, (0, 0), kit.DBU)
    assert worst == pytest.approx(0.006) and name == "bit 1"


def test_centroid_worst_in_both_orders():
    assert worst_offset({"1": (3, 0), "F": (0, 8)}, (0, 0), kit.DBU) == (pytest.approx(0.008), "the fixed part")
    assert worst_offset({"1": (8, 0), "F": (0, 3)}, (0, 0), kit.DBU) == (pytest.approx(0.008), "bit 1")


def test_centroid_five_nm_passes_and_ten_fails(bank3, tmp_path):
    """Bit 1's two units moved up: 5 nm each puts the centroid 5 nm off, 10 nm puts it 10 nm off."""
    def shifted(nm):
        def move(layout, cell):
            record = json.loads((bank3 / "bank3.json").read_text())
            rows = record["pattern"].split("/")
            for (row, column), instance in units_by_place(cell).items():
                if rows[row][column] == "1":
                    instance.transform(db.DTrans(0, nm / 1000))
        return move
    passing = verdicts(edited(bank3, tmp_path / "five", shifted(5)))
    failing = verdicts(edited(bank3, tmp_path / "ten", shifted(10)))
    assert passing["pattern"].passed, passing["pattern"].problems
    assert any("centroid of bit 1 lies 10.0 nm" in problem for problem in failing["pattern"].problems)


def test_wrong_unit_size_fails(tmp_path):
    folder = build.cell(CapArray(bits=1, w=3), "bank1", tmp_path)
    record = json.loads((folder / "bank1.json").read_text())
    record["w"] = 2.0
    (folder / "bank1.json").write_text(json.dumps(record))
    found = verdicts(folder)
    assert any("3 x 2 um capm, not 2 x 2" in problem for problem in found["pattern"].problems)


# inputs that must fail

def test_empty_cell_fails(bank3, tmp_path):
    def clear(layout, cell):
        for instance in list(cell.each_inst()):
            instance.delete()
    with pytest.raises(AuditError, match="no MiM unit"):
        audit(edited(bank3, tmp_path, clear))


def test_loose_capm_fails(bank3, tmp_path):
    def extra(layout, cell):
        cell.shapes(layout.layer(*kit.CAPM)).insert(db.DBox(-20, -20, -18, -18))
    with pytest.raises(AuditError, match="capm pieces but 25 MiM units"):
        audit(edited(bank3, tmp_path, extra))


def test_missing_and_garbled_inputs(bank3, tmp_path):
    copy = tmp_path / "bank3"
    shutil.copytree(bank3, copy)
    (copy / "bank3.json").write_text('{"primitive": "caparray", ')
    with pytest.raises(RecordError):
        audit(copy)
    shutil.copy(bank3 / "bank3.json", copy / "bank3.json")
    (copy / "bank3.gds").write_bytes(b"not a GDS")
    with pytest.raises(GeometryError):
        audit(copy)
    (copy / "bank3.gds").unlink()
    with pytest.raises(GeometryError):
        audit(copy)
