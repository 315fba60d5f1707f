"""The resistor temperature deck: one segment's R at -40, 27 and 85 C against the card's own figure."""

import os
import re
from pathlib import Path

import pytest

from spice import SimulationFailed, batch

BENCH = Path(__file__).resolve().parent.parent / "benches" / "res_temp.sp"
FIGURE = re.compile(r"r_ohm\((-?\d+)\) = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)")
TEMPERATURES = (-40, 27, 85)
SPREAD_LIMIT = 0.01
HAND_LIMIT = 0.01


def card():
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous" / \
        "models_resistors.spice"
    text = path.read_text()
    start = text.index(".subckt  sky130_fd_pr__res_xhigh_po ")
    return text[start:text.index(".ends sky130_fd_pr__res_xhigh_po", start)]


def hand_figure(l=2.0, w=0.35, rho=2000.0):
    """The card's body and two heads, with its effective length and width, at low voltage."""
    leff = l - 0.0592
    weff = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    body = rho * leff / weff
    head = 188.2 / (weff + 1.41)
    return body + 2 * head


def run(deck, folder):
    """{temperature: R} printed by an ngspice batch run."""
    return {int(match.group(1)): float(match.group(2)) for match in FIGURE.finditer(batch(deck, folder))}


def spread(values):
    """Largest over smallest, less one."""
    return max(values) / min(values) - 1


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run(BENCH.read_text(), tmp_path_factory.mktemp("res_temp"))


def test_deck_opens_with_its_title():
    assert BENCH.read_text().splitlines()[0].startswith("* res_temp:")


def test_three_temperatures(figures):
    assert sorted(figures) == sorted(TEMPERATURES)
    assert all(value > 0 for value in figures.values())


def test_within_one_percent_of_each_other(figures):
    assert spread(list(figures.values())) < SPREAD_LIMIT


def test_near_the_hand_figure(figures):
    expected = hand_figure()
    assert expected == pytest.approx(14539.0, abs=1.0)
    for value in figures.values():
        assert abs(value / expected - 1) < HAND_LIMIT


def test_card_holds_the_hand_figures_terms():
    text = card()
    for term in ("leff = {l-0.0592}", "weff = {w-0.056+2*sw_polycd}",
                 "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
                 "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}",
                 ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}"):
        assert term in text


# the spread, in both orders and just past its limit

@pytest.mark.parametrize("values, expected", [([100.0, 101.0, 100.5], 0.01), ([101.0, 100.0, 100.5], 0.01)])
def test_spread_takes_largest_over_smallest(values, expected):
    assert spread(values) == pytest.approx(expected)


@pytest.mark.parametrize("high, passes", [(100.99, True), (101.01, False)])
def test_spread_limit(high, passes):
    assert (spread([100.0, high, 100.0]) < SPREAD_LIMIT) == passes


# broken runs print no figure

def test_deck_without_models_fails(tmp_path):
    deck = "\n".join(line for line in BENCH.read_text().splitlines() if not line.startswith(".lib"))
    try:
        found = run(deck + "\n", tmp_path)
    except SimulationFailed:
        return
    assert sorted(found) != sorted(TEMPERATURES)


def test_deck_cut_before_its_runs_fails(tmp_path):
    lines = BENCH.read_text().splitlines()
    cut = next(index for index, line in enumerate(lines) if line.strip().startswith("foreach"))
    try:
        found = run("\n".join(lines[:cut]) + "\n", tmp_path)
    except SimulationFailed:
        return
    assert found == {}
