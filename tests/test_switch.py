import dataclasses
import json
import shutil

import klayout.db as db
import pytest

from ustena import build, kit
from ustena.cli import main, parser
from ustena.guardring import GuardRing, draw_ring
from ustena.layout import Box, Drawing
from ustena.netlist import netlist
from ustena.record import RecordError, check
from ustena.switch import LEAST_L, Switch
from test_cli import check as check_cell

SWITCH = {"format": 1, "primitive": "switch", "cell": "sw", "device": "nfet_01v8_lvt", "w": 2.0, "l": 0.35,
          "nf": 2, "ring": "pwell_iso",
          "nets": {"d": "d", "g": "g", "s": "s", "body": "vcm", "well": "vdd"}}
RING = {"format": 1, "primitive": "guardring", "cell": "ri", "kind": "pwell_iso", "width": 6.0,
        "height": 4.0, "net": "vcm", "well": "vdd"}


# requests

@pytest.mark.parametrize("l, passes", [(LEAST_L - kit.GRID, False), (LEAST_L, True)])
def test_least_l(l, passes):
    request = Switch(l=l)
    if passes:
        assert request.check() is not None
    else:
        with pytest.raises(ValueError, match=r"L=0.345 is below 0.35 um: .*reverse short-channel effect"):
            request.check()


def test_defaults():
    assert Switch() == Switch("nfet_01v8_lvt", 2.0, 0.35, 2, "vcm", "vdd")
    assert Switch("nfet_01v8").check()


@pytest.mark.parametrize("request_, problem", [
    (Switch("pfet_01v8_lvt"), "pfet_01v8_lvt is a PMOS"),
    (Switch("pfet_01v8", l=0.5), "pfet_01v8 is a PMOS"),
    (Switch("nokit"), "unknown device 'nokit'"),
    (Switch(w=0.5), "W=0.5 is below 1.0"),
    (Switch(l=0.0), "W and L must be positive"),
    (Switch(nf=0), "nf must be a positive"),
    (Switch(body="9vcm"), "name '9vcm' must start with a letter"),
    (Switch(well="v-dd"), "name 'v-dd' must start with a letter"),
    (Switch(body=""), "name '' must start with a letter"),
    (Switch(body="vdd"), "both on vdd"),
    (Switch(body="s"), r"may not take the port names d, g and s \(got s\)"),
    (Switch(well="g"), r"may not take the port names d, g and s \(got g\)"),
], ids=lambda value: value if isinstance(value, str) else None)
def test_refused(request_, problem):
    with pytest.raises(ValueError, match=problem):
        request_.check()


@pytest.mark.parametrize("other", [{"w": 3.0}, {"l": 0.5}, {"nf": 4}, {"device": "nfet_01v8"},
                                   {"body": "vmid"}, {"well": "vpwr"}])
def test_names_follow_every_parameter(other):
    assert Switch().name != Switch(**other).name


def test_ring_refuses_a_well_net_on_one_net_kinds():
    with pytest.raises(ValueError, match="a psub ring has one net"):
        GuardRing("psub", 3, 2, "vss", "vdd").check()


def test_ring_kind_defaults():
    assert (GuardRing("psub").net, GuardRing("psub").well) == ("vss", None)
    assert (GuardRing("nwell").net, GuardRing("nwell").well) == ("vdd", None)
    assert (GuardRing("pwell_iso").net, GuardRing("pwell_iso").well) == ("vcm", "vdd")


def test_one_net_ring_drawing_refuses_pwell_iso():
    with pytest.raises(ValueError, match="draw it with draw_isolated_ring"):
        draw_ring(Drawing("x"), "pwell_iso", Box(0, 0, 3, 2), "vcm")


# records and netlists

def test_netlist_line():
    lines = netlist(SWITCH).splitlines()
    assert lines[1:] == [".subckt sw d g s vcm vdd",
                         "XM1 d g s vcm sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=2", ".ends"]


def test_netlist_follows_the_record_nets():
    record = dict(SWITCH, nf=4, w=3.0, l=0.5, nets=dict(SWITCH["nets"], body="vmid", well="vpwr"))
    assert netlist(record).splitlines()[1:3] == [
        ".subckt sw d g s vmid vpwr", "XM1 d g s vmid sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 m=4"]


def test_isolated_ring_netlist_has_both_nets():
    assert netlist(RING).splitlines()[1:] == [".subckt ri vcm vdd", ".ends"]


@pytest.mark.parametrize("record, problem", [
    (dict(SWITCH, nets={"d": "d", "g": "g", "s": "s", "body": "vcm"}), "switch record lacks the nets well"),
    (dict(SWITCH, nets=dict(SWITCH["nets"], well="vcm")), "gives two of its nets one name"),
    (dict(SWITCH, ring="psub"), "sits in a pwell_iso ring, not 'psub'"),
    (dict(SWITCH, device="pfet_01v8_lvt"), "a switch is an NMOS"),
    (dict(SWITCH, l=0.345), "a switch takes L of at least 0.35 um, not 0.345"),
    ({key: value for key, value in SWITCH.items() if key != "ring"}, "switch record lacks 'ring'"),
    ({key: value for key, value in RING.items() if key != "well"}, "lacks its well net"),
    (dict(RING, well="vcm"), "body and well are both on vcm"),
    (dict(RING, kind="psub"), "a psub ring record holds no well net"),
    (dict(RING, kind="pwell"), "unknown ring kind 'pwell'"),
], ids=["no-well", "same-nets", "psub-ring", "pmos", "short-l", "no-ring", "ring-no-well", "ring-same-nets",
        "psub-with-well", "ring-kind"])
def test_record_refused(record, problem):
    with pytest.raises(RecordError, match=problem):
        check(record)


def test_a_tie_switchs_source_may_sit_on_its_body():
    assert check(dict(SWITCH, nets=dict(SWITCH["nets"], s="vcm", body="vcm")))


@pytest.mark.parametrize("nets", [{"g": "vcm", "body": "vcm"}, {"d": "n1", "s": "n1"}, {"g": "n1", "d": "n1"},
                                  {"s": "vdd", "well": "vdd"}, {"d": "vdd", "well": "vdd"}],
                         ids=["gate-on-body", "drain-on-source", "gate-on-drain", "source-on-well", "drain-on-well"])
def test_a_switch_net_on_another_is_refused(nets):
    with pytest.raises(RecordError, match="gives two of its nets one name"):
        check(dict(SWITCH, nets=dict(SWITCH["nets"], **nets)))


# the command

def call(argv, out):
    try:
        return main(argv + ["--out", str(out)])
    except SystemExit as exit:
        return exit.code


BAD = [
    ("switch nfet_01v8_lvt --l 0.345", "below 0.35 um"),
    ("switch pfet_01v8_lvt", "is a PMOS"),
    ("switch nokit", "unknown device 'nokit'"),
    ("switch nfet_01v8_lvt --body 9x", "name '9x'"),
    ("switch nfet_01v8_lvt --body vdd", "both on vdd"),
    ("switch nfet_01v8_lvt --well d", "port names d, g and s"),
    ("switch nfet_01v8_lvt --name 1sw", "name '1sw'"),
    ("ring pwell_iso --width 3 --height 2 --net vdd", "both on vdd"),
    ("ring psub --width 3 --height 2 --well vdd", "a psub ring has one net"),
]


@pytest.mark.parametrize("argv, problem", BAD)
def test_bad_input_exits_2_and_writes_nothing(argv, problem, tmp_path, capsys):
    out = tmp_path / "out"
    assert call(argv.split(), out) == 2
    error = capsys.readouterr().err
    assert error.splitlines()[-1].startswith(f"ustena {argv.split()[0]}:")
    assert problem in error
    assert not out.exists() or not any(out.iterdir())


def test_defaults_are_the_class_defaults():
    args = parser().parse_args("switch nfet_01v8_lvt".split())
    fields = {field.name: field.default for field in dataclasses.fields(Switch)}
    assert (args.w, args.l, args.nf, args.body, args.well) == \
        tuple(fields[key] for key in ("w", "l", "nf", "body", "well")) == (2.0, 0.35, 2, "vcm", "vdd")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("switch") / "build"
    assert call("switch nfet_01v8_lvt --w 2 --l 0.35 --nf 2 --name sw".split(), out) == 0
    return out


def test_writes_three_files(built):
    assert sorted(path.name for path in (built / "sw").iterdir()) == ["sw.gds", "sw.json", "sw.spice"]
    record = json.loads((built / "sw" / "sw.json").read_text())
    assert (record["device"], record["l"], record["ring"], record["nets"]["body"]) == \
        ("nfet_01v8_lvt", 0.35, "pwell_iso", "vcm")


def labels(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    found = {}
    for spec in (kit.MET1, kit.MET2):
        index = layout.find_layer(*kit.LABEL[spec])
        if index is None:
            continue
        for shape in layout.cell(name).shapes(index).each():
            found[shape.text_string] = spec
    return found


def test_ports_are_labelled_on_metal(built):
    assert labels(built / "sw" / "sw.gds", "sw") == {"d": kit.MET2, "g": kit.MET2, "s": kit.MET2,
                                                     "vcm": kit.MET1, "vdd": kit.MET1}


def test_check_audit_only_passes(built, monkeypatch, capsys):
    assert check_cell(["--audit-only", "build/sw"], built.parent, monkeypatch) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "AUDIT PASS sw"


def test_check_audit_only_fails_without_deep_nwell(built, tmp_path, monkeypatch, capsys):
    copy = tmp_path / "build" / "sw"
    shutil.copytree(built / "sw", copy)
    layout = db.Layout()
    layout.read(str(copy / "sw.gds"))
    layout.cell("sw").shapes(layout.layer(*kit.DNWELL)).clear()
    layout.write(str(copy / "sw.gds"))
    assert check_cell(["--audit-only", "build/sw"], tmp_path, monkeypatch) == 1
    out = capsys.readouterr().out
    assert "no deep n-well" in out and out.splitlines()[-1] == "AUDIT FAIL sw"


def test_check_of_a_garbled_record_exits_2(built, tmp_path, monkeypatch, capsys):
    copy = tmp_path / "build" / "sw"
    shutil.copytree(built / "sw", copy)
    record = json.loads((copy / "sw.json").read_text())
    del record["nets"]["well"]
    (copy / "sw.json").write_text(json.dumps(record))
    assert check_cell(["--audit-only", "build/sw"], tmp_path, monkeypatch) == 2
    assert "switch record lacks the nets well" in capsys.readouterr().err


def test_isolated_ring_alone(tmp_path):
    folder = build.cell(GuardRing("pwell_iso", 6, 4), "ri", tmp_path)
    assert json.loads((folder / "ri.json").read_text())["well"] == "vdd"
    assert labels(folder / "ri.gds", "ri") == {"vcm": kit.MET1, "vdd": kit.MET1}
