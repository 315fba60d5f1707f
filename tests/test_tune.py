"""The tuning search: half-step rounding with ideal elements, then the kit's corners against the card formulas."""

import math
import re
import subprocess
import sys

import pytest

from ustena import cards, design, tune

IDEAL_OHM = 1e3
IDEAL_FARAD = 10e-15
IDEAL = [".subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub l=1", f"R0 r0 r1 {IDEAL_OHM:g}", ".ends",
         ".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1", f"C0 c0 c1 {IDEAL_FARAD:g}", ".ends"]
CODE_LINE = 'echo "code = $&tune_code"'
R_OHM = re.compile(r"(?m)^r_ohm = (\S+)$")
NEAR = 0.02


def table_with(tmp_path, old, new):
    """A copy of the committed design table with one line replaced."""
    text = design.PATH.read_text()
    changed, count = re.subn(old, new, text, flags=re.M)
    assert count == 1
    path = tmp_path / "filter_design.toml"
    path.write_text(changed)
    return path


def ideal_code(tmp_path, exact):
    """The code found with ideal elements when tau asks for the code exact."""
    table = design.load()
    unit = IDEAL_FARAD + table.bank["wiring_f"]
    tau = table.tuning["replica_segments"] * IDEAL_OHM * unit * (table.bank["fixed_units"] + exact)
    table = design.load(table_with(tmp_path, r"^tau_s = .*$", f"tau_s = {tau!r}"))
    return tune.run(tune.deck(table, IDEAL), tmp_path)


def agrees(code, predicted):
    """Exact, or either neighbour when the prediction lies within 0.05 of a half step."""
    if code == round(predicted):
        return True
    return abs(predicted - math.floor(predicted) - 0.5) < 0.05 and abs(code - predicted) < 1


def r_ohm(folder):
    return float(R_OHM.search((folder / "ngspice.log").read_text()).group(1))


# half-step rounding, without the kit

@pytest.mark.parametrize("step", [1, 16, 30, 31])
@pytest.mark.parametrize("offset, below", [(-NEAR, True), (NEAR, False)])
def test_ideal_search_rounds_to_nearest(tmp_path, step, offset, below):
    assert ideal_code(tmp_path, step - 0.5 + offset) == (step - 1 if below else step)


@pytest.mark.parametrize("exact, expected", [(-0.6, 0), (31.6, 31)])
def test_ideal_search_past_the_ends(tmp_path, exact, expected):
    assert ideal_code(tmp_path, exact) == expected


def test_deck_opens_with_its_title():
    assert tune.deck(design.load(), IDEAL).startswith("* tuning search:")


def test_every_replica_unit_has_the_wiring_beside_it():
    table = design.load()
    lines = tune.replica(table)
    units = [line.split()[1:3] for line in lines if re.match(r"Xtune_(fixed|half|bit)", line)]
    wiring = [line.split() for line in lines if re.match(r"Ctune_\w+_wiring ", line)]
    assert len(units) == table.bank["fixed_units"] + 1 + 2 ** table.bank["bits"] - 1
    assert [line[1:3] for line in wiring] == units
    assert {float(line[3]) for line in wiring} == {table.bank["wiring_f"]}


def test_wiring_moves_the_ideal_search(tmp_path):
    # tau that asks for code 14 on units with their wiring asks for more units when the wiring is all but gone
    table = design.load()
    fixed, wiring = table.bank["fixed_units"], table.bank["wiring_f"]
    tau = table.tuning["replica_segments"] * IDEAL_OHM * (IDEAL_FARAD + wiring) * (fixed + 14)
    wired = table_with(tmp_path, r"^tau_s = .*$", f"tau_s = {tau!r}")
    (tmp_path / "bare").mkdir()
    bare = table_with(tmp_path / "bare", r"^wiring_f = .*$", "wiring_f = 1e-21")
    bare.write_text(re.sub(r"(?m)^tau_s = .*$", f"tau_s = {tau!r}", bare.read_text()))
    assert tune.run(tune.deck(design.load(wired), IDEAL), tmp_path / "wired_run") == 14
    expected = round((IDEAL_FARAD + wiring) / IDEAL_FARAD * (fixed + 14) - fixed)
    assert expected > 14
    assert tune.run(tune.deck(design.load(bare), IDEAL), tmp_path / "bare_run") == expected


# every corner with the kit

@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    table = design.load()
    found = {}
    for name, passives in design.corners().items():
        folder = tmp_path_factory.mktemp(name)
        found[name] = (passives, tune.run(tune.deck(table, tune.header(passives)), folder), r_ohm(folder))
    return found


def test_six_corners(corners):
    assert len(corners) == 6


@pytest.mark.parametrize("name", ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_cold_low_rc"])
def test_corner_code_matches_card(corners, name):
    table = design.load()
    passives, code, resistance = corners[name]
    predicted = design.needed_code(passives, table.segment["l_um"], table.tuning["tau_s"], table.bank,
                                   body_tc=False)
    assert 1 <= code <= 30
    assert agrees(code, predicted), f"{name}: code {code}, card {predicted:.3f}"
    card_ohm = table.tuning["replica_segments"] * cards.segment_ohm(table.segment["l_um"], passives, body_tc=False)
    assert resistance == pytest.approx(card_ohm, rel=1e-3)


# the card's body coefficient at both temperature ends

@pytest.mark.parametrize("name", ["ss_cold", "ff_hot"])
def test_card_tc_code_matches_card(tmp_path, capsys, name):
    table = design.load()
    assert tune.main(["--corner", name, "--card-tc", "--folder", str(tmp_path)]) == 0
    code = int(re.fullmatch(r"code = (\d+)\n", capsys.readouterr().out).group(1))
    predicted = design.needed_code(design.corners()[name], table.segment["l_um"], table.tuning["tau_s"],
                                   table.bank)
    assert 1 <= code <= 30
    assert agrees(code, predicted), f"{name}: code {code}, card {predicted:.3f}"


def test_command_line(corners):
    result = subprocess.run([sys.executable, "-m", "ustena.tune", "--corner", "tt"], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout == f"code = {corners['tt'][1]}\n"


# failures

@pytest.mark.parametrize("old, new, message", [
    (r"^format = 1$", "format = [", "is not TOML"),
    (r"^tau_s = .*$", "", "lacks tau_s"),
])
def test_garbled_table(tmp_path, capsys, old, new, message):
    path = table_with(tmp_path, old, new)
    assert tune.main(["--design", str(path), "--corner", "tt", "--folder", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1


def test_missing_table(tmp_path, capsys):
    assert tune.main(["--design", str(tmp_path / "absent.toml"), "--corner", "tt"]) == 2
    assert "can't read the design table" in capsys.readouterr().err


def test_unknown_corner(capsys):
    assert tune.main(["--corner", "sf_warm"]) == 2
    assert "unknown corner 'sf_warm'" in capsys.readouterr().err


def test_header_without_models(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    with pytest.raises(tune.TuneError, match="unknown subckt"):
        tune.run(tune.deck(design.load(), [f'.include "{header}"']), tmp_path / "run")
    assert tune.main(["--header", str(header), "--folder", str(tmp_path / "main")]) == 2
    assert "ngspice failed" in capsys.readouterr().err


@pytest.mark.parametrize("replacement, message", [
    ("", "0 code lines"),
    (CODE_LINE + "\n" + CODE_LINE, "2 code lines"),
    ('echo "code = 12.5"', "garbled"),
])
def test_bad_code_line(tmp_path, replacement, message):
    deck = tune.deck(design.load(), IDEAL)
    assert deck.count(CODE_LINE) == 1
    with pytest.raises(tune.TuneError, match=message):
        tune.run(deck.replace(CODE_LINE, replacement), tmp_path)


# one mismatch sample

def test_mismatch_sample(tmp_path, corners):
    table = design.load()
    runs = []
    for folder in (tmp_path / "first", tmp_path / "second"):
        runs.append((tune.run(tune.deck(table, tune.header(cards.TYPICAL, seed=1)), folder), r_ohm(folder)))
    assert runs[0] == runs[1]

    # the string's mismatch still moves R, so the code is checked against the sample's own R too
    code, resistance = runs[0]
    assert abs(resistance / corners["tt"][2] - 1) > 1e-4
    assert abs(code - corners["tt"][1]) <= 1
    unit = cards.mim_farad(table.bank["unit_w_um"], table.bank["unit_l_um"]) + table.bank["wiring_f"]
    predicted = table.tuning["tau_s"] / (resistance * unit) - table.bank["fixed_units"]
    assert 1 <= code <= 30
    assert agrees(code, predicted), f"code {code}, predicted {predicted:.3f}"


# the temperature study

def test_committed_study_is_what_the_study_gives(tmp_path):
    text, covered = tune.study_report(tune.study(design.load(), tmp_path))
    assert covered
    assert tune.STUDY.read_text() == text


@pytest.mark.parametrize("code, covered", [(1, True), (30, True), (0, False), (31, False)])
def test_study_holds_codes_1_to_30(code, covered):
    cases = [("typ R, typ C", "tt", -40.0, 12, 12.1), ("high R, high C", "ss_cold", 85.0, code, code + 0.1)]
    text, found = tune.study_report(cases)
    assert found == covered
    assert ("need a code outside 1 to 30: high R, high C at 85 °C" in text) != covered


def test_study_out_of_range_exits_1(tmp_path):
    tau = design.load().tuning["tau_s"] * 1.25
    path = table_with(tmp_path, r"^tau_s = .*$", f"tau_s = {tau!r}")
    report = tmp_path / "study.rst"
    assert tune.main(["--design", str(path), "--study", str(report), "--folder", str(tmp_path / "runs")]) == 1
    assert "need a code outside 1 to 30" in report.read_text()


def test_readme_codes_are_the_corners(corners, tmp_path, capsys):
    readme = (design.PATH.parents[1] / "README.md").read_text()
    names = re.search(r"(?m)^\| Corner \| (.*) \|$", readme).group(1).split(" | ")
    plain = re.search(r"(?m)^\| code \| (.*) \|$", readme).group(1).split(" | ")
    assert names == list(corners)
    assert [int(code) for code in plain] == [corners[name][1] for name in names]

    warmed = re.search(r"(?m)^\| code with `--card-tc` \| (.*) \|$", readme).group(1).split(" | ")
    for name, code in zip(names, warmed):
        assert tune.main(["--corner", name, "--card-tc", "--folder", str(tmp_path / name)]) == 0
        assert capsys.readouterr().out == f"code = {code}\n"


def test_missing_code_named_with_a_folder_given_as_text(tmp_path):
    deck = tune.deck(design.load(), IDEAL).replace(CODE_LINE, "")
    with pytest.raises(tune.TuneError, match="see .*ngspice.log"):
        tune.run(deck, str(tmp_path))


# the README's code table

CODES = {"tt": (13, 13), "ss_cold": (6, 4)}


def test_code_table_rows():
    assert tune.code_table(CODES) == ("| Corner | tt | ss_cold |\n|---|---|---|\n| code | 13 | 6 |\n"
                                      "| code with `--card-tc` | 13 | 4 |\n")


def test_code_table_replaces_the_one_in_the_text():
    old = tune.code_table({"tt": (11, 11), "ss_cold": (4, 1)})
    text = tune.with_code_table(f"before\n\n{old}\nafter\n", tune.code_table(CODES))
    assert text == f"before\n\n{tune.code_table(CODES)}\nafter\n"


@pytest.mark.parametrize("copies", [0, 2])
def test_readme_without_exactly_one_code_table_is_refused(copies):
    with pytest.raises(tune.TuneError, match=f"holds {copies} code tables"):
        tune.with_code_table("text\n" + tune.code_table(CODES) * copies, tune.code_table(CODES))


def test_committed_readme_table_is_what_the_corners_give(tmp_path):
    readme = (design.PATH.parents[1] / "README.md").read_text()
    table = tune.code_table(tune.corner_codes(design.load(), tmp_path))
    assert table in readme
