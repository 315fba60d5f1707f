"""The ustena command: refused requests leave nothing behind, good ones leave one cell folder."""

import dataclasses
import json

import pytest

from ustena.cli import main, parser
from ustena.device import Device
from ustena.mirror import Mirror
from ustena.pair import Pair
from ustena.resarray import ResArray


def call(argv, out):
    try:
        return main(argv + ["--out", str(out)])
    except SystemExit as exit:
        return exit.code


BAD = [
    pytest.param("dev nokit --w 1 --l 0.15", "unknown device 'nokit'", id="device"),
    pytest.param("dev nfet_01v8 --w 0 --l 0.15", "W and L must be positive", id="w-zero"),
    pytest.param("dev nfet_01v8 --w -1 --l 0.15", "W and L must be positive", id="w-negative"),
    pytest.param("dev nfet_01v8 --w 1 --l 0", "W and L must be positive", id="l-zero"),
    pytest.param("dev nfet_01v8 --w 1 --l 0.15 --nf 0", "nf must be a positive", id="nf-zero"),
    pytest.param("dev nfet_01v8 --w 1 --l 0.15 --nf -2", "nf must be a positive", id="nf-negative"),
    pytest.param("pair nfet_01v8 --w 2 --l 0.5 --units 0", "unit count must be a positive", id="units-zero"),
    pytest.param("pair nfet_01v8 --w 2 --l 0.5 --units -4", "unit count must be a positive",
                 id="units-negative"),
    pytest.param("pair nfet_01v8 --w 2 --l 0.5 --units 6 --pattern ABBA", "does not fit 6 units",
                 id="abba-6"),
    pytest.param("pair nfet_01v8 --w 2 --l 0.5 --units 12 --pattern ABBA/BAAB", "does not fit 12 units",
                 id="two-rows-12"),
    pytest.param("pair nfet_01v8 --w 2 --l 0.5 --units 4 --pattern XYZ", "unknown pattern 'XYZ'",
                 id="pattern"),
    pytest.param("pair nfet_01v8 --w 2 --l 0.5 --units 4 --ring pwell", "unknown ring kind 'pwell'",
                 id="pair-ring-kind"),
    pytest.param("ring pwell --width 3 --height 2", "unknown ring kind 'pwell'", id="ring-kind"),
    pytest.param("pair pfet_01v8 --w 2 --l 0.5 --units 4 --ring psub", "takes the ring kind nwell",
                 id="pmos-psub"),
    pytest.param("ring psub --width 0 --height 2", "must have a positive, finite size", id="ring-width-zero"),
    pytest.param("dev nfet_01v8 --w 0.5 --l 0.15", "W=0.5 is below 1.0", id="w-below-wired"),
    pytest.param("dev pfet_01v8_lvt --w 1 --l 0.15", "least L of 0.35", id="l-below-kit"),
    pytest.param("dev nfet_01v8 --w abc --l 0.15", "not a number: 'abc'", id="w-text"),
    pytest.param("pair nfet_01v8 --dummies 5", "from 0 to 4 (got 5)", id="dummies-past-4"),
    pytest.param("pair nfet_01v8 --dummies -1", "from 0 to 4 (got -1)", id="dummies-negative"),
    pytest.param("pair --dummies nfet_01v8", "not a whole number: 'nfet_01v8'", id="dummies-eats-device"),
    pytest.param("mirror nfet_01v8 --ratio 1", "must be 2 to 9 whole numbers", id="ratio-one-branch"),
    pytest.param("mirror nfet_01v8 --ratio 1:2:2:2:2:2:2:2:2:2", "must be 2 to 9 whole numbers", id="ratio-ten-branches"),
    pytest.param("mirror nfet_01v8 --ratio 1:x", "must be 2 to 9 whole numbers", id="ratio-text"),
    pytest.param("mirror nfet_01v8 --ratio 1:-2", "must be 2 to 9 whole numbers", id="ratio-negative"),
    pytest.param("mirror nfet_01v8 --ratio 1:0", "gives a branch no unit", id="ratio-zero"),
    pytest.param("mirror nfet_01v8 --ratio 1:24:24", "takes 49 units, more than 48", id="ratio-49-units"),
    pytest.param("mirror nfet_01v8 --ratio 1:1 --centroid", "R, B are odd", id="centroid-two-odd"),
    pytest.param("mirror pfet_01v8 --ring psub", "takes the ring kind nwell", id="mirror-pmos-psub"),
    pytest.param("mirror nfet_01v8 --dummies 5", "from 0 to 4 (got 5)", id="mirror-dummies-past-4"),
    pytest.param("resarray nfet_01v8", "unknown resistor 'nfet_01v8'", id="resarray-mos"),
    pytest.param("resarray res_xhigh_po --segments 0", "from 1 to 64 (got 0)", id="segments-zero"),
    pytest.param("resarray res_xhigh_po --segments 65", "from 1 to 64 (got 65)", id="segments-past-64"),
    pytest.param("resarray res_xhigh_po --segments x", "not a whole number: 'x'", id="segments-text"),
    pytest.param("resarray res_xhigh_po --l 0.5", "below the least L of 0.51", id="resarray-l-below"),
    pytest.param("resarray res_xhigh_po --l 0", "L must be positive", id="resarray-l-zero"),
    pytest.param("resarray res_xhigh_po --l 2.005", "generator's 0.01 um steps", id="resarray-l-off-step"),
    pytest.param("resarray res_xhigh_po --dummies 3", "from 0 to 2 (got 3)", id="resarray-dummies-past-2"),
    pytest.param("resarray res_xhigh_po --dummies -1", "from 0 to 2 (got -1)", id="resarray-dummies-negative"),
    pytest.param("resarray res_xhigh_po --parallel --taps", "a parallel one has none", id="parallel-taps"),
]


@pytest.mark.parametrize("argv, problem", BAD)
def test_bad_input_exits_2(argv, problem, tmp_path):
    assert call(argv.split(), tmp_path / "out") == 2


@pytest.mark.parametrize("argv, problem", BAD)
def test_bad_input_names_problem(argv, problem, tmp_path, capsys):
    call(argv.split(), tmp_path / "out")
    error = capsys.readouterr().err
    # argparse puts its usage line ahead of the message
    assert error.splitlines()[-1].startswith(f"ustena {argv.split()[0]}:")
    assert problem in error


@pytest.mark.parametrize("argv, problem", BAD)
def test_bad_input_writes_nothing(argv, problem, tmp_path):
    out = tmp_path / "out"
    call(argv.split(), out)
    assert not out.exists() or not any(out.iterdir())
    assert {path.name for path in tmp_path.iterdir()} <= {"out"}


def test_infinite_w_exits_2(tmp_path):
    assert call("dev nfet_01v8 --w inf --l 0.15".split(), tmp_path / "out") == 2


DEV = "dev nfet_01v8 --w 1 --l 0.15 --nf 2 --name d1".split()


@pytest.fixture(scope="module")
def dev_out(tmp_path_factory):
    out = tmp_path_factory.mktemp("dev") / "out"
    assert call(DEV, out) == 0
    return out


@pytest.fixture(scope="module")
def ring_out(tmp_path_factory):
    out = tmp_path_factory.mktemp("ring") / "out"
    assert call("ring psub --width 3 --height 2 --name r1".split(), out) == 0
    return out


def names(folder):
    return sorted(path.name for path in folder.iterdir())


def test_dev_leaves_one_folder(dev_out):
    assert names(dev_out) == ["d1"]


def test_dev_writes_exactly_three_files(dev_out):
    assert names(dev_out / "d1") == ["d1.gds", "d1.json", "d1.spice"]


def test_dev_writes_gds_spice_and_record(dev_out):
    assert all((dev_out / "d1" / name).is_file() for name in ("d1.gds", "d1.json", "d1.spice"))


def test_dev_record_names_cell_and_device(dev_out):
    record = json.loads((dev_out / "d1" / "d1.json").read_text())
    assert (record["cell"], record["device"]) == ("d1", "nfet_01v8")


def test_ring_leaves_one_folder(ring_out):
    assert names(ring_out) == ["r1"]


def test_ring_writes_exactly_three_files(ring_out):
    assert names(ring_out / "r1") == ["r1.gds", "r1.json", "r1.spice"]


def test_ring_record_names_cell_and_kind(ring_out):
    record = json.loads((ring_out / "r1" / "r1.json").read_text())
    assert (record["cell"], record["kind"], record["net"]) == ("r1", "psub", "vss")


def test_dev_twice_replaces_folder(tmp_path):
    out = tmp_path / "out"
    assert call(DEV, out) == 0
    (out / "d1" / "stale.txt").write_text("left from the first run\n")
    assert call(DEV, out) == 0
    assert names(out) == ["d1"]
    assert not (out / "d1" / "stale.txt").exists()


# defaults, as a user types the command

def parsed(line):
    return parser().parse_args(line.split())


@pytest.mark.parametrize("line, dummies", [
    ("pair nfet_01v8", 1),
    ("pair nfet_01v8 --dummies", 1),
    ("pair nfet_01v8 --dummies --ring psub", 1),
    ("pair nfet_01v8 --dummies 0", 0),
    ("pair nfet_01v8 --dummies 3", 3),
])
def test_dummies_option(line, dummies):
    assert parsed(line).dummies == dummies


@pytest.mark.parametrize("command, request_class", [("dev", Device), ("pair", Pair), ("mirror", Mirror)])
def test_size_defaults_are_the_class_defaults(command, request_class):
    args = parsed(f"{command} nfet_01v8")
    fields = {field.name: field.default for field in dataclasses.fields(request_class)}
    assert (args.w, args.l, args.nf) == (fields["w"], fields["l"], fields["nf"]) == (2.0, 0.5, 2)


@pytest.mark.parametrize("command", ["dev", "pair", "mirror"])
def test_help_shows_the_defaults(command, capsys):
    with pytest.raises(SystemExit):
        parser().parse_args([command, "--help"])
    text = " ".join(capsys.readouterr().out.split())
    for shown in ("--w W finger width, um (default: 2)", "--l L length, um (default: 0.5)",
                  "--nf NF fingers (default: 2)"):
        assert shown in text


@pytest.mark.parametrize("device, ring", [
    ("nfet_01v8", "psub"), ("nfet_01v8_lvt", "psub"), ("pfet_01v8", "nwell"), ("pfet_01v8_lvt", "nwell"),
])
def test_ring_defaults_to_the_devices_well(device, ring):
    assert Pair(device).ring == ring
    assert Pair(device).check()


def test_ring_given_is_kept():
    assert Pair("pfet_01v8", ring="psub").ring == "psub"
    with pytest.raises(ValueError, match="takes the ring kind nwell"):
        Pair("pfet_01v8", ring="psub").check()


def test_ring_of_an_unknown_device_is_refused_for_the_device():
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        Pair("nokit").check()


def test_pmos_pair_without_ring_option(tmp_path):
    out = tmp_path / "out"
    assert call("pair pfet_01v8 --units 4 --name p4".split(), out) == 0
    record = json.loads((out / "p4" / "p4.json").read_text())
    assert (record["ring"], record["nets"]["body"]) == ("nwell", "vdd")


@pytest.mark.parametrize("other", [
    {"w": 3.0}, {"l": 1.0}, {"nf": 4}, {"pattern": "ABAB"}, {"units": 8}, {"dummies": 2},
    {"device": "nfet_01v8_lvt"},
])
def test_pair_names_follow_every_parameter(other):
    assert Pair().name != Pair(**other).name
    assert Pair(**other).name == Pair(**other).name


@pytest.mark.parametrize("other", [
    {"w": 3.0}, {"l": 1.0}, {"nf": 4}, {"ratio": "1:2"}, {"centroid": True}, {"dummies": 2},
    {"device": "nfet_01v8_lvt"},
])
def test_mirror_names_follow_every_parameter(other):
    base = Mirror(ratio="2:2")
    assert base.name != Mirror(**dict({"ratio": "2:2"}, **other)).name


@pytest.mark.parametrize("line, dummies", [
    ("resarray res_xhigh_po", 1),
    ("resarray res_xhigh_po --dummies", 1),
    ("resarray res_xhigh_po --dummies --segments 12", 1),
    ("resarray res_xhigh_po --segments 12 --dummies", 1),
    ("resarray res_xhigh_po --dummies 0", 0),
    ("resarray res_xhigh_po --dummies 2", 2),
])
def test_resarray_dummies_option(line, dummies):
    assert parsed(line).dummies == dummies


def test_resarray_defaults_are_the_class_defaults():
    args = parsed("resarray res_xhigh_po")
    request = ResArray()
    assert (args.segments, args.l, args.parallel, args.taps, args.dummies) == \
        (request.segments, request.l, False, request.taps, request.dummies) == (4, 2.0, False, False, 1)


def test_resarray_help_shows_the_defaults(capsys):
    with pytest.raises(SystemExit):
        parser().parse_args(["resarray", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    for shown in ("--segments SEGMENTS segments of the string (default: 4)",
                  "--l L body length of a segment, um (default: 2)", "kit resistor: res_high_po, res_xhigh_po"):
        assert shown in text


@pytest.mark.parametrize("line, connection, taps", [
    ("resarray res_xhigh_po --segments 3 --name r3", "series", False),
    ("resarray res_xhigh_po --segments 3 --taps --name r3", "series", True),
    ("resarray res_xhigh_po --segments 3 --parallel --name r3", "parallel", False),
])
def test_resarray_writes_one_folder(line, connection, taps, tmp_path):
    out = tmp_path / "out"
    assert call(line.split(), out) == 0
    assert names(out) == ["r3"]
    assert names(out / "r3") == ["r3.gds", "r3.json", "r3.spice"]
    record = json.loads((out / "r3" / "r3.json").read_text())
    assert (record["connection"], record["taps"], record["segments"], record["pattern"]) == \
        (connection, taps, 3, "DRRRD")


def test_mirror_defaults():
    args = parsed("mirror pfet_01v8")
    assert (args.ratio, args.centroid, args.dummies, args.ring) == ("1:1", False, 1, None)
    assert Mirror("pfet_01v8").ring == "nwell"


# ustena check

def check(argv, cwd, monkeypatch):
    monkeypatch.chdir(cwd)
    try:
        return main(["check"] + argv)
    except SystemExit as exit:
        return exit.code


@pytest.fixture(scope="module")
def pair_out(tmp_path_factory):
    out = tmp_path_factory.mktemp("pair") / "build"
    assert call("pair nfet_01v8 --name p4".split(), out) == 0
    return out


def test_check_audit_only_passes(pair_out, monkeypatch, capsys):
    assert check(["--audit-only", "build/p4"], pair_out.parent, monkeypatch) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "AUDIT PASS p4"


def test_check_audit_only_fails_on_an_open_ring(pair_out, tmp_path, monkeypatch, capsys):
    import shutil

    import klayout.db as db

    from ustena import kit
    copy = tmp_path / "build" / "p4"
    shutil.copytree(pair_out / "p4", copy)
    layout = db.Layout()
    layout.read(str(copy / "p4.gds"))
    top = layout.top_cell()
    index = layout.layer(*kit.TAP)
    box = top.bbox()
    kept = db.Region(top.shapes(index)) - db.Region(db.Box(box.center().x, box.bottom - 1,
                                                           box.center().x + 1000, box.bottom + 600))
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
    layout.write(str(copy / "p4.gds"))
    assert check(["--audit-only", "build/p4"], tmp_path, monkeypatch) == 1
    out = capsys.readouterr().out
    assert "the ring is open" in out and out.splitlines()[-1] == "AUDIT FAIL p4"


@pytest.mark.parametrize("folder, problem", [
    ("build/absent", "no request record at build/absent/absent.json"),
])
def test_check_of_a_missing_cell_exits_2(folder, problem, tmp_path, monkeypatch, capsys):
    assert check(["--audit-only", folder], tmp_path, monkeypatch) == 2
    assert problem in capsys.readouterr().err


def test_check_needs_a_configuration_listing_the_cell(pair_out, monkeypatch, capsys):
    (pair_out.parent / "signoff").mkdir(exist_ok=True)
    assert check(["build/p4"], pair_out.parent, monkeypatch) == 2
    assert "no configuration under signoff takes its layout of p4" in capsys.readouterr().err


def test_configuration_is_found_by_its_layout_path(tmp_path):
    from ustena.cli import configuration
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "prims.limits.toml").write_text('kind = "analog"\n')
    (tmp_path / "signoff" / "prims.toml").write_text(
        '[library]\ncells = ["p4", "q4"]\nlayout = "build/{cell}/{cell}.gds"\n')
    (tmp_path / "signoff" / "other.toml").write_text(
        '[library]\ncells = ["q4"]\nlayout = "elsewhere/{cell}.gds"\n')
    assert configuration(tmp_path / "build" / "p4", tmp_path) == tmp_path / "signoff" / "prims.toml"
    with pytest.raises(ValueError, match="no configuration"):
        configuration(tmp_path / "build" / "r4", tmp_path)
    (tmp_path / "signoff" / "garbled.toml").write_text("[library\n")
    with pytest.raises(ValueError, match="cannot be read"):
        configuration(tmp_path / "build" / "p4", tmp_path)
