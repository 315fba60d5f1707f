import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_mirror_bench import FIGURE

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "match.py"
PAIR = """* pair8_n, hand-written
.subckt pair8_n da db ga gb s vss
X0 s ga da vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
Cw0 da db 3e-15
Cw1 ga vss 10e-15
Cw2 gb vss 10.4e-15
Cw3 da vss 5e-15
Cw4 db vss 5e-15
.ends pair8_n
"""


def run_bench(folder, text, *arguments, unset=None):
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist))
    environment.pop(unset, None)

    # the timeout only guards against a hang
    return subprocess.run([sys.executable, str(BENCH), *arguments], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def test_good_run(tmp_path):
    result = run_bench(tmp_path, PAIR, "pair8_n", "ga:gb", "da:db")
    assert result.returncode == 0, result.stderr
    figures = [FIGURE.fullmatch(line) for line in result.stdout.splitlines()]
    named = {found[1]: float(found[2]) for found in figures if found}

    # -0.4 fF against the gates' mean total of 10.2 fF
    assert [found[1] for found in figures if found].count("cap_asym_pct") == 1
    assert named["cap_asym_pct"] == pytest.approx(-3.92, abs=0.005)
    assert named["total_ga_ff"] == pytest.approx(10)
    assert named["total_gb_ff"] == pytest.approx(10.4)
    assert named["total_da_ff"] == pytest.approx(8)
    assert "worst: total(ga) 10 fF against total(gb) 10.4 fF" in result.stdout.splitlines()
    assert (tmp_path / "match.txt").is_file()


@pytest.mark.parametrize("text, arguments, unset, says", [
    (PAIR.replace("10.4e-15", "ten"), ["pair8_n", "ga:gb"], None, "not a number"),
    (PAIR.replace("Cw4 db vss", "Cw4 db"), ["pair8_n", "ga:gb"], None, "Cname net net value"),
    (PAIR, ["pair16_n", "ga:gb"], None, "no subcircuit pair16_n"),
    (PAIR, ["pair8_n", "ga:gc"], None, "twin net gc"),
    (PAIR, ["pair8_n", "ga-gb"], None, "is not NET:NET"),
    (PAIR, ["pair8_n", "ga:gb:da"], None, "is not NET:NET"),
    (PAIR, ["pair8_n"], None, "usage"),
    (PAIR, ["pair8_n", "ga:gb"], "SIGNOFF_NETLIST", "SIGNOFF_NETLIST"),
    (PAIR, ["pair8_n", "ga:gb"], "SIGNOFF_DIR", "SIGNOFF_DIR"),
])
def test_refused(tmp_path, text, arguments, unset, says):
    result = run_bench(tmp_path, text, *arguments, unset=unset)
    assert result.returncode != 0
    assert "match bench:" in result.stderr and says in result.stderr
    assert "cap_asym_pct" not in result.stdout


def test_unreadable_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    result = subprocess.run([sys.executable, str(BENCH), "pair8_n", "ga:gb"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "can't read" in result.stderr
