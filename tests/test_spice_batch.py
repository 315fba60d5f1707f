"""ngspice run with line-buffered output, so that a note on its error stream can't split a printed value."""

import os
import stat

import pytest

from ustena.bench import value
from ustena.spice import SimulationError, batch

# Stands in for ngspice's stdio: unless stdbuf asked for line buffering, the printout leaves in blocks and the
# note from source stepping lands between two pieces of one line, as it did in the op bench at ss_cold.
BLOCKS = """#!/bin/sh
if [ "$_STDBUF_O" = L ]; then
    echo 'x153_margin = 9.9435189816e-01'
    echo 'Note: Starting source stepping' >&2
else
    printf 'x153_margin ='
    echo 'Note: Starting source stepping' >&2
    echo ' 9.9435189816e-01'
fi
"""
FAILING = """#!/bin/sh
echo 'x1_margin = 1.0'
echo 'Error: unknown subckt: sky130_fd_pr__nokit' >&2
"""


def fake_ngspice(folder, script, monkeypatch, keep_path=True):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(script)
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    rest = f"{os.pathsep}{os.environ['PATH']}" if keep_path else ""
    monkeypatch.setenv("PATH", f"{tool.parent}{rest}")


def test_a_note_on_stderr_leaves_the_printed_value_whole(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, BLOCKS, monkeypatch)
    output = batch("* deck\n.end\n", tmp_path / "run", "deck.sp")
    assert value(output, "x153_margin") == pytest.approx(0.99435189816, abs=0)
    assert "Note: Starting source stepping" in (tmp_path / "run" / "ngspice.log").read_text()


def test_an_error_on_stderr_still_fails_the_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, FAILING, monkeypatch)
    with pytest.raises(SimulationError, match="unknown subckt"):
        batch("* deck\n.end\n", tmp_path / "run", "deck.sp")


def test_a_run_without_stdbuf_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, FAILING, monkeypatch, keep_path=False)
    with pytest.raises(SimulationError, match="can't start"):
        batch("* deck\n.end\n", tmp_path / "run", "deck.sp")
