"""Review finding 4 for the resistor string: segments told apart by their terminals, dummies by both ends on vss."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from ustena import build, kit
from ustena.audit import AuditError, audit
from ustena.cli import main
from ustena.geometry import GeometryError
from ustena.resarray import ResArray
from ustena.record import RecordError
from test_audit_patched import patched_build
from cellcopy import cut_record, edited, garble_gds, rename_top_cell, verdicts

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def res8(tmp_path_factory):
    out = tmp_path_factory.mktemp("res8") / "build"
    return build.cell(ResArray(segments=8, l=2.0, dummies=1), "res8", out)


@pytest.fixture(scope="module")
def res5_taps(tmp_path_factory):
    out = tmp_path_factory.mktemp("res5t")
    return build.cell(ResArray(segments=5, taps=True, dummies=2), "res5t", out)


@pytest.fixture(scope="module")
def res3_parallel(tmp_path_factory):
    out = tmp_path_factory.mktemp("res3p")
    return build.cell(ResArray(segments=3, connection="parallel", dummies=0), "res3p", out)


def segments(cell):
    """The kit resistor instances, left to right."""
    found = [instance for instance in cell.each_inst() if instance.cell.name.startswith("sky130_fd_pr__")]
    return sorted(found, key=lambda instance: instance.bbox().left)


def dbu(microns):
    return round(microns / kit.DBU)


# clean strings

@pytest.mark.parametrize("name, summary", [
    ("res8", "DRRRRRRRRD, a series string from a to b, inner joints unlabelled"),
    ("res5_taps", "DDRRRRRDD, a series string from a to b, taps named"),
    ("res3_parallel", "RRR, every segment from a to b"),
])
def test_clean_string_passes(request, name, summary):
    found = audit(request.getfixturevalue(name))
    assert [verdict.audit for verdict in found] == ["ring", "dummy", "pattern"]
    assert all(verdict.judged and verdict.passed for verdict in found), [verdict.lines() for verdict in found]
    assert found[2].summary == summary


def test_check_audit_only_prints_three_passes(res8, monkeypatch, capsys):
    monkeypatch.chdir(res8.parent.parent)
    assert main(["check", "--audit-only", "build/res8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[:2] for line in lines[:3]] == [["PASS", "ring"], ["PASS", "dummy"], ["PASS", "pattern"]]
    assert lines[-1] == "AUDIT PASS res8"


# patched copies: a deliberate bug each, drawn by the copy's own command

def test_dummy_tied_to_a_fails(tmp_path):
    _, folder = patched_build(tmp_path, "resarray_dummy_on_a.patch",
                           ["resarray", "res_xhigh_po", "--segments", "8", "--dummies", "--name", "res8"])
    found = verdicts(folder)
    assert found["ring"].passed
    assert "a dummy is missing at the left end: 0 of 1 found with both ends on vss" in found["dummy"].problems
    assert any("has one end on vss and the other on a" in problem for problem in found["dummy"].problems)
    assert "the GDS holds the segments as ?RRRRRRRRD, not DRRRRRRRRD" in found["pattern"].problems


def test_taps_swapped_fails(tmp_path):
    _, folder = patched_build(tmp_path, "resarray_taps_swapped.patch",
                           ["resarray", "res_xhigh_po", "--segments", "8", "--taps", "--name", "res8t"])
    found = verdicts(folder)
    assert found["ring"].passed and found["dummy"].passed
    assert len(found["pattern"].problems) == 1
    assert found["pattern"].problems[0].startswith("segment 2 at (")
    assert found["pattern"].problems[0].endswith("runs from t1 to t3, not to t2")


# dummies and segments taken away or moved

def test_missing_dummy_fails(res8, tmp_path):
    def change(layout, cell):
        segments(cell)[-1].delete()
    found = verdicts(edited(res8, tmp_path, change))
    assert found["ring"].passed
    assert found["dummy"].problems == ["a dummy is missing at the right end: 0 of 1 found with both ends on vss"]
    assert "the GDS holds the segments as DRRRRRRRR, not DRRRRRRRRD" in found["pattern"].problems


def test_extra_dummies_fail(res8, tmp_path):
    found = verdicts(edited(res8, tmp_path, record={"segments": 6, "dummies": 2, "pattern": "DDRRRRRRDD"}))
    assert "a dummy is missing at the left end: 1 of 2 found with both ends on vss" in found["dummy"].problems


def test_fewer_dummies_requested_fail(res8, tmp_path):
    found = verdicts(edited(res8, tmp_path, record={"segments": 10, "dummies": 0, "pattern": "R" * 10}))
    assert found["dummy"].problems == ["the left end holds 1 dummies, 0 requested",
                                       "the right end holds 1 dummies, 0 requested"]
    assert not found["pattern"].passed


@pytest.mark.parametrize("raise_by, rows", [(0.002, 1), (-0.002, 1), (0.01, 1), (0.011, 2), (-0.011, 2)])
def test_segment_raised_in_its_row(res8, tmp_path, raise_by, rows):
    def change(layout, cell):
        segments(cell)[3].transform(db.Trans(db.Vector(0, dbu(raise_by))))
    pattern = verdicts(edited(res8, tmp_path, change))["pattern"]
    if rows == 1:
        assert pattern.passed, pattern.problems
    else:
        assert pattern.problems == ["the segments stand in 2 rows, not one"]


# the record's connection and size against the GDS

def test_series_gds_fails_a_parallel_record(res8, tmp_path):
    pattern = verdicts(edited(res8, tmp_path, record={"connection": "parallel"}))["pattern"]
    assert len(pattern.problems) == 8
    assert pattern.problems[0].startswith("segment 1 at (")
    assert pattern.problems[0].endswith(", not a, b")


def test_parallel_gds_fails_a_series_record(res3_parallel, tmp_path):
    pattern = verdicts(edited(res3_parallel, tmp_path, record={"connection": "series"}))["pattern"]
    assert pattern.problems[0].endswith("runs from a to the port b, not to an inner joint")


def test_untapped_gds_fails_a_tapped_record(res8, tmp_path):
    nets = {"a": "a", "b": "b", "body": "vss", **{f"t{index}": f"t{index}" for index in range(1, 8)}}
    pattern = verdicts(edited(res8, tmp_path, record={"taps": True, "nets": nets}))["pattern"]
    assert len(pattern.problems) == 1
    assert pattern.problems[0].startswith("segment 1 at (") and ", not to t1" in pattern.problems[0]


@pytest.mark.parametrize("length, passes", [(2.001, True), (2.002, False)])
def test_segment_length_tolerance(res8, tmp_path, length, passes):
    pattern = verdicts(edited(res8, tmp_path, record={"l": length}))["pattern"]
    if passes:
        assert pattern.passed, pattern.problems
    else:
        assert len(pattern.problems) == 10
        assert "of W/L 0.350/2.000, not sky130_fd_pr__res_xhigh_po_0p35 of 0.35/2.002" in pattern.problems[0]


def test_ring_on_wrong_net_fails(res8, tmp_path):
    def change(layout, cell):
        for spec in (kit.MET1, kit.MET2):
            for shape in cell.shapes(layout.layer(*kit.LABEL[spec])).each():
                if shape.is_text() and shape.text_string == "vss":
                    shape.text_string = "gnd"
    found = verdicts(edited(res8, tmp_path, change))
    assert "the ring is tied to gnd, not vss" in found["ring"].problems
    assert "a dummy is missing at the left end: 0 of 1 found with both ends on vss" in found["dummy"].problems


def test_empty_cell_fails_every_audit(res8, tmp_path):
    def change(layout, cell):
        cell.clear()
    found = verdicts(edited(res8, tmp_path, change))
    assert found["ring"].problems == ["the cell holds no tap, so it has no ring"]
    assert not found["dummy"].passed
    assert "the GDS holds the segments as , not DRRRRRRRRD" in found["pattern"].problems


# records and GDS that cannot be audited

def remove(suffix):
    def spoil(folder):
        (folder / f"{folder.name}.{suffix}").unlink()
    return spoil


def bad_pattern(folder):
    path = folder / f"{folder.name}.json"
    path.write_text(json.dumps(dict(json.loads(path.read_text()), pattern="DRRRRRRRD")))


def segment_outside_every_cell(folder):
    """Poly and marker of one more segment drawn in the top cell, left of the ring."""
    gds = folder / f"{folder.name}.gds"
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(folder.name)
    cell.shapes(layout.layer(*kit.POLY)).insert(db.Box(dbu(-5), 0, dbu(-4.65), dbu(2.4)))
    cell.shapes(layout.layer(*kit.POLY_RES)).insert(db.Box(dbu(-5), dbu(0.2), dbu(-4.65), dbu(2.2)))
    layout.write(str(gds))


@pytest.mark.parametrize("spoil, error, message", [
    (remove("json"), RecordError, "no request record at .*res8.json"),
    (cut_record, RecordError, "res8.json is not valid JSON"),
    (bad_pattern, RecordError, "pattern 'DRRRRRRRD' is not 'DRRRRRRRRD'"),
    (remove("gds"), GeometryError, "no GDS at .*res8.gds"),
    (garble_gds, GeometryError, "res8.gds cannot be read"),
    (rename_top_cell, GeometryError, "holds no cell named res8"),
    (segment_outside_every_cell, AuditError, "lies in 0 device cells, not one"),
])
def test_unreadable_string_raises(res8, tmp_path, spoil, error, message):
    folder = edited(res8, tmp_path)
    spoil(folder)
    with pytest.raises(error, match=message):
        audit(folder)


def test_check_of_a_garbled_string_exits_2(res8, tmp_path, monkeypatch, capsys):
    folder = edited(res8, tmp_path / "build")
    garble_gds(folder)
    monkeypatch.chdir(tmp_path)
    assert main(["check", "--audit-only", "build/res8"]) == 2
    assert "res8.gds cannot be read" in capsys.readouterr().err
