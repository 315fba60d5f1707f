"""The reference's values on our topology: review finding 2's test, the ranking and the committed report."""

import pytest

from ustena import reference, synth


@pytest.fixture(scope="module")
def ranked():
    return reference.search()


@pytest.fixture(scope="module")
def chosen(ranked):
    return ranked[0].mapping


def test_chosen_mapping(chosen):
    assert chosen.resistors == {"r1in": "R1", "r1f": "R1", "rin": "R2", "rq": "R8", "ra": "R6", "rb": "R4",
                                "rx": "R3", "ry": "R7", "rz": "R4", "rf": "R5"}
    assert chosen.capacitors == {"c1": "C1", "c2": "C2", "c3": "C3"}


# review finding 2: within 3 % on the chosen mapping, read from the circuit, and not with R4 and R8 swapped

def test_chosen_mapping_within_three_percent(chosen):
    errors = reference.simulated_errors(chosen)
    assert all(abs(error) <= reference.TOLERANCE for error in errors.values()), errors


def test_r4_and_r8_swapped_fail(chosen):
    errors = reference.simulated_errors(reference.swapped(chosen, "R4", "R8"))
    assert max(abs(error) for error in errors.values()) > reference.TOLERANCE


def test_reference_loop_by_hand(chosen):
    # 1 / sqrt(55.7 k x 64 k x 161.97 f x 159.5 f) is 104.2 Mrad/s, 1.5 % high; Q = w R8 C2 = 3.29
    errors = reference.simulated_errors(chosen)
    assert errors["wp2"] == pytest.approx(104.20e6 / synth.TARGET.wp2 - 1, abs=5e-4)
    assert synth.TARGET.q * (1 + errors["q"]) == pytest.approx(3.29, abs=0.01)


def test_closed_form_agrees_with_the_circuit(ranked):
    placed = ranked[0]
    simulated = reference.simulated_errors(placed.mapping)
    for figure, error in placed.figure_errors.items():
        assert error == pytest.approx(simulated[figure], abs=2e-4), figure


def test_chosen_beats_the_next_best_clearly(ranked):
    second = reference.runner_up(ranked)
    assert second.mapping.resistors != ranked[0].mapping.resistors
    assert second.score > 1.5 * ranked[0].score


def test_ranked_best_first(ranked):
    scores = [placed.score for placed in ranked]
    assert scores == sorted(scores)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_runner_up_skips_capacitor_swaps(ranked, order):
    best = ranked[0]
    same = next(placed for placed in ranked[1:] if placed.mapping.resistors == best.mapping.resistors)
    other = reference.runner_up(ranked)
    shuffled = [best] + [[same, other, same][index] for index in order]
    assert reference.runner_up(shuffled) is other


def test_every_element_used(ranked):
    for placed in ranked[:20]:
        assert set(placed.mapping.resistors.values()) == set(reference.RESISTORS)


# a bad reference list fails

def test_values_that_fit_nowhere_fail():
    scaled = {name: value * 1.2 for name, value in reference.RESISTORS.items()}
    with pytest.raises(reference.MappingError, match="no placement"):
        reference.search(resistors=scaled)


@pytest.mark.parametrize("resistors, capacitors, message", [
    ({**reference.RESISTORS, "R3": -179e3}, reference.CAPACITORS, "R3 must be positive"),
    ({**reference.RESISTORS, "R3": "179k"}, reference.CAPACITORS, "R3 must be positive"),
    (reference.RESISTORS, {"C1": 236e-15, "C2": 161.97e-15}, "must list 3 capacitors"),
])
def test_garbled_reference_fails(resistors, capacitors, message):
    with pytest.raises(reference.MappingError, match=message):
        reference.search(resistors=resistors, capacitors=capacitors)


def test_unknown_element_fails(chosen):
    with pytest.raises(reference.MappingError, match="no element"):
        reference.swapped(chosen, "R4", "R9").filter()


def test_committed_report_is_what_the_generator_writes(ranked):
    assert reference.REPORT.read_text() == reference.report(ranked)
