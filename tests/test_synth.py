"""Synthesis: H(s) against the hand figures, the circuit against H(s), node scaling, predistortion and rounding."""

import math
from dataclasses import replace

import numpy as np
import pytest

from ustena import cards, synth

TYPICAL = 26 * cards.mim_farad(2, 2)
CAPACITORS = {name: TYPICAL for name in synth.CAPACITOR_NAMES}


@pytest.fixture(scope="module")
def ideal():
    return synth.synthesize(CAPACITORS)


# H(s) against the figures worked by hand

def test_target_figures():
    figures = synth.figures(synth.TARGET.response)
    assert figures.f3db_hz == pytest.approx(17.40e6, rel=5e-4)
    assert figures.gain_8m75_db == pytest.approx(-1.98, abs=0.01)
    assert figures.gain_27m_db == pytest.approx(-32.2, abs=0.05)
    assert figures.gain_32m_db == pytest.approx(-38.0, abs=0.05)


def test_first_order_capacitor_doubled_costs_droop(ideal):
    doubled = replace(ideal, capacitors={**ideal.capacitors, "c1": 2 * ideal.capacitors["c1"]})
    assert synth.figures(doubled.response).gain_8m75_db == pytest.approx(-6.41, abs=0.02)


def test_first_order_pole_alone_by_hand():
    # 1 / (1 + jf/fp) is 3.0 dB below its gain at 100 kHz where 1 + (f/fp)^2 = 10^0.3 (1 + (100 kHz/fp)^2)
    pole = synth.TARGET.wp1 / 2 / math.pi
    hand = pole * math.sqrt(10 ** 0.3 * (1 + (100e3 / pole) ** 2) - 1)
    assert synth.f3db(lambda hertz: 1 / (1 + 1j * np.asarray(hertz) / pole)) == pytest.approx(hand, rel=1e-6)


# the -3 dB crossing

def test_crossing_between_two_points():
    def response(hertz):
        hertz = np.asarray(hertz, dtype=float)
        return np.where(hertz < 20e6, 1.0, 10 ** (-6 / 20)) + 0j

    assert 19.5e6 < synth.f3db(response) <= 20e6


def test_no_crossing_before_the_end_fails():
    with pytest.raises(synth.SynthesisError, match="stays within 3 dB"):
        synth.f3db(lambda hertz: np.ones_like(np.asarray(hertz, dtype=float)) + 0j)


def test_crossing_just_past_the_end_fails():
    corner = 1.02e9
    with pytest.raises(synth.SynthesisError):
        synth.f3db(lambda hertz: 1 / (1 + 1j * np.asarray(hertz) / corner))


# the worst passband error, whichever frequency holds it

@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_passband_error_takes_the_worst(first, second):
    def response(hertz):
        hertz = np.asarray(hertz, dtype=float)
        bumps = first * np.exp(-np.log(hertz / 1e6) ** 2 / 0.01) + second * np.exp(-np.log(hertz / 10e6) ** 2 / 0.01)
        return synth.TARGET.response(hertz) * 10 ** (bumps / 20)

    assert synth.passband_error_db(response) == pytest.approx(max(first, second), abs=0.005)


# the circuit

def test_circuit_is_h_of_s(ideal):
    grid = np.logspace(5, 8.5, 200)
    assert np.max(np.abs(synth.gain_db(ideal.response, grid) - synth.gain_db(synth.TARGET.response, grid))) < 1e-9
    assert abs(ideal.response(np.array([1.0]))[0] - 1) < 1e-6


def test_poles_and_notch(ideal):
    assert ideal.real_pole(synth.TARGET.wp1) == pytest.approx(synth.TARGET.wp1, rel=1e-9)
    assert ideal.pole_pair(synth.TARGET.wp2) == pytest.approx((synth.TARGET.wp2, synth.TARGET.q), rel=1e-9)
    assert ideal.notch() == pytest.approx(synth.TARGET.wz, rel=1e-5)


def test_loop_resistor_is_the_crossed_one():
    assert [row[0] for row in synth.RESISTORS if row[4]] == ["ra"]


def test_node_scaling_equal_peaks(ideal):
    peaks = ideal.peaks()
    assert max(peaks.values()) / min(peaks.values()) - 1 < 1e-6


def test_peak_is_the_greatest_on_a_fine_grid(ideal):
    grid = np.logspace(6.5, 8, 20001)
    fine = np.max(np.abs(ideal.nodes(grid)["bp"]))
    assert ideal.peaks()["bp"] == pytest.approx(fine, rel=1e-5)


def test_summing_stage_at_its_level(ideal):
    assert ideal.resistors["rf"] / ideal.resistors["r1f"] == pytest.approx(synth.SUMMING_LEVEL)


def test_scaling_a_node_leaves_the_response(ideal):
    moved = replace(ideal, resistors=synth.scale_node(ideal.resistors, "lp", 1.7))
    grid = np.logspace(5, 8.5, 50)
    assert np.allclose(moved.response(grid), ideal.response(grid), rtol=1e-9)
    assert np.max(np.abs(moved.nodes(grid)["lp"])) == pytest.approx(1.7 * np.max(np.abs(ideal.nodes(grid)["lp"])))


@pytest.mark.parametrize("resistors, message", [
    ({"r1in": 1.0}, "the resistors must be"),
    ({name: 1e3 for name in synth.RESISTOR_NAMES} | {"rq": -1.0}, "rq must be positive"),
    ({name: 1e3 for name in synth.RESISTOR_NAMES} | {"rq": math.nan}, "rq must be positive"),
])
def test_bad_values_refused(resistors, message):
    with pytest.raises(synth.SynthesisError, match=message):
        synth.Filter(resistors, CAPACITORS)


# predistortion for a single-pole amplifier

@pytest.fixture(scope="module")
def slow():
    return synth.Amplifier(1e9)


def test_unpredistorted_q_rises_as_by_hand(slow):
    made = synth.node_scaled(CAPACITORS, synth.TARGET.wp2, synth.TARGET.q, slow)
    _, q = made.pole_pair(synth.TARGET.wp2)

    # each integrator lags by about w0/wt, so the two-integrator loop raises Q by about 2 Q w0 / wt
    hand = 2 * synth.TARGET.q * synth.TARGET.wp2 / (2 * math.pi * slow.ugf_hz)
    assert q / synth.TARGET.q - 1 == pytest.approx(hand, rel=0.25)


def test_predistorted_pair_lands_on_the_target(slow):
    made = synth.synthesize(CAPACITORS, slow)
    assert made.pole_pair(synth.TARGET.wp2) == pytest.approx((synth.TARGET.wp2, synth.TARGET.q), rel=1e-6)
    wp2, q = synth.predistort(CAPACITORS, slow)
    assert q < synth.TARGET.q and wp2 > synth.TARGET.wp2


def test_ideal_amplifier_predistorts_nothing():
    assert synth.predistort(CAPACITORS, synth.IDEAL) == pytest.approx((synth.TARGET.wp2, synth.TARGET.q), rel=1e-12)


def test_amplifier_too_slow_to_predistort_fails():
    with pytest.raises(synth.SynthesisError, match="predistortion"):
        synth.predistort(CAPACITORS, synth.Amplifier(50e6))


# whole segments

@pytest.fixture(scope="module")
def chosen(ideal):
    return synth.choose_segment(ideal)


def test_rounded_resistors_are_whole_segments(chosen):
    for name, value in chosen.filter.resistors.items():
        assert value == pytest.approx(chosen.segments[name] * chosen.segment_ohm)
    assert chosen.segment_ohm == pytest.approx(cards.segment_ohm(chosen.l_um, body_tc=False))


def test_rounded_response_checked_again(chosen):
    assert synth.f3db(chosen.filter.response) == pytest.approx(synth.f3db(synth.TARGET.response), rel=1e-4)
    assert chosen.passband_error_db < 0.1


def test_choice_is_the_least_error(ideal, chosen):
    others = [synth.rounded(ideal, length) for length in (0.6, 0.75, 1.0, 2.0, 3.5)]
    assert all(chosen.passband_error_db <= other.passband_error_db for other in others)


def test_choice_keeps_the_shorter_on_a_tie(ideal):
    short = synth.choose_segment(ideal, lengths=(1.0, 1.0, 0.01))
    both = synth.choose_segment(ideal, lengths=(1.0, 1.01, 0.01))
    single = synth.rounded(ideal, 1.01)
    assert both.l_um == (1.0 if short.passband_error_db <= single.passband_error_db else 1.01)
