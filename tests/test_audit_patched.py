"""Review finding 4: layouts that LVS accepts but the requested pattern rules out, drawn by patched copies."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ustena.audit import audit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


def patched_build(tmp_path, patch, command, folder=CASES):
    """Copy the package, apply a deliberate test bug from folder, and draw one cell with the copy's command."""
    source = tmp_path / "src"
    shutil.copytree(ROOT / "ustena", source / "ustena", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-d", str(source), "-i", str(folder / patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    project = tmp_path / "project"
    project.mkdir()
    env = dict(os.environ, PYTHONPATH=str(source))
    drawn = subprocess.run([sys.executable, "-m", "ustena.cli"] + command + ["--out", "build"],
                           cwd=project, env=env, capture_output=True, text=True, timeout=300)
    assert drawn.returncode == 0, drawn.stderr
    return project, project / drawn.stdout.split()[-1]


def verdicts(folder):
    return {verdict.audit: verdict for verdict in audit(folder)}


def test_mirror_grouped_fails_pattern(tmp_path):
    _, folder = patched_build(tmp_path, "mirror_grouped.patch",
                              ["mirror", "pfet_01v8", "--ratio", "1:2:2", "--centroid", "--name", "m122"])
    found = verdicts(folder)
    assert found["ring"].passed and found["dummy"].passed
    assert any("as RBBCC, not CBRBC" in problem for problem in found["pattern"].problems)
    assert any("centroids" in problem for problem in found["pattern"].problems)


def test_pair_rows_split_fails_pattern(tmp_path):
    _, folder = patched_build(tmp_path, "pair_rows_split.patch",
                              ["pair", "nfet_01v8", "--units", "8", "--pattern", "ABBA/BAAB", "--name", "p8"])
    found = verdicts(folder)
    assert any("as AAAA/BBBB, not ABBA/BAAB" in problem for problem in found["pattern"].problems)


@pytest.fixture(scope="module")
def aabb(tmp_path_factory):
    return patched_build(tmp_path_factory.mktemp("aabb"), "pair_aabb.patch",
                         ["pair", "nfet_01v8", "--units", "4", "--pattern", "ABBA", "--name", "p4"])


def test_pair_aabb_fails_pattern(aabb):
    _, folder = aabb
    found = verdicts(folder)
    assert found["ring"].passed and found["dummy"].passed
    assert any("as AABB, not ABBA" in problem for problem in found["pattern"].problems)


def test_pair_aabb_passes_lvs(aabb):
    """The point of the audit: signoff's LVS matches the AABB pair to the ABBA netlist."""
    project, _ = aabb
    (project / "signoff").mkdir()
    (project / "signoff" / "aabb.toml").write_text(
        'kind = "analog"\nkit = "sky130"\n[library]\ncells = ["p4"]\n'
        'layout = "build/{cell}/{cell}.gds"\nschematic = "build/{cell}/{cell}.spice"\n')
    run = subprocess.run(["signoff", "run", "signoff/aabb.toml", "--only", "lvs"], cwd=project,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    assert any(line.startswith("PASS  lvs") for line in run.stdout.splitlines()), run.stdout
