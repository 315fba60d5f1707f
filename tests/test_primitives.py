"""Every cell that `make primitives` builds is listed for sign-off and passes its own audit."""

import re
import tomllib
from pathlib import Path

import pytest

from ustena.audit import audit

ROOT = Path(__file__).resolve().parents[1]


def make_cells():
    text = (ROOT / "Makefile").read_text()
    match = re.search(r"^PRIMITIVES = ((?:.*\\\n)*.*)$", text, re.M)
    return match.group(1).replace("\\\n", " ").split()


def test_makefile_and_configuration_list_the_same_cells():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert sorted(make_cells()) == sorted(config["library"]["cells"])


@pytest.mark.parametrize("cell", make_cells())
def test_built_cell_passes_its_audit(cell):
    folder = ROOT / "build" / cell
    assert folder.is_dir(), f"{folder} is not built; run make primitives first"
    failed = [line for verdict in audit(folder) if not verdict.passed for line in verdict.lines()]
    assert failed == []
