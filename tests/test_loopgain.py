import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ustena.loopgain import LoopError, differential, margins, read_ac, tian, unity_crossing
from ustena.spice import batch

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "ota.limits.toml"


def row_minimum(name):
    return {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}[name]["min"]


def two_poles(dc, first_pole, second_pole):
    return lambda frequency: dc / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))


def bode(db_knots, phase_knots):
    """A response linear in log frequency between knots (log10 f, value), 100 points a decade from 1 Hz to 1 GHz."""
    exponent = np.linspace(0, 9, 901)
    db = np.interp(exponent, *zip(*db_knots))
    phase = np.interp(exponent, *zip(*phase_knots))
    return 10 ** exponent, 10 ** (db / 20) * np.exp(1j * np.radians(phase))


# falls through 0 dB at 10 ** 3.5 Hz, comes back above it and falls again at 10 ** 5.25 Hz
PEAKING = [(0, 40), (3, 10), (4, -10), (5, 10), (6, -30), (9, -90)]

# swept off the decade points, so that 100 kHz and the crossover fall between samples
SWEEP = np.logspace(0.013, 9.013, 451)


# limits of the OTA table

def test_rows_are_45_deg_and_50_db():
    assert row_minimum("phase_margin") == 45.0
    assert row_minimum("loop_gain") == 50.0


@pytest.mark.parametrize("pm_deg", [45.1, 44.9])
def test_margin_just_past_45_deg(pm_deg):
    crossover, first_pole = 20e6, 1e3
    lag = 180 - pm_deg - math.degrees(math.atan(crossover / first_pole))
    second_pole = crossover / math.tan(math.radians(lag))
    dc = math.hypot(1, crossover / first_pole) * math.hypot(1, crossover / second_pole)

    found = margins(SWEEP, two_poles(dc, first_pole, second_pole)(SWEEP))
    assert found.crossover_hz == pytest.approx(crossover, rel=1e-3)
    assert found.pm_deg == pytest.approx(pm_deg, abs=0.05)
    assert (found.pm_deg >= row_minimum("phase_margin")) == (pm_deg > 45)


@pytest.mark.parametrize("gain_db", [49.9, 50.1])
def test_gain_just_past_50_db(gain_db):
    shape = two_poles(1, 3e3, 20e6)
    loop = two_poles(10 ** (gain_db / 20) / abs(shape(100e3)), 3e3, 20e6)

    # ten points a decade with 100 kHz halfway between two, where interpolating in linear frequency is 0.05 dB off
    coarse = np.logspace(0.05, 9.05, 91)
    found = margins(coarse, loop(coarse))
    assert found.gain_db == pytest.approx(gain_db, abs=0.01)
    assert (found.gain_db >= row_minimum("loop_gain")) == (gain_db > 50)


# crossings

@pytest.mark.parametrize("first, last", [(30, 60), (60, 30)])
def test_two_crossings_take_the_last(first, last):
    found = margins(*bode(PEAKING, [(0, -90), (3.5, first - 180), (5.25, last - 180), (9, -170)]))
    assert found.crossover_hz == pytest.approx(10 ** 5.25, rel=1e-9)
    assert found.pm_deg == pytest.approx(last, abs=1e-9)
    assert found.gain_db == pytest.approx(10, abs=1e-9)


def test_phase_past_minus_180_gives_a_negative_margin():
    found = margins(*bode([(0, 40), (9, -50)], [(0, -90), (4, -200), (9, -300)]))
    assert found.crossover_hz == pytest.approx(1e4, rel=1e-9)
    assert found.pm_deg == pytest.approx(-20, abs=1e-9)


@pytest.mark.parametrize("db_knots, phase_knots, at, message", [
    ([(0, 40), (9, 10)], [(0, -90), (9, -170)], 100e3, "does not fall through 0 dB"),
    ([(0, -5), (9, -50)], [(0, -90), (9, -170)], 100e3, "already below 0 dB"),
    ([(0, 40), (9, -50)], [(0, 150), (9, 0)], 100e3, "not negative feedback"),
    ([(0, 40), (9, -50)], [(0, -90), (9, -170)], 2e9, "outside the sweep"),
])
def test_margins_fail(db_knots, phase_knots, at, message):
    with pytest.raises(LoopError, match=message):
        margins(*bode(db_knots, phase_knots), at=at)


def test_unity_crossing():
    gain = 1000 / (1 + 1j * SWEEP / 10e3)
    assert unity_crossing(SWEEP, gain) == pytest.approx(10e3 * math.sqrt(1000 ** 2 - 1), rel=1e-4)
    assert unity_crossing(*bode(PEAKING, [(0, 0), (9, 0)])) == pytest.approx(10 ** 5.25, rel=1e-9)
    with pytest.raises(LoopError, match="already below 0 dB"):
        unity_crossing(SWEEP, gain / 2000)


# wrdata files

# the layout ngspice-45 writes for wrdata of v(x) i(vprobe) with wr_singlescale and wr_vecnames
WRDATA = [" frequency       v(x)            v(x)            i(vprobe)       i(vprobe)",
          " 1.00000000e+03  9.99960523e-01 -6.28293727e-03 -3.94768591e-08 -6.28293727e-06",
          " 1.00000000e+04  9.96067682e-01 -6.25847783e-02 -3.93231759e-06 -6.25847783e-05"]
NAMES = ["v(x)", "i(vprobe)"]


def written(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_read_ac(tmp_path):
    frequency, vectors = read_ac(written(tmp_path / "run.txt", WRDATA), ["i(Vprobe)", "v(x)"])
    assert frequency.tolist() == [1e3, 1e4]
    assert vectors["v(x)"][1] == 9.96067682e-01 - 6.25847783e-02j
    assert vectors["i(Vprobe)"][0] == -3.94768591e-08 - 6.28293727e-06j


@pytest.mark.parametrize("lines, names, message", [
    ([], NAMES, "no header"),
    (WRDATA[1:] + WRDATA[1:], NAMES, "no header"),
    (WRDATA[:2] + [WRDATA[2].replace("9.96067682e-01", "9.96O67682e-01")], NAMES, "not a number"),
    (WRDATA[:2] + [WRDATA[2].rsplit(maxsplit=1)[0]], NAMES, "4 fields under a header of 5"),
    (WRDATA, ["v(x)", "i(vload)"], "lacks the vector i\\(vload\\)"),
    ([" frequency v(x) i(vprobe) i(vprobe)", " 1e3 0.5 0 1", " 1e4 0.5 0 1"], NAMES, "v\\(x\\) as a real vector"),
    (WRDATA[:2] + [WRDATA[2].replace("9.96067682e-01", "nan")], NAMES, "not finite"),
    (WRDATA[:2], NAMES, "fewer than 2 rows"),
    (WRDATA[:1] + WRDATA[:0:-1], NAMES, "strictly increasing"),
    (WRDATA[:1] + [WRDATA[1].replace("1.00000000e+03", "0.00000000e+00"), WRDATA[2]], NAMES, "positive"),
])
def test_read_ac_fails(tmp_path, lines, names, message):
    path = written(tmp_path / "run.txt", lines)
    with pytest.raises(LoopError, match=message) as failure:
        read_ac(path, names)
    assert str(path) in str(failure.value)


def test_read_ac_fails_on_a_missing_file(tmp_path):
    with pytest.raises(LoopError, match="can't read .*absent.txt"):
        read_ac(tmp_path / "absent.txt", NAMES)


# a loop in ngspice, against the loop gain by hand

GM, RPOLE, CPOLE, ROUT, CLOAD, RTOP, RBOTTOM = 1e-3, 1e6, 1.6e-9, 1e3, 10e-9, 10e3, 10e3
SINGLE = {"": ("fb 0", GM)}
PAIR = {"_p": ("fb_p fb_m", GM / 2), "_m": ("fb_m fb_p", GM / 2)}


def by_hand(frequency):
    """The inverting amplifier's gain times the divider's, its output resistance loaded by the divider and Cload."""
    s = 2j * math.pi * frequency
    amplifier = GM * RPOLE / (1 + s * RPOLE * CPOLE)
    load = 1 / (1 / (RTOP + RBOTTOM) + s * CLOAD)
    return amplifier * RBOTTOM / (RTOP + RBOTTOM) * load / (load + ROUT)


def half(side, control, gm, x_at_load):
    """One side's lines, with both probe sources at ac 0, and its node x."""
    out, driven = f"out{side}", f"r{side}"
    x, other = (out, driven) if x_at_load else (driven, out)
    lines = [f"Gamp{side} n{side} 0 {control} {gm:g}", f"Rpole{side} n{side} 0 {RPOLE:g}",
             f"Cpole{side} n{side} 0 {CPOLE:g}", f"Eout{side} e{side} 0 n{side} 0 1",
             f"Rout{side} e{side} {driven} {ROUT:g}", f"Vprobe{side} {x} {other} dc 0 ac 0",
             f"Iprobe{side} 0 {x} dc 0 ac 0", f"Cload{side} {out} 0 {CLOAD:g}",
             f"Rtop{side} {out} fb{side} {RTOP:g}", f"Rbottom{side} fb{side} 0 {RBOTTOM:g}"]
    return lines, x


def probed(folder, sides, x_at_load=True):
    """The loop gain from a probe in each side, injected at +1 in the first side and -1 in the second."""
    text = ["* amplifier loop with Tian probes"]
    nodes, signs = {}, dict(zip(sides, (1, -1)))
    for side, (control, gm) in sides.items():
        lines, nodes[side] = half(side, control, gm, x_at_load)
        text += lines
    names = [name for side in sides for name in (f"v({nodes[side]})", f"i(vprobe{side})")]

    # both runs in one session
    text += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    text += [f"alter vprobe{side} ac = {signs[side]}" for side in sides]
    text += ["ac dec 20 1 10meg", f"wrdata voltage.txt {' '.join(names)}"]
    text += [f"alter vprobe{side} ac = 0" for side in sides] + [f"alter iprobe{side} ac = {signs[side]}" for side in sides]
    text += ["ac dec 20 1 10meg", f"wrdata current.txt {' '.join(names)}", ".endc", ".end", ""]
    batch("\n".join(text), folder, "loop.sp")

    runs = {}
    for run in ("voltage", "current"):
        frequency, vectors = read_ac(folder / f"{run}.txt", names)
        runs[run] = [{"v": vectors[f"v({nodes[side]})"], "i": vectors[f"i(vprobe{side})"]} for side in sides]
    if len(sides) == 2:
        return frequency, tian(differential(*runs["voltage"]), differential(*runs["current"]))
    return frequency, tian(*runs["voltage"], *runs["current"])


@pytest.mark.parametrize("x_at_load", [True, False], ids=["x_at_load", "x_at_amplifier"])
def test_tian_matches_the_loop_by_hand(tmp_path, x_at_load):
    frequency, found = probed(tmp_path, SINGLE, x_at_load)
    expected = by_hand(frequency)
    ratio = found / expected
    assert np.max(np.abs(np.abs(ratio) - 1)) < 0.005
    assert np.max(np.abs(np.angle(ratio, deg=True))) < 0.5

    figures, hand = margins(frequency, found), margins(frequency, expected)
    assert figures.gain_db == pytest.approx(hand.gain_db, abs=0.05)
    assert figures.crossover_hz == pytest.approx(hand.crossover_hz, rel=0.005)
    assert figures.pm_deg == pytest.approx(hand.pm_deg, abs=0.5)


def test_differential_probe_equals_the_half(tmp_path):
    frequency, single = probed(tmp_path / "single", SINGLE)
    same, pair = probed(tmp_path / "pair", PAIR)
    assert np.array_equal(same, frequency)
    assert np.max(np.abs(pair / single - 1)) < 1e-4
