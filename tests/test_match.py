import pytest

from ustena.match import MatchError, capacitances, compare

PAIR = [("ga", "gb"), ("da", "db")]


def netlist(*capacitors, ports="da db ga gb s vss", cell="pair"):
    """A subcircuit with one device line and a capacitor 'net net value' a line."""
    lines = ["* pair, hand-written", f".subckt {cell} {ports}", "X0 s ga da vss sky130_fd_pr__nfet_01v8 w=2 l=0.5"]
    lines += [f"Cw{index} {capacitor}" for index, capacitor in enumerate(capacitors)]
    return "\n".join(lines + [f".ends {cell}", ""])


def femtofarads(values):
    """In fF, so that pytest.approx's absolute tolerance of 1e-12 does not swallow them."""
    return [value * 1e15 for value in values]


def labelled(match):
    return {comparison.label: comparison for comparison in match.comparisons}


def worst(*capacitors, twins=PAIR):
    return compare(capacitances(netlist(*capacitors), "pair"), twins).worst


# around 2 %
@pytest.mark.parametrize("gate_a, gate_b, outside", [(10.21, 10, True), (10, 10.21, True),
                                                     (10.19, 10, False), (10, 10.19, False)])
def test_threshold_either_side(gate_a, gate_b, outside):
    found = worst(f"ga vss {gate_a}f", f"gb vss {gate_b}f", twins=[("ga", "gb")])
    assert (abs(found.percent) > 2) == outside
    assert (found.percent > 0) == (gate_a > gate_b)


def test_percent_by_hand():
    # (10 - 10.4) / ((10 + 10.4) / 2) * 100 = -0.4 / 10.2 * 100 = -3.92 %
    found = worst("ga vss 10f", "gb vss 10.4f", twins=[("ga", "gb")])
    assert found.label == "total(ga) against total(gb)"
    assert femtofarads(found.values) == pytest.approx([10, 10.4])
    assert found.percent == pytest.approx(-3.92, abs=0.005)


@pytest.mark.parametrize("twins", [PAIR, PAIR[::-1]])
def test_worst_of_two_whichever_first(twins):
    # gates about 3 % apart, drains about 5 % apart the other way
    found = worst("ga vss 10.3f", "gb vss 10f", "da vss 10f", "db vss 10.5f", twins=twins)
    assert found.label == "total(da) against total(db)"
    assert found.percent == pytest.approx(-0.5 / 10.25 * 100)


@pytest.mark.parametrize("twins, sign", [(PAIR, 1), (PAIR[::-1], -1)])
def test_tie_goes_to_first(twins, sign):
    found = worst("ga vss 10.3f", "gb vss 10f", "da vss 10f", "db vss 10.3f", twins=twins)
    assert found.percent == pytest.approx(sign * 0.3 / 10.15 * 100)


def test_third_net_moved_at_equal_totals():
    # the gates' totals are both 10 fF
    found = worst("ga vss 9f", "ga s 1f", "gb vss 9.5f", "gb da 0.5f", twins=[("ga", "gb")])
    assert found.label == "C(ga, s) against C(gb, s)"
    assert found.percent == pytest.approx(10)
    assert found.percent > 2


def test_cross_coupling_swapped():
    symmetric = ["ga da 1f", "gb db 1f", "ga db 0.5f", "gb da 0.5f", "ga vss 5f", "gb vss 5f", "da vss 5f", "db vss 5f"]
    match = compare(capacitances(netlist(*symmetric), "pair"), PAIR)
    assert all(comparison.percent == 0 for comparison in match.comparisons)

    skewed = capacitances(netlist(*symmetric[:3], "gb da 0.3f", *symmetric[4:]), "pair")
    found = labelled(compare(skewed, PAIR))["C(ga, db) against C(gb, da)"]
    assert femtofarads(found.values) == pytest.approx([0.5, 0.3])
    assert found.percent == pytest.approx(0.2 / 6.4 * 100)


def test_zero_couplings_on_both_sides():
    match = compare(capacitances(netlist("ga vss 5f", "gb vss 5f", "s vss 2f"), "pair"), [("ga", "gb")])
    coupling = labelled(match)["C(ga, s) against C(gb, s)"]
    assert coupling.values == (0, 0)
    assert coupling.percent == 0


def test_missing_twin_net():
    with pytest.raises(MatchError, match="twin net gc"):
        worst("ga vss 5f", "gb vss 5f", twins=[("ga", "gc")])


@pytest.mark.parametrize("twins", [[], [("ga", "ga")], [("ga", "gb"), ("gb", "da")], [("ga", "gb"), ("ga", "gb")]])
def test_bad_twins(twins):
    with pytest.raises(MatchError):
        worst("ga vss 5f", "gb vss 5f", "da vss 5f", twins=twins)


def test_twin_without_capacitance():
    with pytest.raises(MatchError, match="no capacitance"):
        worst("s vss 5f", twins=[("ga", "gb")])


@pytest.mark.parametrize("capacitor, reason", [
    ("ga vss one", "not a number"),
    ("ga vss 1fF", "not a number"),
    ("ga vss nan", "not a number"),
    ("ga vss 1e999", "not finite"),
    ("ga vss -1f", "negative"),
    ("ga vss", "Cname net net value"),
    ("ga vss 1f 2f", "Cname net net value"),
    ("ga ga 1f", "both ends"),
])
def test_garbled_capacitor(capacitor, reason):
    with pytest.raises(MatchError, match=reason) as raised:
        capacitances(netlist("gb vss 1f", capacitor), "pair")
    assert capacitor in str(raised.value)


@pytest.mark.parametrize("text, cell, reason", [(netlist("ga vss 1f"), "mirror", "no subcircuit mirror"),
                                                (netlist("ga vss 1f").replace(".ends pair", ""), "pair", "no .ends")])
def test_missing_subcircuit(text, cell, reason):
    with pytest.raises(MatchError, match=reason):
        capacitances(text, cell)


@pytest.mark.parametrize("value, farads", [("1f", 1e-15), ("1F", 1e-15), ("1e-15", 1e-15), ("3.29428e-15", 3.29428e-15),
                                           (".5p", 0.5e-12), ("2n", 2e-9), ("2U", 2e-6), ("2m", 2e-3), ("2M", 2e-3),
                                           ("2k", 2e3), ("2meg", 2e6), ("2MEG", 2e6), ("1e3f", 1e-12), ("7", 7.0)])
def test_scale_suffix(value, farads):
    caps = capacitances(netlist(f"ga vss {value}"), "pair")
    assert caps.coupling("ga", "vss") == pytest.approx(farads, rel=1e-12, abs=0)


def test_continuation_parallel_and_case():
    text = "\n".join([".SUBCKT Pair GA gb", ".subckt inner p q", "C1 p q 9f", ".ends inner",
                      "C1 GA", "+ gb 1f", "cw2 gb ga 2f", "C3 ga vss", "+ 4f", ".ENDS", ""])
    caps = capacitances(text, "pAIR")
    assert caps.between.keys() == {frozenset(("ga", "gb")), frozenset(("ga", "vss"))}
    assert femtofarads([caps.coupling("ga", "gb"), caps.coupling("ga", "vss")]) == pytest.approx([3, 4])
    assert caps.nets == {"ga", "gb", "vss"}
