"""The ustena command: refused requests leave nothing behind, good ones leave one cell folder."""

import json

import pytest

from ustena.cli import main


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
