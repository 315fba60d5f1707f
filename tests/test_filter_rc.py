"""The tuning search's design RC: the units and tau from the ac bench's figures, and its table."""

import pytest

from ustena import design, filter_rc, synth
from ustena.filter_rc import RcError

FIGURES = {"code": 12, "f3db_mhz": 16.0, "replica_r_kohm": 400.0, "replica_unit_ff": 10.0}
FIXED = 14
SEGMENTS = [16, 16, 9, 20, 7, 7, 30, 67, 10, 10]


# the units and tau

def test_units_and_tau_by_hand():
    units, tau = filter_rc.fix(FIGURES, FIXED, 17.4e6)
    assert units == pytest.approx(26 * 16.0 / 17.4, rel=1e-9)
    assert tau == pytest.approx(400e3 * 10e-15 * 26 * 16.0 / 17.4, rel=1e-9, abs=0)


@pytest.mark.parametrize("f3db_mhz", [17.5, 17.3])
def test_units_follow_the_f3db_against_the_target(f3db_mhz):
    units, _ = filter_rc.fix(dict(FIGURES, f3db_mhz=f3db_mhz), FIXED, 17.4e6)
    assert units == pytest.approx(26 * f3db_mhz / 17.4, rel=1e-9)
    assert (units > 26) == (f3db_mhz > 17.4)
    assert (units < 26) == (f3db_mhz < 17.4)


def test_filter_on_the_target_keeps_its_units():
    assert filter_rc.fix(dict(FIGURES, f3db_mhz=17.4), FIXED, 17.4e6)[0] == pytest.approx(26, rel=1e-12)


def test_default_target_is_the_f3db_of_h():
    assert filter_rc.fix(FIGURES, FIXED) == filter_rc.fix(FIGURES, FIXED, synth.f3db(synth.TARGET.response))


def test_zero_target_is_refused():
    with pytest.raises(RcError):
        filter_rc.fix(FIGURES, FIXED, 0.0)


# the table

@pytest.fixture
def good(tmp_path):
    path = tmp_path / "filter_rc.toml"
    path.write_text(filter_rc.generate(FIGURES, FIXED, SEGMENTS))
    return path


def test_written_table_reads_back(good):
    table = filter_rc.load(good)
    units, tau = filter_rc.fix(FIGURES, FIXED)
    assert (table["format"], table["corner"], table["code"]) == (1, "tt", 12)
    assert table["f3db_mhz"] == 16.0
    assert table["replica_r_ohm"] == pytest.approx(400e3, rel=1e-12)
    assert table["replica_unit_f"] == pytest.approx(10e-15, rel=1e-12, abs=0)
    assert table["units"] == pytest.approx(units, rel=1e-4)
    assert table["tau_s"] == pytest.approx(tau, rel=1e-5)
    assert table["segments"] == SEGMENTS


def test_missing_table_is_none(tmp_path):
    assert filter_rc.load(tmp_path / "none.toml") is None


@pytest.mark.parametrize("old, new, message", [
    ("units = ", "# units = ", "must hold"),
    ("format = 1\n", "format = 1\nnote = 1\n", "must hold"),
    ("format = 1\n", "format = 2\n", "must hold format 1"),
    ("tau_s = ", "tau_s = 0 # ", "tau_s must be a positive number"),
    ("code = 12", "code = 0", "code must be a positive number"),
    ("replica_r_ohm = ", "replica_r_ohm = -", "replica_r_ohm must be a positive number"),
    ("code = 12", "code = true", "code must be a whole number"),
    ("f3db_mhz = 16", 'f3db_mhz = "16"', "f3db_mhz must be a positive number"),
    ("units = ", "units = nan # ", "units must be a positive number"),
    ("format = 1\n", "format = \n", "can't read"),
    ("format = 1\n", "format = true\n", "must hold format 1"),
    ('corner = "tt"', "corner = 5", "corner"),
    ("code = 12", "code = 12.5", "code"),
    ("segments = [16,", "segments = [0,", "segments must be a list"),
    ("segments = [16, 16, 9, 20, 7, 7, 30, 67, 10, 10]", "segments = []", "segments must be a list"),
    ("segments = [16,", "segments = [16.0,", "segments must be a list"),
])
def test_garbled_table_is_refused(good, old, new, message):
    text = good.read_text()
    assert old in text
    good.write_text(text.replace(old, new, 1))
    with pytest.raises(RcError, match=message):
        filter_rc.load(good)


def test_tau_that_is_not_r_times_c_times_units_is_refused(good):
    text = good.read_text()
    tau = filter_rc.load(good)["tau_s"]
    good.write_text(text.replace(f"tau_s = {tau:.6g}", f"tau_s = {tau * 1.1:.6g}"))
    with pytest.raises(RcError, match="tau_s"):
        filter_rc.load(good)


# the committed table

def test_committed_tau_is_what_fix_gives_from_its_own_figures():
    table = filter_rc.load()
    figures = {"code": table["code"], "f3db_mhz": table["f3db_mhz"], "replica_r_kohm": table["replica_r_ohm"] / 1e3,
               "replica_unit_ff": table["replica_unit_f"] * 1e15}
    units, tau = filter_rc.fix(figures, design.load().bank["fixed_units"])

    # units is printed to 5 digits and tau to 6, each from inputs printed to 6
    assert table["units"] == pytest.approx(units, rel=3e-5)
    assert table["tau_s"] == pytest.approx(tau, rel=1e-5)


def test_design_table_tau_is_the_committed_tau():
    assert design.load().tuning["tau_s"] == filter_rc.load()["tau_s"]


# signoff's output: a missed row still gives figures, a row without a value does not

MET = "row droop, met on the schematic: -1.93 dB (at least -3) at tt"
MISSED = "row f3db_error, missed on the schematic: 9.56 % (at least -3, at most 3) at tt"
UNMEASURED = "row droop, not measured: 1 of 1 runs gave no value: at tt, the command of bench ac exited with 3"


@pytest.mark.parametrize("rows, judged", [
    ([MET], True), ([MET, MISSED], True), ([MISSED, MET], True),
    ([MET, UNMEASURED], False), ([UNMEASURED, MET], False), ([], False),
])
def test_rows_judged(rows, judged):
    output = "\n".join(["ac tt: code=11, f3db_mhz=19.06", *rows, "Not a sign-off."])
    assert filter_rc.judged(output) == judged
