import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from ustena import synth
from ustena.response import ResponseError, figures, read
from ustena.spice import batch

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "filter.limits.toml"
ROWS = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}

# the bench's sweep, ac dec 100 100k 100meg
SWEEP = np.logspace(5, 8, 301)
TARGET = synth.TARGET.response(SWEEP)


def knotted(knots):
    """A response linear in dB against log frequency between knots (log10 f, dB), on the sweep's points."""
    return 10 ** (np.interp(np.log10(SWEEP), *zip(*knots)) / 20) + 0j


def with_errors(frequency, errors):
    """H(s) at frequency with {index: dB} added."""
    values = synth.TARGET.response(frequency)
    for index, db in errors.items():
        values[index] *= 10 ** (db / 20)
    return values


def replaced(array, index, value):
    array = np.array(array)
    array[index] = value
    return array


# the -3 dB crossing

def test_crossing_between_two_points():
    found = figures(SWEEP, knotted([(5, 0), (7.2, 0), (7.3, -7), (8, -40)]))
    assert found["f3db_mhz"] * 1e6 == pytest.approx(10 ** (7.2 + 0.1 * 3 / 7), rel=1e-9)


def test_first_of_two_crossings():
    found = figures(SWEEP, knotted([(5, 0), (6, 0), (6.5, -6), (7, 0), (7.2, 0), (7.3, -7), (8, -40)]))
    assert found["f3db_mhz"] * 1e6 == pytest.approx(10 ** 6.25, rel=1e-9)


def test_crossing_past_the_sweep_end_fails():
    # a first-order low-pass that is 3 dB down at about 102 MHz is only 2.9 dB down at 100 MHz
    with pytest.raises(ResponseError, match="sweep's end"):
        figures(SWEEP, 1 / (1 + 1j * SWEEP / 102e6))


# each row just past its limit and just inside it

def stretched(factor):
    """H(s) with its frequency axis stretched by factor."""
    return synth.TARGET.response(SWEEP / factor)


def stretch_for(hertz, db):
    """The stretch that puts H(s)'s relative gain db at hertz, found in its transition band."""
    return hertz / optimize.brentq(lambda where: synth.gain_db(synth.TARGET.response, where)[0] - db, 17e6, 29e6)


LISTINGS = {
    "gain_8m75_db": lambda value: stretched(stretch_for(synth.DROOP_HZ, value)),
    "atten_27m_db": lambda value: stretched(stretch_for(synth.STOP_HZ[0], -value)),
    "atten_32m_db": lambda value: stretched(stretch_for(synth.STOP_HZ[1], -value)),
    "f3db_err_pct": lambda value: stretched(1 + value / 100),
    "hs_err_db": lambda value: TARGET * np.where(SWEEP >= 1e6, 10 ** (value / 20), 1),
}

# the step past a limit; interpolating between sweep points moves these figures by about 0.01 dB or 0.03 %
STEP = {"dB": 0.05, "%": 0.1}


@pytest.mark.parametrize("row, bound", [("droop", "min"), ("atten_27m", "min"), ("atten_32m", "min"),
                                        ("f3db_spread", "min"), ("f3db_spread", "max"), ("f3db_error", "min"),
                                        ("f3db_error", "max"), ("response_error", "max")])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_figure_near_its_limit(row, bound, past):
    spec = ROWS[row]
    step = STEP[spec["unit"]]
    outward = step if bound == "max" else -step
    wanted = spec[bound] + (outward if past else -outward)
    name = spec["figure"].removeprefix("ac.")

    found = figures(SWEEP, LISTINGS[name](wanted))[name]
    assert found == pytest.approx(wanted, abs=step / 2)
    assert (spec.get("min", -math.inf) <= found <= spec.get("max", math.inf)) != past


# the error against H(s)

@pytest.mark.parametrize("first, second", [(0.4, -0.7), (-0.7, 0.4), (-0.4, 0.7), (0.7, -0.4)])
def test_worst_of_two_errors(first, second):
    found = figures(SWEEP, with_errors(SWEEP, {100: first, 200: second}))
    assert found["hs_err_db"] == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("offset, expected", [(0, 0.5), (1, 0.0)], ids=["at_15_mhz", "above_15_mhz"])
def test_passband_ends_at_15_mhz(offset, expected):
    frequency = np.sort(np.append(SWEEP, synth.PASSBAND_HZ[1]))
    top = np.flatnonzero(frequency == synth.PASSBAND_HZ[1])[0]
    found = figures(frequency, with_errors(frequency, {top + offset: 0.5}))
    assert found["hs_err_db"] == pytest.approx(expected, abs=1e-9)


# listings the figures refuse

COARSE = np.logspace(5, 8, 16)


@pytest.mark.parametrize("frequency, values, message", [
    (SWEEP * 1.001, TARGET, "starts at 100100 Hz"),
    (SWEEP[:250], TARGET[:250], "short of 3.2e\\+07 Hz"),
    (COARSE, synth.TARGET.response(COARSE), "11 listing points .* fewer than 20"),
    (SWEEP, replaced(TARGET, 0, 0), "zero at 100000 Hz"),
    (SWEEP, replaced(TARGET, 50, np.nan), "not finite"),
    (replaced(SWEEP, 50, SWEEP[49]), TARGET, "strictly increasing"),
])
def test_figures_fail(frequency, values, message):
    with pytest.raises(ResponseError, match=message):
        figures(frequency, values)


# wrdata listings

WRDATA = [" frequency       v(outp,outm)    v(outp,outm)",
          " 1.00000000e+05  7.16956800e-01 -4.50477243e-01",
          " 1.02329299e+05  7.07518912e-01 -4.54902079e-01"]


def written(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_read(tmp_path):
    frequency, values = read(written(tmp_path / "ac.txt", WRDATA), "v(outp,outm)")
    assert frequency.tolist() == [1e5, 1.02329299e5]
    assert values[1] == 7.07518912e-01 - 4.54902079e-01j


@pytest.mark.parametrize("lines, message", [
    (WRDATA[:2] + [WRDATA[2].replace("7.07518912e-01", "7.O7518912e-01")], "not a number"),
    (WRDATA[:2] + [WRDATA[2].rsplit(maxsplit=1)[0]], "2 fields under a header of 3"),
    (WRDATA[1:], "no header"),
])
def test_read_fails_on_a_garbled_listing(tmp_path, lines, message):
    with pytest.raises(ResponseError, match=message):
        read(written(tmp_path / "ac.txt", lines), "v(outp,outm)")


def test_read_fails_on_a_missing_listing(tmp_path):
    with pytest.raises(ResponseError, match="can't read .*absent.txt"):
        read(tmp_path / "absent.txt", "v(outp,outm)")


# a second simulation: H(s) from ideal elements in ngspice

IDEAL = """\
* test netlist of ideal elements standing for H(s), not the filter
* an RC for wp1, a loop of two transconductors into capacitors for wp2 and Q, and a sum of stacked VCVS for wz
.param wz=186.24e6 wp1=45.653e6 wp2=102.69e6 qp=3.214 cint=1e-12 k={wp2*wp2/(wz*wz)}
Vinp inp 0 dc 0 ac 0.5
Vinm inm 0 dc 0 ac -0.5
Ein in 0 inp inm 1
R1 in v1 1e3
C1 v1 0 {1/(wp1*1e3)}
Gbp 0 bp v1 lp {wp2*cint}
Rq bp 0 {qp/(wp2*cint)}
Cbp bp 0 {cint}
Glp 0 lp bp 0 {wp2*cint}
Clp lp 0 {cint}
Ev1 s1 0 v1 0 {k}
Elp s2 s1 lp 0 {1-k}
Ebp out s2 bp 0 {-k/qp}
Eoutp outp 0 out 0 0.5
Eoutm outm 0 out 0 -0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 100k 100meg
wrdata ac.txt v(outp,outm)
.endc
.end
"""


def test_ideal_netlist_in_ngspice(tmp_path):
    # out = k v1 + (1 - k) lp - (k / Q) bp is lp (s²/wz² + 1), with k = wp2²/wz²
    batch(IDEAL, tmp_path, "ideal.sp")
    found = figures(*read(tmp_path / "ac.txt", "v(outp,outm)"))
    assert found["f3db_mhz"] == pytest.approx(17.40, rel=0.005)
    assert found["gain_8m75_db"] == pytest.approx(-1.98, abs=0.05)
    assert -found["atten_27m_db"] == pytest.approx(-32.2, abs=0.05)
    assert found["hs_err_db"] < 0.01
