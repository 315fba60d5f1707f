"""The ustena command: refused requests leave nothing behind, good ones leave one cell folder."""

import dataclasses
import json

import pytest

from ustena.cli import main, parser
from ustena.device import Device
from ustena.pair import Pair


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


@pytest.mark.parametrize("command, request_class", [("dev", Device), ("pair", Pair)])
def test_size_defaults_are_the_class_defaults(command, request_class):
    args = parsed(f"{command} nfet_01v8")
    fields = {field.name: field.default for field in dataclasses.fields(request_class)}
    assert (args.w, args.l, args.nf) == (fields["w"], fields["l"], fields["nf"]) == (2.0, 0.5, 2)


@pytest.mark.parametrize("command", ["dev", "pair"])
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
