"""The OTA's replica follower in a ring of its own that the audit judges, and a ring segment deleted round it."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ustena import build, kit
from ustena.audit import AuditError, audit
from ustena.device import Device
from cellcopy import edited, verdicts

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def ota_copy(tmp_path, patch=None):
    """Copy the package and the OTA's script, apply a deliberate test bug if given, draw the OTA with the copy
    and audit it with the copy's `ustena check --audit-only`; returns the check's exit code and printout."""
    source = tmp_path / "src"
    shutil.copytree(ROOT / "ustena", source / "ustena", ignore=shutil.ignore_patterns("__pycache__"))
    (source / "blocks").mkdir()
    for name in ("ota.py", "ota.toml"):
        shutil.copy(ROOT / "blocks" / name, source / "blocks" / name)
    if patch:
        applied = subprocess.run(["patch", "-p1", "-d", str(source), "-i", str(CASES / patch)],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    env = dict(os.environ, PYTHONPATH=str(source))
    drawn = subprocess.run([sys.executable, "blocks/ota.py", "--out", "build"], cwd=source, env=env,
                           capture_output=True, text=True, timeout=600)
    assert drawn.returncode == 0, drawn.stderr
    checked = subprocess.run([sys.executable, "-m", "ustena.cli", "check", "--audit-only", "build/ota"],
                             cwd=source, env=env, capture_output=True, text=True, timeout=600)
    return checked.returncode, checked.stdout.splitlines()


# the OTA as drawn, then with the replica's ring open

def test_the_ota_passes_with_the_replica_ring_judged(tmp_path):
    status, lines = ota_copy(tmp_path)
    assert status == 0, lines
    assert "AUDIT PASS ota" in lines
    replica = [line for line in lines if " replica.ring " in line]
    assert len(replica) == 1 and replica[0].startswith("PASS  replica.ring one closed tap loop"), replica
    assert "tied to vss" in replica[0]


def test_a_ring_segment_deleted_round_the_replica_fails(tmp_path):
    status, lines = ota_copy(tmp_path, "replica_ring_open.patch")
    assert status == 1, lines
    assert "AUDIT FAIL ota" in lines
    failed = [line for line in lines if line.startswith("FAIL")]
    assert failed, lines
    assert all(line.startswith("FAIL  replica.ring ") for line in failed), failed
    assert any("the ring is open" in line for line in failed), failed


# the Device's ring option

@pytest.mark.parametrize("device, ring, message", [
    ("nfet_01v8", "nwell", "takes the ring kind psub, not nwell"),
    ("pfet_01v8", "psub", "takes the ring kind nwell, not psub"),
    ("nfet_01v8", "pwell_iso", "takes the ring kind psub, not pwell_iso"),
    ("nfet_01v8", "nokit", "unknown ring kind 'nokit'"),
])
def test_a_ring_of_the_wrong_kind_is_refused(device, ring, message):
    with pytest.raises(ValueError, match=message):
        Device(device, ring=ring).check()


def test_the_generator_ring_keeps_its_name_and_record():
    plain = Device("nfet_01v8_lvt", 5, 0.5, 2)
    ringed = Device("nfet_01v8_lvt", 5, 0.5, 2, ring="psub")
    assert plain.name == "dev_nfet_01v8_lvt_w5_l0p5_nf2"
    assert ringed.name == "dev_nfet_01v8_lvt_w5_l0p5_nf2_psub"
    assert "ring" not in plain.record("x")
    assert ringed.record("x")["ring"] == "psub"


@pytest.fixture(scope="module")
def ringed(tmp_path_factory):
    out = tmp_path_factory.mktemp("ringed")
    return {name: build.cell(Device(device, 2, 0.5, 2, ring=kind), name, out)
            for name, device, kind in (("devn", "nfet_01v8", "psub"), ("devp", "pfet_01v8", "nwell"))}


@pytest.mark.parametrize("name", ["devn", "devp"])
def test_a_lone_device_in_its_own_ring_passes_the_ring_audit(ringed, name):
    found = verdicts(ringed[name])
    assert found["ring"].judged and found["ring"].passed, found["ring"].lines()
    assert "around 1 devices, tied to b" in found["ring"].summary
    assert not found["dummy"].judged
    assert found["pattern"].passed and found["pattern"].summary == "A"


def test_a_lone_device_with_the_generator_ring_is_not_judged(tmp_path):
    folder = build.cell(Device("nfet_01v8", 2, 0.5, 2), "devg", tmp_path)
    found = verdicts(folder)
    assert not found["ring"].judged
    assert "generator's own ring" in found["ring"].summary


def drop_tap(layout, cell):
    cell.shapes(layout.layer(*kit.TAP)).clear()


def open_top_side(layout, cell):
    loop = db.Region(cell.shapes(layout.layer(*kit.TAP))).merged()
    box = loop.bbox()
    cut = db.Box(box.center().x - 500, box.top - 1000, box.center().x + 500, box.top)
    shapes = cell.shapes(layout.layer(*kit.TAP))
    kept = db.Region(shapes) - db.Region(cut)
    shapes.clear()
    shapes.insert(kept)


@pytest.mark.parametrize("change, message", [
    (drop_tap, "the cell holds no tap, so it has no ring"),
    (open_top_side, "the ring is open: its tap is one piece with 0 holes, not one"),
])
def test_a_missing_or_open_ring_fails(ringed, tmp_path, change, message):
    found = verdicts(edited(ringed["devn"], tmp_path, change))
    assert found["ring"].problems == [message]
    assert found["pattern"].passed


@pytest.mark.parametrize("ring", ["pwell_iso", "nokit", ""])
def test_a_garbled_ring_in_the_record_cannot_be_audited(ringed, tmp_path, ring):
    copy = edited(ringed["devn"], tmp_path, record={"ring": ring})
    with pytest.raises(AuditError, match="a lone device's ring is psub or nwell"):
        audit(copy)
