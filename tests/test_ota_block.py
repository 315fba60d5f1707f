"""The OTA's block: drawn the same twice, its placements audited, and the placer's refusals."""

import json
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ustena import Pair, kit
from ustena.audit import audit
from ustena.mim import Mim
from ustena.place import Block, PlaceError, Placed, build

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "blocks"))
import ota  # noqa: E402


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return [build(ota.block(), tmp_path_factory.mktemp(f"ota{index}")) for index in range(2)]


def flat(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        texts = sorted(str(text) for text in db.Texts(top.begin_shapes_rec(index)).each())
        shapes[(info.layer, info.datatype)] = (region, texts)
    return shapes


def test_rebuilt_twice_gives_the_same_shapes(built):
    first, second = (flat(folder / "ota.gds") for folder in built)
    assert sorted(first) == sorted(second)
    for layer, (region, texts) in first.items():
        other, other_texts = second[layer]
        assert (region ^ other).is_empty(), f"layer {layer} differs"
        assert texts == other_texts, f"labels on {layer} differ"


def test_every_placed_cell_passes_its_audit(built):
    verdicts = audit(built[0])
    failed = [line for verdict in verdicts if not verdict.passed for line in verdict.lines()]
    assert not failed
    names = {verdict.audit.split(".")[0] for verdict in verdicts}
    assert {"placement", "input", "second", "forward", "bias_n", "divider", "c1"} <= names


def unit_pitch(folder, cell):
    layout = db.Layout()
    layout.read(str(folder / "ota.gds"))
    xs = sorted(instance.dcplx_trans.disp.x for instance in layout.cell(cell).each_inst())
    return min(round(upper - lower, 3) for lower, upper in zip(xs, xs[1:]))


@pytest.mark.parametrize("sign", [1, -1])
def test_a_pair_moved_one_pitch_in_the_record_fails(built, tmp_path, sign):
    folder = tmp_path / "ota"
    shutil.copytree(built[0], folder)
    pitch = unit_pitch(folder, "ota_input")
    assert 0.7 <= pitch <= 3.0
    record = json.loads((folder / "ota.json").read_text())
    entry = next(entry for entry in record["placements"] if entry["name"] == "input")
    entry["x"] = round(entry["x"] + sign * pitch, 3)
    (folder / "ota.json").write_text(json.dumps(record))
    verdict = next(verdict for verdict in audit(folder) if verdict.audit == "placement")
    assert not verdict.passed
    assert any(problem.startswith("input:") for problem in verdict.problems)


def test_the_record_maps_every_net_to_the_block(built):
    record = json.loads((built[0] / "ota.json").read_text())
    entry = next(entry for entry in record["placements"] if entry["name"] == "loads2")
    assert entry["record"]["nets"] == {"ga": "cmc2", "gb": "cmc2", "da": "outp", "db": "outm", "s": "vdd",
                                       "body": "vdd"}


def test_the_ports_and_control_nets_are_labelled_in_the_top_cell(built):
    layout = db.Layout()
    layout.read(str(built[0] / "ota.gds"))
    top = layout.cell("ota")
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each()
              if shape.is_text()}
    assert set(ota.ota_ports()) | {"cmc1", "cmc2"} <= labels


# the placer's refusals, found before anything is drawn

def test_a_primitive_net_without_a_block_net_is_refused(tmp_path):
    pair = Placed("input", Pair("nfet_01v8_lvt", 2, 0.3, 2, 4, "ABBA", 1, "psub"),
                  {"ga": "inp", "gb": "inm", "da": "o1m", "db": "o1p", "vss": "vss"})
    with pytest.raises(PlaceError, match="no net for s"):
        Block("nokit_block", [(pair, None)], ["inp"]).draw(tmp_path)


def test_a_block_net_the_primitive_lacks_is_refused(tmp_path):
    mim = Placed("c1", Mim(3, 3, "right"), {"top": "a", "bottom": "b", "plate": "c"})
    with pytest.raises(PlaceError, match="no net plate"):
        Block("nokit_block", [(mim, None)], ["a", "b"]).draw(tmp_path)


def test_a_channel_net_named_twice_is_refused():
    with pytest.raises(PlaceError, match="twice"):
        Block("nokit_block", [], ["a", "b", "a"])


def test_a_mim_leads_both_plates_to_its_side(tmp_path):
    drawing = Mim(3, 3, "left").draw("mim", tmp_path)
    index = drawing.layout.find_layer(*kit.LABEL[kit.MET2])
    labels = {shape.text.string: shape.text.trans.disp.x * drawing.layout.dbu
              for shape in drawing.top.shapes(index).each()}
    plate = drawing.bbox()
    assert set(labels) == {"top", "bottom"}
    assert all(x < 0 for x in labels.values())
    assert plate.x0 < 0
