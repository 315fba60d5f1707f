import json
import math
import subprocess
import sys

import klayout.db as db
import pytest

from cellcopy import edited
from ustena import build, kit
from ustena.audit_bank import rule_problems
from ustena.caparray import MAX_BITS, CapArray, core_shape, place, spare_slots, with_ring
from ustena.cli import main
from ustena.magic import RUN_LIMIT_S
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
                                               (5, None, (5, 7)), (6, None, (7, 9)), (5, 12, (5, 9)),
                                               (5, 16, (7, 7)), (5, 18, (7, 7)), (1, 2, (3, 3)), (2, 0, (3, 3)),
                                               (6, 2, (7, 11))])
def test_every_bank_obeys_its_rules(bits, fixed, core):
    resolved, rows = CapArray(bits=bits, fixed=fixed).check()
    assert (len(rows) - 2, len(rows[0]) - 2) == core
    assert rule_problems("/".join(rows), bits, resolved, 1) == []


def test_five_bit_filter_bank():
    fixed, rows = CapArray(bits=5, fixed=14).check()
    core = "".join(rows[1:-1])
    assert fixed == 14 and core.count("F") == 14 + 0
    assert [core.count(str(bit)) for bit in range(5)] == [1, 2, 4, 8, 16]


def core_of(rows):
    return [row[1:-1] for row in rows[1:-1]]


def test_five_bit_bank_with_twelve_fixed_units_has_two_inner_dummies_at_opposite_corners():
    fixed, rows = CapArray(bits=5, fixed=12).check()
    core = core_of(rows)
    assert fixed == 12 and (len(core), len(core[0])) == (5, 9)
    letters = "".join(core)
    assert [letters.count(str(bit)) for bit in range(5)] == [1, 2, 4, 8, 16]
    assert letters.count("F") == 12 and letters.count("D") == 2
    spare = [(row, column) for row in range(5) for column in range(9) if core[row][column] == "D"]
    assert spare == [(0, 8), (4, 0)]
    assert "/".join(rows) == "DDDDDDDDDDD/D4444134FDD/D33F342F2FD/D4F4F0F4F4D/DF2F243F33D/DDF4314444D/DDDDDDDDDDD"


@pytest.mark.parametrize("bits, fixed", [(5, 12), (5, 16), (4, 2), (3, 4), (1, 2), (2, 0), (6, 2), (6, 20)])
def test_spare_slots_are_the_farthest_from_the_centre(bits, fixed):
    core = core_of(CapArray(bits=bits, fixed=fixed).check()[1])
    height, width = len(core), len(core[0])
    distance = {(row, column): math.hypot(row - height // 2, column - width // 2)
                for row in range(height) for column in range(width)}
    spare = [slot for slot in distance if core[slot[0]][slot[1]] == "D"]
    active = [slot for slot in distance if core[slot[0]][slot[1]] != "D"]
    assert len(spare) == spare_slots(bits, fixed) > 0
    assert min(distance[slot] for slot in spare) >= max(distance[slot] for slot in active)
    for row, column in spare:
        assert core[height - 1 - row][width - 1 - column] == "D"


@pytest.mark.parametrize("bits", range(1, MAX_BITS + 1))
def test_a_filled_core_has_no_inner_dummy(bits):
    assert "D" not in "".join(place(bits, CapArray(bits=bits).check()[0]))


def test_a_fixed_part_past_the_core_takes_the_next_core():
    """14 fixed units fill the 5 x 9 core; 16 take the 7 x 7 core with 2 spare slots, 18 fill it."""
    assert [(spare_slots(5, fixed), core_shape(31 + fixed)) for fixed in (12, 14, 16, 18)] == \
        [(2, (5, 9)), (0, (5, 9)), (2, (7, 7)), (0, (7, 7))]
    assert "D" not in "".join(core_of(CapArray(bits=5, fixed=18).check()[1]))
    assert "".join(core_of(CapArray(bits=5, fixed=16).check()[1])).count("D") == 2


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
    (CapArray(bits=5, fixed=13), "even whole number"),
    (CapArray(bits=5, fixed=12, dummies=0), "leave 2 slots of the core to dummies"),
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
    assert record["nets"] == {"com": "com", "body": "vss", "shield": "sh", "fix": "fix", "b0": "b0", "b1": "b1",
                              "b2": "b2"}
    lines = netlist(record).splitlines()
    assert lines[1] == ".subckt bank3 com fix b0 b1 b2 vss sh"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 25
    assert sum(line.startswith("XD") for line in devices) == 16
    assert "XB0_1 b0 com sky130_fd_pr__cap_mim_m3_1 w=2 l=2" in devices
    assert sum(line.startswith("XB2_") for line in devices) == 4
    assert not any(" m=" in line for line in lines)


def test_inner_dummies_are_dummies_in_the_netlist():
    record = check(dict(CapArray(bits=5, fixed=12).record("bank5"), format=1))
    assert record["fixed"] == 12 and "inner" not in record
    lines = netlist(record).splitlines()
    assert lines[1] == ".subckt bank5 com fix b0 b1 b2 b3 b4 vss sh"
    dummies = [line for line in lines if line.startswith("XD")]
    assert len(dummies) == 32 + 2
    assert all(line.split()[1:3] == ["vss", "vss"] for line in dummies)
    assert sum(line.startswith("XF") for line in lines) == 12


def test_bank_without_fixed_part_has_no_fix_port():
    record = check(dict(CapArray(bits=4).record("bank4"), format=1))
    assert netlist(record).splitlines()[1] == ".subckt bank4 com b0 b1 b2 b3 vss sh"


@pytest.mark.parametrize("change, message", [
    (lambda record: record["nets"].pop("b1"), "lacks the nets b1"),
    (lambda record: record["nets"].pop("shield"), "lacks the nets shield"),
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


# the drawn bank with inner dummies

def magic_drc(gds, cell, folder):
    """Magic's full-style DRC on a cell: its count of errors and their reasons.

    Magic makes an empty cell of any name it cannot read, so a cell without the MiM unit under it fails."""
    script = folder / "drc.tcl"
    script.write_text("\n".join(["crashbackups stop", f"gds read {gds}", f"load {cell}", "select top cell",
                                 'puts "DRC_CHILDREN [llength [cellname list children]]"',
                                 "drc style drc(full)", "drc check", "drc catchup",
                                 'puts "DRC_COUNT [drc list count total]"',
                                 'foreach {why boxes} [drc listall why] { puts "DRC_WHY $why" }',
                                 "quit -noprompt", ""]))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_S,
                            stdin=subprocess.DEVNULL)
    lines = result.stdout.splitlines()
    counts = [line.split()[1] for line in lines if line.startswith("DRC_COUNT ")]
    assert result.returncode == 0 and len(counts) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    children = [int(line.split()[1]) for line in lines if line.startswith("DRC_CHILDREN ")]
    assert children and children[0] > 0, f"Magic read no unit of {cell} from {gds}"
    reasons = [line[len("DRC_WHY "):] for line in lines if line.startswith("DRC_WHY ")]
    return int(counts[0]), reasons


@pytest.fixture(scope="module")
def bank12(tmp_path_factory):
    """The command line's 5-bit bank with 12 fixed units."""
    out = tmp_path_factory.mktemp("bank12")
    assert main(["caparray", "cap_mim_m3_1", "--bits", "5", "--fixed", "12", "--dummies", "--name", "x",
                 "--out", str(out)]) == 0
    return out / "x"


def test_command_line_draws_the_bank(bank12):
    assert sorted(path.name for path in bank12.iterdir()) == ["x.gds", "x.json", "x.spice"]
    record = check(json.loads((bank12 / "x.json").read_text()))
    assert record["fixed"] == 12
    assert "".join(core_of(record["pattern"].split("/"))).count("D") == 2


def test_bank_with_inner_dummies_is_drc_clean(bank12, tmp_path):
    assert magic_drc(bank12 / "x.gds", "x", tmp_path) == (0, [])


def test_drc_sees_a_met3_sliver(bank12, tmp_path):
    """The DRC run above must be able to fail: a 0.1 um met3 square beside the bank."""
    def sliver(layout, cell):
        cell.shapes(layout.layer(*kit.MET3)).insert(db.DBox(-30, -30, -29.9, -29.9))
    copy = edited(bank12, tmp_path / "copy", sliver)
    count, reasons = magic_drc(copy / "x.gds", "x", tmp_path)
    assert count > 0 and any("met3.1" in reason for reason in reasons)


def test_drc_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(AssertionError):
        magic_drc(tmp_path / "none.gds", "none", tmp_path)


def test_command_line_refuses_an_odd_fixed_part(tmp_path, capsys):
    assert main(["caparray", "cap_mim_m3_1", "--bits", "5", "--fixed", "13", "--name", "x",
                 "--out", str(tmp_path)]) == 2
    assert "even whole number" in capsys.readouterr().err
    assert not (tmp_path / "x").exists()


def test_command_line_help_says_where_spare_slots_go():
    shown = subprocess.run([sys.executable, "-m", "ustena.cli", "caparray", "--help"], capture_output=True,
                           text=True, timeout=60)
    assert shown.returncode == 0
    assert "core slots left spare hold dummy units" in " ".join(shown.stdout.split())


# shields between the plate tracks and buses

def tracks_by_net(gds, cell):
    """(net, box) of every long met4 track and met3 bus of the bank, nets read through met3, via3 and met4 from the
    top cell's met3 labels; a via3 on capm joins met4 to the top plate, not to the bottom plate's met3."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*spec), name)
              for name, spec in (("met3", kit.MET3), ("via3", kit.VIA3), ("met4", kit.MET4))}
    labels = l2n.make_text_layer(layout.layer(*kit.LABEL[kit.MET3]), "labels")
    landed = layers["via3"] - l2n.make_layer(layout.layer(*kit.CAPM), "capm")
    l2n.register(landed, "landed")
    for name in layers:
        l2n.connect(layers[name])
    l2n.connect(layers["met3"], landed)
    l2n.connect(landed, layers["met4"])
    l2n.connect(layers["via3"], layers["met4"])
    l2n.connect(layers["met3"], labels)
    l2n.extract_netlist()

    def named(layer, box):
        net = l2n.probe_net(layers[layer], box.center())
        return net.name if net is not None and net.name else "(none)"

    tracks, buses = [], []
    for layer, wanted in (("met4", tracks), ("met3", buses)):
        for item in top.begin_shapes_rec(layout.layer(*dict(met3=kit.MET3, met4=kit.MET4)[layer])).each():
            box = item.shape().dbbox().transformed(item.dtrans())
            # a bus of one track is 1 um long, and the shared ones are 1 um wide
            long_side, short_side = (box.width(), box.height()) if layer == "met4" else (box.height(), box.width())
            if long_side >= (4.0 if layer == "met4" else 0.95) and short_side <= (0.45 if layer == "met4" else 1.05) \
                    and long_side > short_side:
                wanted.append((named(layer, box), box))
    return tracks, buses


def neighbours(shapes, across, along, gap):
    """Pairs of shapes whose edges lie within gap of each other across their length and which overlap along it."""
    pairs = []
    for index, (net, box) in enumerate(shapes):
        for other_net, other in shapes[index + 1:]:
            overlap = min(along(box)[1], along(other)[1]) - max(along(box)[0], along(other)[0])
            apart = max(across(box)[0], across(other)[0]) - min(across(box)[1], across(other)[1])
            if 0 < apart <= gap and overlap > 0.5:
                pairs.append((net, other_net))
    return pairs


def unshielded(pairs):
    return [pair for pair in pairs if "sh" not in pair and pair[0] != pair[1]]


@pytest.fixture(scope="module")
def bank14(tmp_path_factory):
    out = tmp_path_factory.mktemp("bank14")
    return build.cell(CapArray(bits=5, fixed=14), "bank14", out) / "bank14.gds"


def test_every_two_neighbouring_plate_tracks_have_a_shield_between(bank14):
    tracks, _ = tracks_by_net(bank14, "bank14")
    pairs = neighbours(tracks, lambda box: (box.bottom, box.top), lambda box: (box.left, box.right), 0.45)
    # each shield track of a channel lies between two plate tracks
    channel_shields = [box for net, box in tracks if net == "sh" and box.right > 0]
    assert len(channel_shields) >= 5
    assert len(pairs) == 2 * len(channel_shields)
    assert not unshielded(pairs)


def test_every_two_neighbouring_buses_have_a_shield_between(bank14):
    _, buses = tracks_by_net(bank14, "bank14")
    # left of the array, where the plates' vertical straps are not
    buses = [(net, box) for net, box in buses if box.right < 0]
    pairs = neighbours(buses, lambda box: (box.left, box.right), lambda box: (box.bottom, box.top), 0.45)
    # com, fix and five bits, and a shield between every two
    assert len(buses) == 13 and len(pairs) == 12
    assert not unshielded(pairs)


def test_every_shield_track_and_bus_is_the_labelled_shield(bank14):
    tracks, buses = tracks_by_net(bank14, "bank14")
    shields = {net for net, _ in tracks + buses} - {"com", "fix", "b0", "b1", "b2", "b3", "b4", "vss"}
    assert shields == {"sh"}


def test_a_shield_track_moved_onto_a_plate_net_is_seen(bank14):
    """The check itself, on a drawing whose two neighbouring tracks are both plate nets."""
    tracks = [("b1", db.DBox(0, 10.0, 30, 10.3)), ("b3", db.DBox(0, 10.7, 30, 11.0)),
              ("sh", db.DBox(0, 11.4, 30, 11.7))]
    pairs = neighbours(tracks, lambda box: (box.bottom, box.top), lambda box: (box.left, box.right), 0.45)
    assert unshielded(pairs) == [("b1", "b3")]
