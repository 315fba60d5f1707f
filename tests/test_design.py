"""The design table: made by its generator, read back whole, refused when missing or garbled, and the bank's range."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from ustena import cards, design, filter_rc, ota_model, synth

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def table():
    return design.load()


def test_committed_table_is_what_the_generator_writes():
    assert design.PATH.read_text() == design.generate(ota_model.typical())


def test_first_line_names_the_generator():
    assert design.GENERATOR in design.PATH.read_text().splitlines()[0]


def test_generator_writes_a_table_it_can_read(tmp_path):
    path = tmp_path / "table.toml"
    result = subprocess.run([sys.executable, "-m", "ustena.design", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert design.load(path).segments() == design.load().segments()


def test_table_follows_the_topology(table):
    assert [row["name"] for row in table.resistors] == list(synth.RESISTOR_NAMES)
    assert [row["name"] for row in table.capacitors] == list(synth.CAPACITOR_NAMES)
    assert table.segments()["r1in"] == table.segments()["r1f"]


def test_segment_is_the_cards(table):
    assert table.segment["ohm"] == pytest.approx(cards.segment_ohm(table.segment["l_um"], body_tc=False), rel=1e-5)
    assert table.bank["unit_f"] == pytest.approx(9.245e-15, abs=0)


def test_tau_is_the_typical_bank_times_the_replica_without_a_measured_rc(tmp_path):
    table = design.load(write(tmp_path, design.generate(ota_model.typical(), rc=None)))
    expected = table.tuning["replica_segments"] * table.segment["ohm"] * table.typical_farad * table.tuning["capacitor_factor"]
    assert table.tuning["tau_s"] == pytest.approx(expected, rel=1e-5)
    assert table.tuning["source"].startswith("card formulas")


def test_tau_is_the_one_measured_on_the_filter(table):
    assert table.tuning["tau_s"] == pytest.approx(filter_rc.load()["tau_s"], rel=1e-5)
    assert filter_rc.GENERATOR in table.tuning["source"]


def test_a_measured_rc_of_other_resistors_is_not_used(tmp_path):
    measured = tmp_path / "filter_rc.toml"
    measured.write_text(filter_rc.PATH.read_text().replace("segments = [16,", "segments = [17,"))
    table = design.load(write(tmp_path, design.generate(ota_model.typical(), rc=measured)))
    assert table.tuning["source"].startswith("card formulas")


def test_typical_corner_near_the_typical_code(table):
    # the design RC measured on the schematic put tt 0.66 of a step below the plan's typical code 12
    assert abs(table.figures["card_codes"]["tt"] - table.bank["typical_code"]) <= 1.0


def test_every_case_within_codes_1_to_30(table):
    for name, code in table.figures["card_codes"].items():
        assert 1 <= round(code) <= 30, name


# the bank's range: 1.661 (Cfix + 0.5) <= 0.605 (Cfix + 30.5) in the plan's words, here with the card's own terms

def test_every_locked_corner_is_a_case(table):
    assert sorted(table.figures["card_codes"]) == sorted(design.corners())



@pytest.mark.parametrize("fixed, covered", [(16, True), (17, False)])
def test_fixed_part_bound(fixed, covered):
    bank = dict(design.BANK, fixed_units=fixed)
    if covered:
        design.generate(bank=bank, rc=None)
    else:
        with pytest.raises(design.DesignError, match="does not cover"):
            design.generate(bank=bank, rc=None)


@pytest.mark.parametrize("typical, edge", [(9, "ss_cold"), (10, None), (13, "ff_hot")])
def test_typical_code_bounds(typical, edge):
    bank = dict(design.BANK, typical_code=typical)
    if edge is None:
        design.generate(bank=bank, rc=None)
    else:
        with pytest.raises(design.DesignError, match=f"does not cover .*{edge}"):
            design.generate(bank=bank, rc=None)


def test_codes_needed_by_hand():
    # at tt without the body coefficient the string times fixed + 12 units is tau itself
    segment = cards.segment_ohm(0.51, body_tc=False)
    tau = 64 * segment * 26 * cards.mim_farad(2, 2)
    assert design.needed_code(cards.TYPICAL, 0.51, tau, design.BANK, 64, body_tc=False) == pytest.approx(12.0)

    # 15 % more sheet resistance and 21.6 % more capacitance per unit need fewer units
    high = cards.Passives("tt", "high", "high", 25.0)
    ratio = cards.segment_ohm(0.51, high, body_tc=False) / segment * cards.mim_farad(2, 2, high) / cards.mim_farad(2, 2)
    assert ratio == pytest.approx(1.15 * 1.216, rel=0.01)
    assert design.needed_code(high, 0.51, tau, design.BANK, 64, body_tc=False) == pytest.approx(26 / ratio - 14)


def test_process_moves_no_resistor():
    slow, fast = (cards.Passives(process, "high", "high", -40.0) for process in ("ss", "ff"))
    assert cards.segment_ohm(0.51, slow) == cards.segment_ohm(0.51, fast)


@pytest.mark.parametrize("corner, message", [
    ('[[corner]]\nname = "x"\nvdd = 1.8\ntemp = 27\n', "corner 1 can't be read"),
    ('[[corner]]\nname = "x"\nprocess = "zz"\ntemp = 27\n', "corner 1 can't be read"),
    ("kind = 1\n", "names no corner"),
])
def test_unreadable_corners_fail(tmp_path, corner, message):
    path = tmp_path / "limits.toml"
    path.write_text(corner)
    with pytest.raises(design.DesignError, match=message):
        design.corners(path)


# missing and garbled tables

def write(tmp_path, text):
    path = tmp_path / "table.toml"
    path.write_text(text)
    return path


def test_missing_table(tmp_path):
    with pytest.raises(design.DesignError, match="can't read the design table"):
        design.load(tmp_path / "none.toml")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[bank]", "[bank"), "is not TOML"),
    (lambda text: text.replace("format = 1", "format = 2"), "format 2 is not 1"),
    (lambda text: re.sub(r"(?m)^tau_s = .*\n", "", text), r"\[tuning\] lacks tau_s"),
    (lambda text: text.replace("fixed_units = 14", 'fixed_units = "14"'), "fixed_units must be int"),
    (lambda text: text.replace("fixed_units = 14", "fixed_units = 14\nspare = 1"), "unknown keys spare"),
    (lambda text: re.sub(r"(?m)^segments = \d+", "segments = 0", text, count=1), "r1in has no segment"),
    (lambda text: re.sub(r"(?m)^segments = \d+", "segments = -2", text, count=1), "must be finite and not negative"),
    (lambda text: text.replace('name = "rq"', 'name = "rw"'), "do not follow the filter's topology"),
    (lambda text: text.replace("crossed = true", "crossed = false"), "do not follow the filter's topology"),
    (lambda text: text.replace("typical_code = 12", "typical_code = 32"), "typical code is outside the bank"),
    (lambda text: text.split("[[capacitor]]")[0], r"no \[\[capacitor\]\] rows"),
    (lambda text: text.replace("ohm = ", "ohm = nan #", 1), "must be finite"),
])
def test_garbled_table(tmp_path, change, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(write(tmp_path, change(design.PATH.read_text())))


def test_error_names_the_file(tmp_path):
    path = write(tmp_path, design.PATH.read_text().replace("bits = 5", "bits = 0"))
    with pytest.raises(design.DesignError, match=re.escape(str(path))):
        design.load(path)


def test_the_table_gives_back_the_amplifier_it_was_predistorted_for(table, tmp_path):
    typical = ota_model.typical()
    assert table.amplifier.ugf_hz == pytest.approx(typical.ugf_hz, rel=1e-5)
    assert table.amplifier.dc_gain == pytest.approx(typical.dc_gain, rel=1e-3)
    assert design.load(write(tmp_path, design.generate(synth.IDEAL))).amplifier.ideal
