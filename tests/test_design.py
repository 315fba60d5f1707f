"""The design table: made by its generator, read back whole, refused when missing or garbled, and the bank's range."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from ustena import bank_rc, cards, design, filter_rc, ota_model, synth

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


# the card's tau aims at 26 x 0.988 units, which puts low R, low C at 85 C on code 29.59 with 12 fixed units, so a
# table without a measured RC is made here with a typical code of 13
UNMEASURED = dict(design.BANK, typical_code=13)


def test_tau_is_the_typical_bank_times_the_replica_without_a_measured_rc(tmp_path):
    table = design.load(write(tmp_path, design.generate(ota_model.typical(), bank=UNMEASURED, rc=None)))
    units = table.bank["fixed_units"] + table.bank["typical_code"]
    replica_unit = table.bank["unit_f"] + table.bank["wiring_f"]
    expected = (table.tuning["replica_segments"] * table.segment["ohm"] * units * replica_unit
                * table.tuning["capacitor_factor"])
    assert table.tuning["tau_s"] == pytest.approx(expected, rel=1e-5)
    assert table.tuning["source"].startswith("card formulas")


def test_the_plan_without_a_measured_rc_fails_its_sizing():
    with pytest.raises(design.DesignError, match=r"card study low_low_hot needs code 29\.\d\d, outside 1\.5 to 29\.5"):
        design.generate(ota_model.typical(), rc=None)


def test_tau_is_the_one_measured_on_the_filter(table):
    assert table.tuning["tau_s"] == pytest.approx(filter_rc.load()["tau_s"], rel=1e-5)
    assert filter_rc.GENERATOR in table.tuning["source"]


def test_a_measured_rc_of_other_resistors_is_not_used(tmp_path):
    measured = tmp_path / "filter_rc.toml"
    measured.write_text(filter_rc.PATH.read_text().replace("segments = [16,", "segments = [17,"))
    table = design.load(write(tmp_path, design.generate(ota_model.typical(), bank=UNMEASURED, rc=measured)))
    assert table.tuning["source"].startswith("card formulas")


def measured_rc(tmp_path, units, unit_f=None):
    """A design RC of the committed resistors whose filter is on target at units, measured on a replica of unit_f."""
    table = design.load()
    unit_f = table.bank["unit_f"] + table.bank["wiring_f"] if unit_f is None else unit_f
    code = 13
    fixed = table.bank["fixed_units"]
    figures = {"code": code, "f3db_mhz": units / (fixed + code) * synth.f3db(synth.TARGET.response) / 1e6,
               "replica_r_kohm": 364.0, "replica_unit_ff": unit_f * 1e15}
    path = tmp_path / "filter_rc.toml"
    path.write_text(filter_rc.generate(figures, fixed, [row["segments"] for row in table.resistors]))
    return path


def test_rc_measured_on_the_replica_of_today_is_taken_as_it_is(tmp_path):
    path = measured_rc(tmp_path, 25.0)
    table = design.load(write(tmp_path, design.generate(ota_model.typical(), rc=path)))
    assert table.tuning["tau_s"] == pytest.approx(filter_rc.load(path)["tau_s"], rel=1e-5)
    assert "measure it again" not in table.tuning["source"]


@pytest.mark.parametrize("unit_f", [9.245e-15, 10.4e-15])
def test_rc_measured_on_another_replica_unit_follows_the_unit(tmp_path, unit_f):
    path = measured_rc(tmp_path, 25.0, unit_f)
    measured = filter_rc.load(path)
    table = design.load(write(tmp_path, design.generate(ota_model.typical(), rc=path)))
    replica_unit = table.bank["unit_f"] + table.bank["wiring_f"]
    assert table.tuning["tau_s"] == pytest.approx(measured["replica_r_ohm"] * replica_unit * measured["units"], rel=1e-5)
    assert "measure it again (make filter-rc)" in table.tuning["source"]


def test_typical_corner_near_the_typical_code(table):
    # the design RC measured on the schematic puts tt 0.67 of a step below the plan's typical code 14
    assert abs(table.figures["card_codes"]["tt"] - table.bank["typical_code"]) <= 1.0


def test_every_case_within_codes_1_to_30(table):
    for name, code in table.figures["card_codes"].items():
        assert 1 <= round(code) <= 30, name


# the bank's range: 1.661 (Cfix + 0.5) <= 0.605 (Cfix + 30.5) in the plan's words, here with the card's own terms

def test_every_locked_corner_is_a_case(table):
    assert sorted(table.figures["card_codes"]) == sorted(design.corners())


def test_committed_codes_are_within_their_bands(table):
    assert design.sizing_problems(table.figures["study_codes"], table.figures["simulated_codes"]) == []
    assert sorted(table.figures["simulated_codes"]) == sorted(design.corners())
    assert len(table.figures["study_codes"]) == 6


# the sizing: the card study within 1.5 to 29.5, the simulated corners within 3 to 28

INSIDE_STUDY = {"typ_typ_cold": 10.0, "high_high_cold": 4.0, "low_low_hot": 27.0}
INSIDE_CORNERS = {"tt": 13.0, "ss_cold": 6.0, "ff_hot": 24.0}


@pytest.mark.parametrize("code, passes", [(1.49, False), (1.51, True), (29.49, True), (29.51, False)])
def test_study_case_at_the_ends_of_its_band(code, passes):
    problems = design.sizing_problems(dict(INSIDE_STUDY, high_high_cold=code), INSIDE_CORNERS)
    assert (problems == []) == passes
    if not passes:
        assert problems == [f"card study high_high_cold needs code {code:.2f}, outside 1.5 to 29.5"]


@pytest.mark.parametrize("code, passes", [(2.99, False), (3.01, True), (27.99, True), (28.01, False)])
def test_simulated_corner_at_the_ends_of_its_band(code, passes):
    problems = design.sizing_problems(INSIDE_STUDY, dict(INSIDE_CORNERS, ss_cold=code))
    assert (problems == []) == passes
    if not passes:
        assert problems == [f"simulated corner ss_cold needs code {code:.2f}, outside 3 to 28"]


def test_every_case_outside_is_named_in_either_order():
    study = {"high_high_cold": 1.0, "low_low_hot": 30.0}
    for order in (study, dict(reversed(study.items()))):
        problems = design.sizing_problems(order, INSIDE_CORNERS)
        assert sorted(problem.split()[2] for problem in problems) == ["high_high_cold", "low_low_hot"]


@pytest.mark.parametrize("study, corners, message", [
    ({}, INSIDE_CORNERS, "no card study case"),
    (INSIDE_STUDY, {}, "no simulated corner case"),
    (dict(INSIDE_STUDY, low_low_hot=float("nan")), INSIDE_CORNERS, "low_low_hot needs code nan"),
])
def test_missing_or_garbled_cases_fail_the_sizing(study, corners, message):
    with pytest.raises(design.DesignError, match=message):
        design.check_sizing(study, corners)


def units_for(case, code):
    """The filter's units at tt that put one study case of the committed design on code."""
    table = design.load()
    now = design.study_codes(table.segment["l_um"], table.tuning["tau_s"], table.bank)[case]
    units = filter_rc.load()["units"]
    fixed = table.bank["fixed_units"]
    return units * (code + fixed) / (now + fixed)


@pytest.mark.parametrize("case, code, passes", [
    ("high_high_cold", 1.49, False), ("high_high_cold", 1.51, True),
    ("low_low_hot", 29.49, True), ("low_low_hot", 29.51, False),
])
def test_generator_holds_the_study_to_its_band(tmp_path, case, code, passes):
    path = measured_rc(tmp_path, units_for(case, code))
    if passes:
        table = design.load(write(tmp_path, design.generate(ota_model.typical(), rc=path)))
        assert table.figures["study_codes"][case] == pytest.approx(code, abs=0.003)
    else:
        with pytest.raises(design.DesignError, match=rf"card study {case} needs code {code:.2f}, outside"):
            design.generate(ota_model.typical(), rc=path)


@pytest.mark.parametrize("fixed, typical, passes", [(10, 16, False), (12, 14, True), (16, 10, False)])
def test_fixed_part_with_the_measured_rc(fixed, typical, passes):
    # the same 26 units at the typical code keep the resistors, so the measured RC stands
    bank = dict(design.BANK, fixed_units=fixed, typical_code=typical)
    if passes:
        design.generate(ota_model.typical(), bank=bank)
    else:
        with pytest.raises(design.DesignError, match="sizing fails"):
            design.generate(ota_model.typical(), bank=bank)


def test_a_missing_wiring_file_fails_the_generator(tmp_path):
    with pytest.raises(bank_rc.BankRcError, match="can't read the bank's wiring"):
        design.generate(ota_model.typical(), wiring=tmp_path / "none.toml")


def test_codes_needed_by_hand():
    # at tt without the body coefficient the string times 12 + 14 units, each with 1 fF of wiring, is tau itself
    bank = dict(design.BANK, wiring_f=1e-15)
    segment = cards.segment_ohm(0.51, body_tc=False)
    tau = 64 * segment * 26 * (cards.mim_farad(2, 2) + 1e-15)
    assert design.needed_code(cards.TYPICAL, 0.51, tau, bank, 64, body_tc=False) == pytest.approx(14.0)

    # 15 % more sheet resistance and 21.6 % more capacitance per unit need fewer units; the wiring stays
    high = cards.Passives("tt", "high", "high", 25.0)
    ratio = (cards.segment_ohm(0.51, high, body_tc=False) / segment
             * (cards.mim_farad(2, 2, high) + 1e-15) / (cards.mim_farad(2, 2) + 1e-15))
    assert cards.mim_farad(2, 2, high) / cards.mim_farad(2, 2) == pytest.approx(1.216, rel=0.01)
    assert design.needed_code(high, 0.51, tau, bank, 64, body_tc=False) == pytest.approx(26 / ratio - 12)

    # the wiring narrows the spread: without it the same case needs fewer units still
    bare = dict(bank, wiring_f=0.0)
    bare_tau = 64 * segment * 26 * cards.mim_farad(2, 2)
    assert design.needed_code(high, 0.51, bare_tau, bare, 64, body_tc=False) < design.needed_code(
        high, 0.51, tau, bank, 64, body_tc=False)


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
    (lambda text: text.replace("fixed_units = 12", 'fixed_units = "12"'), "fixed_units must be int"),
    (lambda text: text.replace("fixed_units = 12", "fixed_units = 12\nspare = 1"), "unknown keys spare"),
    (lambda text: re.sub(r"(?m)^wiring_f = .*\n", "", text), r"\[bank\] lacks wiring_f"),
    (lambda text: re.sub(r"(?m)^wiring_source = .*\n", "", text), r"\[bank\] lacks wiring_f|lacks wiring_source"),
    (lambda text: re.sub(r"(?m)^wiring_f = .*$", "wiring_f = 0.0", text), r"\[bank\] wiring_f must be positive"),
    (lambda text: re.sub(r"(?m)^wiring_f = .*$", "wiring_f = -1e-15", text), "must be finite and not negative"),
    (lambda text: re.sub(r"(?m)^wiring_f = .*$", 'wiring_f = "1fF"', text), "wiring_f must be float"),
    (lambda text: re.sub(r"(?m)^segments = \d+", "segments = 0", text, count=1), "r1in has no segment"),
    (lambda text: re.sub(r"(?m)^segments = \d+", "segments = -2", text, count=1), "must be finite and not negative"),
    (lambda text: text.replace('name = "rq"', 'name = "rw"'), "do not follow the filter's topology"),
    (lambda text: text.replace("crossed = true", "crossed = false"), "do not follow the filter's topology"),
    (lambda text: text.replace("typical_code = 14", "typical_code = 32"), "typical code is outside the bank"),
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
    assert design.load(write(tmp_path, design.generate(synth.IDEAL, bank=UNMEASURED))).amplifier.ideal


# the bank's wiring file

def wiring_file(tmp_path, text):
    path = tmp_path / "bank_rc.toml"
    path.write_text(text)
    return path


def test_committed_wiring_reads_back_and_reaches_the_table(table):
    wiring_f, source = bank_rc.load()
    assert (table.bank["wiring_f"], table.bank["wiring_source"]) == (wiring_f, source)
    assert bank_rc.WRITER in bank_rc.PATH.read_text().splitlines()[0]


def test_written_wiring_reads_back(tmp_path):
    path = bank_rc.write(1.2345e-15, "the bank cell's \"C-only\" extraction", tmp_path / "bank_rc.toml")
    assert bank_rc.load(path) == (1.2345e-15, "the bank cell's \"C-only\" extraction")


@pytest.mark.parametrize("wiring_f, good", [(1e-18, True), (9.99e-15, True), (0.0, False), (1e-14, False),
                                            (1.035, False), (-1e-15, False)])
def test_wiring_bounds(tmp_path, wiring_f, good):
    path = tmp_path / "bank_rc.toml"
    if good:
        assert bank_rc.load(bank_rc.write(wiring_f, "by hand", path))[0] == wiring_f
    else:
        with pytest.raises(bank_rc.BankRcError, match="wiring_f must be above 0"):
            bank_rc.write(wiring_f, "by hand", path)
        assert not path.exists()


@pytest.mark.parametrize("wiring_f, source", [(True, "by hand"), (float("nan"), "by hand"), ("1e-15", "by hand"),
                                              (1e-15, ""), (1e-15, "two\nlines"), (1e-15, None)])
def test_write_refuses_a_garbled_value(tmp_path, wiring_f, source):
    with pytest.raises(bank_rc.BankRcError):
        bank_rc.write(wiring_f, source, tmp_path / "bank_rc.toml")
    assert not (tmp_path / "bank_rc.toml").exists()


def test_missing_wiring_file(tmp_path):
    with pytest.raises(bank_rc.BankRcError, match="can't read the bank's wiring"):
        bank_rc.load(tmp_path / "none.toml")


# The committed file's wiring line, whatever value make bank-rc last measured.
WIRING_LINE = next(line for line in bank_rc.PATH.read_text().splitlines()
                   if line.startswith("wiring_f = "))


@pytest.mark.parametrize("old, new, message", [
    ("format = 1", "format = [", "is not TOML"),
    ("format = 1", "format = 2", "format 2 is not 1"),
    ("format = 1", "format = true", "format True is not 1"),
    ("format = 1", "format = 1\nunit_f = 1e-15", "must hold exactly"),
    ("wiring_f = ", "# wiring_f = ", "must hold exactly"),
    (WIRING_LINE, "wiring_f = nan", "must be a number of farads"),
    (WIRING_LINE, "wiring_f = 1.035", "must be above 0 and below"),
    (WIRING_LINE, 'wiring_f = "1.035e-15"', "must be a number of farads"),
    ('source = "', 'source = "" # ', "source must be one line"),
])
def test_garbled_wiring_file(tmp_path, old, new, message):
    text = bank_rc.PATH.read_text()
    assert old in text
    path = wiring_file(tmp_path, text.replace(old, new, 1))
    with pytest.raises(bank_rc.BankRcError, match=message) as caught:
        bank_rc.load(path)
    assert str(path) in str(caught.value)
