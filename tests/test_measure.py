import random
import tomllib
from pathlib import Path

import pytest

from ustena.measure import ListingError, dnl, read_listing

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "primitives.limits.toml"
UNIT = 10e-15


def row_bounds():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows["caparray_dnl"]["min"], rows["caparray_dnl"]["max"]


def meets_row(figure):
    low, high = row_bounds()
    return low <= figure <= high


def bank(errors, codes=32, fixed=14):
    """Capacitances whose step into each code in errors is off by that many LSB, the other steps taking up the sum."""
    rest = -sum(errors.values()) / (codes - 1 - len(errors))
    steps = [1 + errors.get(code, rest) for code in range(1, codes)]
    values = [fixed * UNIT]
    for step in steps:
        values.append(values[-1] + step * UNIT)
    return values


def listing(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def whole(capacitances):
    return [f"code {code} c {value:.12e}" for code, value in enumerate(capacitances)]


# the row's bounds

def test_row_is_half_an_lsb():
    assert row_bounds() == (-0.5, 0.5)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("code", [1, 16, 31])
def test_step_just_past_half_lsb_fails_the_row(sign, code):
    found = dnl(bank({code: sign * 0.501}))
    assert found.code == code
    assert found.worst == pytest.approx(sign * 0.501, abs=1e-9)
    assert not meets_row(found.worst)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("code", [1, 16, 31])
def test_step_just_inside_half_lsb_passes_the_row(sign, code):
    found = dnl(bank({code: sign * 0.499}))
    assert found.code == code
    assert found.worst == pytest.approx(sign * 0.499, abs=1e-9)
    assert meets_row(found.worst)


# the worst of two unequal steps, in both orders

@pytest.mark.parametrize("first, second, worst_code", [(0.3, -0.45, 20), (-0.45, 0.3, 5), (0.45, -0.3, 5), (-0.3, 0.45, 20)])
def test_worst_of_two_bad_steps(first, second, worst_code):
    found = dnl(bank({5: first, 20: second}))
    assert found.code == worst_code
    assert found.worst == pytest.approx({5: first, 20: second}[worst_code], abs=1e-9)
    assert found.steps[5] == pytest.approx(first, abs=1e-9)
    assert found.steps[20] == pytest.approx(second, abs=1e-9)


def test_every_step_is_listed():
    found = dnl(bank({7: 0.2}))
    assert list(found.steps) == list(range(1, 32))
    assert found.lsb == pytest.approx(UNIT, rel=1e-12, abs=0)


# hand figures of a bank whose bit-0 unit is 10 % large

def test_large_bit0_unit():
    values = [(14 + (code & ~1) + 1.1 * (code & 1)) * UNIT for code in range(32)]
    found = dnl(values)
    for code, step in found.steps.items():
        expected = 0.9 * 31 / 31.1 - 1 if code % 2 == 0 else 1.1 * 31 / 31.1 - 1
        assert step == pytest.approx(expected, abs=1e-9)
    assert found.code % 2 == 0
    assert found.worst == pytest.approx(-0.1029, abs=1e-4)


def test_other_bit_counts():
    three = dnl(bank({4: 0.25}, codes=8, fixed=3))
    assert (three.code, len(three.steps)) == (4, 7)
    assert three.worst == pytest.approx(0.25, abs=1e-9)


# banks that can't be measured

@pytest.mark.parametrize("values", [[2 * UNIT] * 32, [(40 - code) * UNIT for code in range(32)]])
def test_non_increasing_bank_is_refused(values):
    with pytest.raises(ValueError, match="does not increase"):
        dnl(values)


@pytest.mark.parametrize("codes", [0, 1, 31, 33])
def test_code_count_must_be_a_power_of_two(codes):
    with pytest.raises(ValueError, match="power of two"):
        dnl([(14 + code) * UNIT for code in range(codes)])


# listings

def test_listing_read_in_any_order(tmp_path):
    values = bank({9: 0.1})
    lines = whole(values)
    random.Random(1).shuffle(lines)
    assert read_listing(listing(tmp_path / "c.txt", lines)) == pytest.approx(values, rel=1e-11)


def test_listing_of_three_bits(tmp_path):
    values = bank({}, codes=8)
    assert read_listing(listing(tmp_path / "c.txt", whole(values)), bits=3) == pytest.approx(values, rel=1e-11)


def test_missing_code(tmp_path):
    lines = whole(bank({}))
    del lines[17]
    with pytest.raises(ListingError, match="lacks codes 17$"):
        read_listing(listing(tmp_path / "c.txt", lines))


def test_repeated_code(tmp_path):
    lines = whole(bank({}))
    lines[18] = lines[17]
    with pytest.raises(ListingError, match="code 17 is listed twice"):
        read_listing(listing(tmp_path / "c.txt", lines))


@pytest.mark.parametrize("garbled", ["code 12 c 1.2e-13 fF", "code twelve c 1.2e-13", "code 12 c", "code 12 c 1.2e-13 1.3e-13",
                                     "code 12 1.2e-13", "12 1.2e-13", "code 12 c 1_2e-13", "code 12 c abc", "code 12 c nan",
                                     "code 12 c 0x1p-40", "c_code12 = 1.2e-13"])
def test_garbled_line(tmp_path, garbled):
    lines = whole(bank({}))
    lines[12] = garbled
    with pytest.raises(ListingError, match=":13: not a line"):
        read_listing(listing(tmp_path / "c.txt", lines))


@pytest.mark.parametrize("value", ["0", "-1.2e-13", "0.0e0", "1e999"])
def test_value_not_positive_and_finite(tmp_path, value):
    lines = whole(bank({}))
    lines[3] = f"code 3 c {value}"
    with pytest.raises(ListingError, match="code 3 must be positive and finite"):
        read_listing(listing(tmp_path / "c.txt", lines))


def test_code_out_of_range(tmp_path):
    lines = whole(bank({})) + ["code 32 c 1.2e-13"]
    with pytest.raises(ListingError, match="code 32 is outside 0 .. 31"):
        read_listing(listing(tmp_path / "c.txt", lines))


def test_empty_listing(tmp_path):
    with pytest.raises(ListingError, match="lists no code"):
        read_listing(listing(tmp_path / "c.txt", []))


def test_missing_listing(tmp_path):
    with pytest.raises(ListingError, match="can't read the listing"):
        read_listing(tmp_path / "absent.txt")
