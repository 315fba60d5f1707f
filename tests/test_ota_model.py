import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ustena import ota_model

ROOT = Path(__file__).resolve().parent.parent
LINE = "loop tt: ugf_code5_mhz=828.5, ugf_mhz=940.73, dc_gain_db=54.3, cm_pm_deg=67.4"


def test_the_loop_line_is_read():
    assert ota_model.parse("row loop_gain, met\n" + LINE + "\n", "tt") == {"ugf_mhz": 940.73, "dc_gain_db": 54.3}


@pytest.mark.parametrize("output, message", [
    ("", "0 lines"),
    (LINE + "\n" + LINE, "2 lines"),
    (LINE.replace("ugf_mhz=940.73, ", ""), "no ugf_mhz"),
    (LINE.replace("dc_gain_db=54.3", "dc_gain_db 54.3"), "can't read"),
    (LINE.replace("54.3", "high"), "not a number"),
    (LINE.replace("940.73", "0"), "not a positive number"),
    (LINE.replace("54.3", "nan"), "not a positive number"),
])
def test_a_missing_or_garbled_loop_line_fails(output, message):
    with pytest.raises(ota_model.ModelError, match=message):
        ota_model.parse(output, "tt")


def test_the_line_of_another_corner_is_not_taken():
    with pytest.raises(ota_model.ModelError, match="0 lines"):
        ota_model.parse(LINE, "ss_cold")


def test_the_written_table_reads_back(tmp_path):
    path = tmp_path / "model.toml"
    path.write_text(ota_model.generate({"tt": {"ugf_mhz": 940.73, "dc_gain_db": 54.3},
                                        "ss_hot": {"ugf_mhz": 754.26, "dc_gain_db": 46.33}}))
    amplifiers = ota_model.load(path)
    assert amplifiers["tt"].ugf_hz == pytest.approx(940.73e6)
    assert 20 * math.log10(amplifiers["ss_hot"].dc_gain) == pytest.approx(46.33)
    assert ota_model.typical(path) == amplifiers["tt"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("format = 1", "format = 2"), "format 2"),
    (lambda text: text.replace('name = "tt"', 'name = "ss"'), "no tt corner"),
    (lambda text: text.replace("dc_gain_db = 54.3", "dc_gain_db = -3"), "positive"),
    (lambda text: text.replace("dc_gain_db = 54.3", 'dc_gain_db = "54.3"'), "positive"),
    (lambda text: text.replace("dc_gain_db = 54.3", "dc_gain_db = 54.3\nphase = 1"), "must hold"),
    (lambda text: text.replace("[[corner]]", "[[corner]"), "not TOML"),
])
def test_a_garbled_table_fails(tmp_path, change, message):
    path = tmp_path / "model.toml"
    path.write_text(change(ota_model.generate({"tt": {"ugf_mhz": 940.73, "dc_gain_db": 54.3}})))
    with pytest.raises(ota_model.ModelError, match=message):
        ota_model.load(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(ota_model.ModelError, match="can't read"):
        ota_model.load(tmp_path / "none.toml")


def test_the_committed_table_holds_every_corner_and_names_its_generator():
    text = ota_model.PATH.read_text()
    assert ota_model.GENERATOR in text.splitlines()[0]
    assert list(ota_model.load()) == ota_model.corner_names()


def test_the_sizing_report_is_what_its_generator_prints(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    subprocess.run(["make", "-s", "ota", f"OUT={tmp_path}"], cwd=ROOT, check=True, capture_output=True,
                   env=dict(os.environ, HOME=str(home)))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ota_sizing.py"), str(tmp_path / "ota" / "ota.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert (ROOT / "doc" / "ota_sizing.rst").read_text() == result.stdout
