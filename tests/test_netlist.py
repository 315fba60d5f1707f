"""Subcircuits written from hand-made request records."""

import json

import pytest

from ustena.netlist import netlist, write_netlist
from ustena.record import RecordError

DEV = {"format": 1, "primitive": "dev", "cell": "d4", "device": "nfet_01v8", "w": 2.0, "l": 0.5, "nf": 4}
NETS = {"ga": "ga", "gb": "gb", "da": "da", "db": "db", "s": "s", "body": "vss"}
PAIR = {
    "format": 1, "primitive": "pair", "cell": "p8", "device": "nfet_01v8", "w": 2.0, "l": 0.5,
    "nf": 2, "units": 8, "pattern": "ABBA/BAAB", "centroid": True, "dummies": 1, "ring": "psub", "nets": NETS,
}
RING = {"format": 1, "primitive": "guardring", "cell": "r1", "kind": "psub", "width": 3.0,
        "height": 2.0, "net": "vss"}


def lines(record):
    return netlist(record).splitlines()


def devices(record, prefix="X"):
    return [line.split() for line in lines(record) if line.startswith(prefix)]


def test_dev_ports():
    assert ".subckt d4 d g s b" in lines(DEV)


def test_dev_one_device_with_fingers_as_m():
    assert [" ".join(fields) for fields in devices(DEV)] == [
        "XM1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4"]


def test_pair_ports_in_order():
    assert ".subckt p8 da db ga gb s vss" in lines(PAIR)


def test_pair_unit_counts():
    assert (len(devices(PAIR, "XA")), len(devices(PAIR, "XB")), len(devices(PAIR, "XD"))) == (4, 4, 4)


def test_pair_a_units_on_a_nets():
    assert {tuple(fields[1:5]) for fields in devices(PAIR, "XA")} == {("da", "ga", "s", "vss")}


def test_pair_b_units_on_b_nets():
    assert {tuple(fields[1:5]) for fields in devices(PAIR, "XB")} == {("db", "gb", "s", "vss")}


def test_pair_dummies_tied_to_body():
    assert {tuple(fields[1:5]) for fields in devices(PAIR, "XD")} == {("vss",) * 4}


@pytest.mark.parametrize("pattern, units, dummies", [
    ("ABBA", 4, 0), ("ABABABAB", 8, 2), ("ABBA/BAAB", 8, 1), ("ABBAABBA/BAABBAAB", 16, 1)])
def test_device_count_follows_pattern(pattern, units, dummies):
    record = dict(PAIR, pattern=pattern, units=units, dummies=dummies)
    rows = pattern.count("/") + 1
    assert len(devices(record)) == units + 2 * dummies * rows


def test_ring_net_is_the_port():
    assert lines(RING)[1:] == [".subckt r1 vss", ".ends"]


def test_write_netlist_missing_record(tmp_path):
    spice = tmp_path / "cell.spice"
    with pytest.raises(RecordError):
        write_netlist(tmp_path / "cell.json", spice)
    assert not spice.exists()


def test_write_netlist_garbled_record(tmp_path):
    record = tmp_path / "cell.json"
    text = json.dumps(PAIR)
    record.write_text(text[:len(text) // 2])
    spice = tmp_path / "cell.spice"
    with pytest.raises(RecordError):
        write_netlist(record, spice)
    assert not spice.exists()
