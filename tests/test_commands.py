"""The README's commands and Python lines, run as written in a fresh folder."""

import json
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from ustena.cli import parser
from ustena.record import read

ROOT = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
PENDING = ROOT / "signoff" / "pending"
BIN = Path(sys.executable).parent


def blocks(text, language):
    """Bodies of the fenced blocks that open with ```language."""
    return re.findall(rf"^```{language}\n(.*?)^```", text, re.M | re.S)


def usage_lines(text):
    """Every line of the README's usage list, in order."""
    found = [line for block in blocks(text, "") for line in block.splitlines()
             if line.startswith("ustena ")]
    if not found:
        raise ValueError("the README has no usage list of ustena command lines")
    return found


def python_names(text):
    """Names imported from ustena in the README's Python blocks."""
    found = []
    for block in blocks(text, "python"):
        for names in re.findall(r"^from ustena import (.+)$", block, re.M):
            found += [name.strip() for name in names.split(",")]
    if not found:
        raise ValueError("the README's Python section imports nothing from ustena")
    return found


def built_commands():
    commands = parser()._subparsers._group_actions[0].choices
    return set(commands)


def pending_keys():
    return {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()}


def run(line, folder):
    env = dict(os.environ, PATH=f"{BIN}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run(line, shell=True, cwd=folder, env=env, capture_output=True, text=True,
                          timeout=300)


TEXT = README.read_text()
LINES = usage_lines(TEXT)
COMMANDS = built_commands()
BUILT = [line for line in LINES if line.split()[1] in COMMANDS]
NOT_BUILT = [line for line in LINES if line.split()[1] not in COMMANDS]
DRAWING = [line for line in BUILT if line.split()[1] != "check"]
AUDITS = [line for line in BUILT if line.split()[1] == "check" and "--audit-only" in line.split()]
CHECKS = [line for line in BUILT if line.split()[1] == "check" and "--audit-only" not in line.split()]


def test_ustena_on_path():
    assert (BIN / "ustena").is_file(), f"no ustena command beside {sys.executable}"


@pytest.fixture(scope="module")
def readme_runs(tmp_path_factory):
    """Each drawing line and audit, in the README's order, in one fresh folder: {line: (result, folder)}."""
    folder = tmp_path_factory.mktemp("readme")
    return {line: (run(line, folder), folder) for line in DRAWING + AUDITS}


def printed_cell(result):
    """The cell folder that the command printed last, relative to where it ran."""
    return Path(result.stdout.splitlines()[-1])


@pytest.mark.parametrize("line", DRAWING + AUDITS)
def test_readme_line_exits_0(line, readme_runs):
    result, _ = readme_runs[line]
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("line", AUDITS)
def test_readme_audit_passes(line, readme_runs):
    result, _ = readme_runs[line]
    assert result.stdout.splitlines()[-1] == f"AUDIT PASS {Path(line.split()[-1]).name}"


@pytest.mark.parametrize("line", CHECKS)
def test_readme_check_in_the_project_root(line):
    """The full check needs the project's configuration and its built cells."""
    folder = ROOT / line.split()[-1]
    assert folder.is_dir(), f"{folder} is not built; run make primitives first"
    result = run(line, ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert f"AUDIT PASS {folder.name}" in lines
    assert f"pass {folder.name}: no violation" in [line.strip() for line in lines]
    assert lines[-1].startswith("SIGNOFF ")


@pytest.mark.parametrize("line", DRAWING)
def test_readme_line_writes_three_files(line, readme_runs):
    result, folder = readme_runs[line]
    cell = printed_cell(result)
    assert cell.parent == Path("build")
    name = cell.name
    assert sorted(path.name for path in (folder / cell).iterdir()) == \
        [f"{name}.gds", f"{name}.json", f"{name}.spice"]
    assert read(folder / cell / f"{name}.json")["cell"] == name
    assert f".subckt {name} " in (folder / cell / f"{name}.spice").read_text()


@pytest.mark.parametrize("line", DRAWING)
def test_readme_line_record_holds_its_options(line, readme_runs):
    result, folder = readme_runs[line]
    cell = printed_cell(result)
    record = json.loads((folder / cell / f"{cell.name}.json").read_text())
    given = vars(parser().parse_args(shlex.split(line)[1:]))
    shared = {key for key, value in given.items()
              if key in record and key != "pattern" and value is not None}
    assert shared
    assert {key: record[key] for key in shared} == {key: given[key] for key in shared}


def test_readme_pair_line_record(readme_runs):
    line = "ustena pair nfet_01v8 --units 8 --pattern ABBA --dummies 1 --ring psub"
    result, folder = readme_runs[line]
    cell = printed_cell(result)
    record = read(folder / cell / f"{cell.name}.json")
    assert (record["w"], record["l"], record["nf"]) == (2.0, 0.5, 2)
    assert (record["units"], record["pattern"], record["dummies"], record["ring"]) == \
        (8, "ABBAABBA", 1, "psub")


def test_readme_lines_not_built_are_pending():
    """Every command of the README that is not built yet stands in pending; with all built, none is left."""
    missing = [line for line in NOT_BUILT if f"ustena:cli:{line.split()[1]}" not in pending_keys()]
    assert missing == []


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_built_command_is_not_pending(command):
    assert f"ustena:cli:{command}" not in pending_keys()


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_built_command_has_a_readme_line(command):
    assert any(line.split()[1] == command for line in LINES)


def test_the_pair_line_as_a_user_types_it():
    assert "ustena pair nfet_01v8 --units 8 --pattern ABBA --dummies 1 --ring psub" in LINES


def test_audit_line_names_a_folder_the_list_draws(readme_runs):
    drawn = {str(printed_cell(readme_runs[line][0])) for line in DRAWING}
    assert AUDITS
    for line in AUDITS:
        assert line.split()[-1] in drawn


def test_check_line_names_a_cell_the_makefile_builds():
    makefile = (ROOT / "Makefile").read_text()
    assert CHECKS
    for line in CHECKS:
        assert re.search(rf"^{Path(line.split()[-1]).name}:$", makefile, re.M)


def test_python_names_import():
    namespace = {}
    exec(f"from ustena import {', '.join(python_names(TEXT))}", namespace)
    assert {"Device", "Pair", "Mirror", "GuardRing", "Route"} <= set(namespace)


def test_python_block_runs(tmp_path):
    for block in blocks(TEXT, "python"):
        result = subprocess.run([sys.executable, "-c", block], cwd=tmp_path, capture_output=True,
                                text=True, timeout=300)
        assert result.returncode == 0, result.stderr
    for name in ("pair8_n", "mirror122_p"):
        assert sorted(path.name for path in (tmp_path / "build" / name).iterdir()) == \
            [f"{name}.gds", f"{name}.json", f"{name}.spice"]


def test_import_in_a_fresh_process(tmp_path):
    result = subprocess.run([sys.executable, "-c", "from ustena import Pair, GuardRing, Route"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


# the readers themselves

def test_usage_lines_refuse_a_readme_without_them():
    with pytest.raises(ValueError, match="no usage list"):
        usage_lines("# Ustena\n\n```\nmake test\n```\n")


def test_python_names_refuse_a_readme_without_them():
    with pytest.raises(ValueError, match="imports nothing"):
        python_names("```python\nimport ustena\n```\n")


def test_usage_lines_keep_order():
    text = "```\nustena b x\nmake y\nustena a z\n```\n"
    assert usage_lines(text) == ["ustena b x", "ustena a z"]
