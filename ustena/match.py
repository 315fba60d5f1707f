"""Wiring capacitance of a matched cell's twin nets after extraction, side against side."""

import math
from dataclasses import dataclass

from .spice import subcircuit, value_of



class MatchError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitances:
    """Farads between each two nets, keyed by frozenset of the lower-case names, and every net named."""
    between: dict
    nets: frozenset

    def coupling(self, first, second):
        return self.between.get(frozenset((first, second)), 0.0)

    def total(self, net):
        return sum(farads for pair, farads in self.between.items() if net in pair)


@dataclass(frozen=True)
class Comparison:
    sides: tuple
    values: tuple
    percent: float

    @property
    def label(self):
        return f"{self.sides[0]} against {self.sides[1]}"


@dataclass(frozen=True)
class Match:
    comparisons: list
    worst: Comparison
    totals: dict


def parse_value(word, card):
    value = value_of(word)
    if value is None:
        raise MatchError(f"capacitor value {word!r} is not a number: {card!r}")
    if not math.isfinite(value):
        raise MatchError(f"capacitor value {word!r} is not finite: {card!r}")
    if value < 0:
        raise MatchError(f"capacitor value {word!r} is negative: {card!r}")
    return value


def capacitances(text, cell):
    """The capacitors of subcircuit cell in a netlist's text, parallel ones summed."""
    try:
        ports, inside = subcircuit(text, cell)
    except ValueError as error:
        raise MatchError(str(error)) from None
    nets = set(ports)

    between = {}
    for card in inside:
        if card.lstrip()[:1] not in ("C", "c"):
            continue
        words = card.split()
        if len(words) != 4:
            raise MatchError(f"a capacitor card must be 'Cname net net value', not {card!r}")
        _, first, second, value = words
        first, second = first.lower(), second.lower()
        if first == second:
            raise MatchError(f"capacitor with both ends on {first}: {card!r}")
        pair = frozenset((first, second))
        between[pair] = between.get(pair, 0.0) + parse_value(value, card)
        nets.update(pair)
    return Capacitances(between, frozenset(nets))


def twin_nets(caps, twins):
    """The twins in lower case, checked to be distinct disjoint pairs of nets the netlist names."""
    if not twins:
        raise MatchError("no twin nets given")
    checked = []
    seen = set()
    for twin in twins:
        if len(twin) != 2:
            raise MatchError(f"a twin must be two nets, not {twin!r}")
        first, second = (str(net).lower() for net in twin)
        if first == second:
            raise MatchError(f"twin {first}:{second} names one net twice")
        for net in (first, second):
            if net in seen:
                raise MatchError(f"net {net} is in more than one twin")
            if net not in caps.nets:
                raise MatchError(f"twin net {net} is not in the netlist")
            seen.add(net)
        checked.append((first, second))
    return checked


def compare(caps, twins):
    """Every comparison of each twin's x side against its y side, and the worst, largest in magnitude.

    For each twin in the order given, the totals come first and then the couplings by the other net's name in
    sorted order. The worst is the first of those with the largest magnitude, so a tie goes to the earlier one.
    """
    checked = twin_nets(caps, twins)
    swap = {}
    for first, second in checked:
        swap[first], swap[second] = second, first

    comparisons = []
    totals = {}
    for first, second in checked:
        totals[first], totals[second] = caps.total(first), caps.total(second)
        mean = (totals[first] + totals[second]) / 2
        if mean == 0:
            raise MatchError(f"twin {first}:{second} has no capacitance at all")

        sides = [((f"total({first})", f"total({second})"), (totals[first], totals[second]))]
        for net in sorted(caps.nets - {first, second}):
            mirrored = swap.get(net, net)
            sides.append(((f"C({first}, {net})", f"C({second}, {mirrored})"),
                          (caps.coupling(first, net), caps.coupling(second, mirrored))))
        comparisons += [Comparison(labels, values, (values[0] - values[1]) / mean * 100) for labels, values in sides]

    worst = max(comparisons, key=lambda comparison: abs(comparison.percent))
    return Match(comparisons, worst, totals)
