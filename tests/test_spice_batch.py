"""ngspice's two streams read apart: a note on the error stream can't split a printed value."""

import os
import stat

import pytest

from ustena.bench import value
from ustena.spice import SimulationError, batch

# writes the value in two pieces to stdout with a note to stderr between them, as ngspice did at ss_cold
SPLITTING = """#!/bin/sh
printf 'x153_margin =' 
printf 'Note: Starting source stepping\\n' >&2
printf ' 9.9435189816e-01\\n'
"""
FAILING = """#!/bin/sh
echo 'x1_margin = 1.0'
echo 'Error: unknown subckt: sky130_fd_pr__nokit' >&2
"""


def fake_ngspice(folder, script, monkeypatch):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(script)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")


def test_a_note_on_stderr_leaves_the_printed_value_whole(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, SPLITTING, monkeypatch)
    output = batch("* deck\n.end\n", tmp_path / "run", "deck.sp")
    assert value(output, "x153_margin") == pytest.approx(0.99435189816, abs=0)
    assert "Note: Starting source stepping" in (tmp_path / "run" / "ngspice.log").read_text()


def test_an_error_on_stderr_still_fails_the_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, FAILING, monkeypatch)
    with pytest.raises(SimulationError, match="unknown subckt"):
        batch("* deck\n.end\n", tmp_path / "run", "deck.sp")
