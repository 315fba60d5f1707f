"""Request records: round trip through JSON, and what read() refuses."""

import json
import re

import pytest

from ustena.record import RecordError, check, read, write

DEV = {"format": 1, "primitive": "dev", "cell": "d4", "device": "nfet_01v8", "w": 2.0, "l": 0.5, "nf": 4}
PAIR = {
    "format": 1, "primitive": "pair", "cell": "p4", "device": "nfet_01v8", "w": 2.0, "l": 0.5,
    "nf": 2, "units": 4, "pattern": "ABBA", "centroid": True, "dummies": 1, "ring": "psub",
    "nets": {"ga": "ga", "gb": "gb", "da": "da", "db": "db", "s": "s", "body": "vss"},
}
MIRROR = {
    "format": 1, "primitive": "mirror", "cell": "m4", "device": "nfet_01v8", "w": 2.0, "l": 0.5,
    "nf": 2, "ratio": "1:2:2", "pattern": "CBRBC", "centroid": True, "dummies": 1, "ring": "psub",
    "nets": {"ref": "ref", "db": "db", "dc": "dc", "s": "s", "body": "vss"},
}
RING = {"format": 1, "primitive": "guardring", "cell": "r1", "kind": "psub", "width": 3.0,
        "height": 2.0, "net": "vss"}
RESARRAY = {
    "format": 1, "primitive": "resarray", "cell": "s3", "device": "res_xhigh_po", "segments": 3, "l": 2.0,
    "connection": "series", "taps": True, "dummies": 1, "ring": "psub", "pattern": "DRRRD",
    "nets": {"a": "a", "b": "b", "body": "vss", "t1": "t1", "t2": "t2"},
}


def save(path, data):
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("record", [DEV, PAIR, MIRROR, RING, RESARRAY],
                         ids=["dev", "pair", "mirror", "guardring", "resarray"])
def test_write_then_read(record, tmp_path):
    path = tmp_path / "cell.json"
    write(record, path)
    assert read(path) == record


def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no request record"):
        read(tmp_path / "absent.json")


def test_file_cut_off(tmp_path):
    text = json.dumps(PAIR)
    path = tmp_path / "cut.json"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(RecordError, match="is not valid JSON"):
        read(path)


BAD = [
    pytest.param([DEV], "must be a JSON object", id="list"),
    pytest.param(dict(DEV, primitive="bank"), "unknown primitive 'bank'", id="primitive"),
    pytest.param({key: value for key, value in DEV.items() if key != "nf"}, "dev record lacks 'nf'",
                 id="missing-nf"),
    pytest.param(dict(DEV, w="2"), "'w' must be float", id="string-w"),
    pytest.param(dict(DEV, nf=True), "'nf' must be int", id="bool-nf"),
    pytest.param(dict(DEV, format=2), "record format 2 is not 1", id="format"),
    pytest.param(dict(PAIR, pattern="ABCA"), "'ABCA' holds slots other than A and B", id="letter"),
    pytest.param(dict(PAIR, pattern="AABA"), "'AABA' does not hold 4 units, half A and half B",
                 id="unequal"),
    pytest.param(dict(PAIR, units=8), "'ABBA' does not hold 8 units", id="unit-count"),
    pytest.param(dict(PAIR, centroid="yes"), "'centroid' must be bool", id="string-centroid"),
    pytest.param(dict(PAIR, centroid=0), "'centroid' must be bool", id="int-centroid"),
    pytest.param({key: value for key, value in PAIR.items() if key != "centroid"},
                 "pair record lacks 'centroid'", id="missing-centroid"),
    pytest.param(dict(MIRROR, pattern="CBRBB"), "does not hold the ratio 1:2:2", id="mirror-count"),
    pytest.param(dict(MIRROR, ratio="1"), "must be 2 to 9 whole numbers", id="mirror-ratio"),
]


@pytest.mark.parametrize("data, problem", BAD)
def test_read_refuses(data, problem, tmp_path):
    path = save(tmp_path / "bad.json", data)
    with pytest.raises(RecordError, match=re.escape(problem)):
        read(path)


@pytest.mark.parametrize("key, value", [("nf", 0), ("w", 0.0), ("l", float("inf")), ("w", -1.0)])
def test_out_of_range_value_fails(key, value):
    record = {"format": 1, "primitive": "dev", "cell": "d", "device": "nfet_01v8",
              "w": 2.0, "l": 0.5, "nf": 4, key: value}
    with pytest.raises(RecordError, match=key):
        check(record)


def test_unknown_device_fails():
    record = {"format": 1, "primitive": "dev", "cell": "d", "device": "nokit",
              "w": 2.0, "l": 0.5, "nf": 4}
    with pytest.raises(RecordError, match="unknown device 'nokit'"):
        check(record)
