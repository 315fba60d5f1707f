"""The bank cell: its floorplan's parts from the tables, the drawn cell audited, and one deep n-well under the switches."""

import json
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ustena import kit
from ustena.audit import audit
from ustena.filter_schematic import BANK_PORTS
from ustena.place import PlaceError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "blocks"))
import bank  # noqa: E402


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bank")
    target = bank.build(bank.block(), folder)
    bank.twin(target / "bank.gds", "bank_rc")
    return target


def test_the_channel_holds_every_port_of_the_schematic():
    assert set(BANK_PORTS) <= set(bank.CHANNEL)


@pytest.mark.parametrize("bit", range(5))
def test_each_series_switch_is_its_bits_share_of_the_width(bit):
    devices, _ = bank.tables()
    switch = bank.series(devices, bit).request
    assert switch.w * switch.nf == pytest.approx(devices["switch"]["unit_w"] * 2 ** bit, abs=0)
    assert switch.w == devices["switch"]["finger_w"]
    tie = bank.tie(devices, bit).request
    assert (tie.w, tie.nf) == (devices["tie"]["finger_w"], devices["tie"]["fingers"][bit])


def test_every_placed_cell_passes_its_audit(built):
    verdicts = audit(built)
    failed = [line for verdict in verdicts if not verdict.passed for line in verdict.lines()]
    assert not failed
    names = {verdict.audit.split(".")[0] for verdict in verdicts}
    assert {"placement", "array", *(f"ms{bit}" for bit in range(5)), *(f"mt{bit}" for bit in range(5))} <= names


def finger_pitch(folder, cell):
    layout = db.Layout()
    layout.read(str(folder / "bank.gds"))
    index = layout.find_layer(*kit.POLY)
    xs = sorted({round(item.shape().dbbox().transformed(item.dtrans()).center().x, 3)
                 for item in layout.cell(cell).begin_shapes_rec(index).each()
                 if item.shape().dbbox().height() > item.shape().dbbox().width()})
    return min(round(upper - lower, 3) for lower, upper in zip(xs, xs[1:]))


@pytest.mark.parametrize("sign", [1, -1])
def test_bit_3s_switch_moved_one_pitch_in_the_record_fails(built, tmp_path, sign):
    folder = tmp_path / "bank"
    shutil.copytree(built, folder)
    pitch = finger_pitch(folder, "bank_ms3")
    assert 0.4 <= pitch <= 1.5
    record = json.loads((folder / "bank.json").read_text())
    entry = next(entry for entry in record["placements"] if entry["name"] == "ms3")
    entry["x"] = round(entry["x"] + sign * pitch, 3)
    (folder / "bank.json").write_text(json.dumps(record))
    verdict = next(verdict for verdict in audit(folder) if verdict.audit == "placement")
    assert not verdict.passed
    assert any(problem.startswith("ms3:") for problem in verdict.problems)


def top_of(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(name)


def test_every_port_is_labelled_on_metal_in_the_top_cell(built):
    layout, top = top_of(built / "bank.gds", "bank")
    labels = {shape.text.string for spec in (kit.MET1, kit.MET2, kit.MET3)
              for shape in top.shapes(layout.find_layer(*kit.LABEL[spec])).each() if shape.is_text()}
    assert set(BANK_PORTS) <= labels


def test_one_deep_n_well_lies_under_all_ten_switches(built):
    layout, top = top_of(built / "bank.gds", "bank")
    wells = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.DNWELL))).merged()
    assert wells.count() == 1


def test_the_twin_is_the_same_layout_under_its_own_name(built):
    first, top = top_of(built / "bank.gds", "bank")
    second, twin = top_of(built / "bank_rc.gds", "bank_rc")
    assert second.top_cell().name == "bank_rc"
    for index in first.layer_indexes():
        info = first.get_info(index)
        other = second.find_layer(info.layer, info.datatype)
        assert other is not None, f"the twin lacks {info}"
        mine = db.Region(top.begin_shapes_rec(index))
        theirs = db.Region(twin.begin_shapes_rec(other))
        assert (mine ^ theirs).is_empty(), f"{info} differs"


# ports at the middle of their columns

def labels_of(layout, top, net):
    """(layer, x, y) of every text of net in the top cell, on met1 to met3."""
    found = []
    for spec in (kit.MET1, kit.MET2, kit.MET3):
        for shape in top.shapes(layout.find_layer(*kit.LABEL[spec])).each():
            if shape.is_text() and shape.text.string == net:
                found.append((spec, shape.text.trans.disp.x * layout.dbu, shape.text.trans.disp.y * layout.dbu))
    return found


@pytest.mark.parametrize("net", ["a", "x"])
def test_a_and_x_are_labelled_once_at_the_middle_of_their_column(built, net):
    layout, top = top_of(built / "bank.gds", "bank")
    found = labels_of(layout, top, net)
    assert len(found) == 1 and found[0][0] == kit.MET3
    _, x, y = found[0]
    column = [box for box in (item.shape().dbbox() for item in top.begin_shapes_rec(layout.find_layer(*kit.MET3))
                              .each() if item.cell_index() == top.cell_index())
              if box.contains(db.DPoint(x, y)) and box.height() > box.width()]
    tallest = max(column, key=lambda box: box.height())
    assert tallest.height() > 2.0
    assert y == pytest.approx(tallest.center().y, abs=0.005)


def test_other_nets_keep_a_label_on_every_lead(built):
    layout, top = top_of(built / "bank.gds", "bank")
    assert len([found for found in labels_of(layout, top, "t4") if found[0] == kit.MET2]) >= 3


def test_a_centred_net_without_a_column_is_refused():
    with pytest.raises(PlaceError, match="the centred nets q have no column"):
        bank.Bank("bank", bank.cells(), bank.CHANNEL, stacked=True, centred=("a", "q"))
