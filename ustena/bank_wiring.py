"""The bank cell's wiring read off its extractions: path resistances from the R+C twin, plate couplings from the C-only cell."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spice import keyword, subcircuit, value_of

PROGRAM = "python -m ustena.bank_wiring"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")


class WiringError(ValueError):
    pass


@dataclass(frozen=True)
class Plate:
    """Farads from bit k's top plate to x and to each other bit's plate, and their sum."""
    bit: int
    to_x: float
    to_plates: dict
    total: float


# cards

def number(word, card):
    value = value_of(word)
    if value is None:
        raise WiringError(f"{word!r} is not a number: {card!r}")
    if not math.isfinite(value) or value <= 0:
        raise WiringError(f"{word!r} is not a positive finite value: {card!r}")
    return value


def body(text, cell):
    """(ports, cards) of subcircuit cell, comments and nested subcircuits left out."""
    try:
        return subcircuit(text, cell)
    except ValueError as error:
        raise WiringError(str(error)) from None


def two_terminal(card, kind):
    """(first node, second node, value) of an R or C card, which must be exactly 'name node node value'."""
    words = card.split()
    if len(words) != 4:
        raise WiringError(f"a {kind} card must be '{kind[0].upper()}name node node value', not {card!r}")
    first, second = words[1].lower(), words[2].lower()
    if first == second:
        raise WiringError(f"a {kind} with both ends on {first}: {card!r}")
    return first, second, number(words[3], card)


def instance(card):
    """(nodes, model) of an X card; every word after the model must be a parameter."""
    words = [word.lower() for word in card.split()]
    named = [index for index, word in enumerate(words) if "=" in word]
    end = named[0] if named else len(words)
    if any("=" not in word for word in words[end:]):
        raise WiringError(f"an instance card with a stray word after its parameters: {card!r}")
    if end < 3:
        raise WiringError(f"an instance card without nodes and a model: {card!r}")
    return words[1:end - 1], words[end - 1]


def net(node):
    """The net that an extracted node belongs to: NAME for NAME and NAME__anything."""
    return node.split("__", 1)[0]


# the solve

def resistance(resistors, name, sources, sinks, what):
    """Ohms between the sources shorted together and the sinks shorted together, over net name's resistors."""
    for ends, side in ((sources, "start"), (sinks, "end")):
        if not ends:
            raise WiringError(f"{what}: the path's {side} on net {name} holds no terminal")
    overlap = sources & sinks
    if overlap:
        raise WiringError(f"{what}: both ends hold {', '.join(sorted(overlap))}, so the path would read 0 ohm")

    edges = [(first, second, ohms) for first, second, ohms in resistors if net(first) == name or net(second) == name]
    for first, second, _ in edges:
        if net(first) != net(second):
            raise WiringError(f"{what}: a resistor joins net {net(first)} to net {net(second)} ({first}, {second})")
    reached = {node for first, second, _ in edges for node in (first, second)}
    missing = (sources | sinks) - reached
    if missing:
        raise WiringError(f"{what}: no resistor reaches {', '.join(sorted(missing))}")

    # sources shorted into node 0, sinks into node 1
    index = {node: 0 for node in sources} | {node: 1 for node in sinks}
    for row, node in enumerate(sorted(reached - sources - sinks), start=2):
        index[node] = row
    pairs = [(index[first], index[second], ohms) for first, second, ohms in edges if index[first] != index[second]]

    neighbours = {}
    for first, second, _ in pairs:
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)
    connected, frontier = {0}, [0]
    while frontier:
        for other in neighbours.get(frontier.pop(), []):
            if other not in connected:
                connected.add(other)
                frontier.append(other)
    if 1 not in connected:
        raise WiringError(f"{what}: net {name} does not connect the two ends")

    # nodal analysis on the connected part, the sinks grounded and 1 A into the sources
    order = {node: row for row, node in enumerate(sorted(connected - {1}))}
    size = len(order)
    conductance = np.zeros((size, size))
    for first, second, ohms in pairs:
        if first not in connected:
            continue
        for near, far in ((first, second), (second, first)):
            if near in order:
                conductance[order[near], order[near]] += 1.0 / ohms
                if far in order:
                    conductance[order[near], order[far]] -= 1.0 / ohms
    current = np.zeros(size)
    current[order[0]] = 1.0
    try:
        ohms = float(np.linalg.solve(conductance, current)[order[0]])
    except np.linalg.LinAlgError as error:
        raise WiringError(f"{what}: the conductance matrix of net {name} is singular ({error})") from None
    if not math.isfinite(ohms) or ohms <= 0:
        raise WiringError(f"{what}: the solve gave {ohms} ohm")
    return ohms


# path resistances

def path_resistances(text, cell):
    """{a_plates, x_switches, x_fixed, bit0 ..: ohms} from an R+C extraction of the bank."""
    ports, inside = body(text, cell)
    resistors, tops, bottoms, series = [], [], [], []
    for card in inside:
        head = keyword(card)[:1]
        if head == "r":
            resistors.append(two_terminal(card, "resistor"))
        elif head == "x":
            nodes, model = instance(card)
            if model == MIM:
                if len(nodes) != 2:
                    raise WiringError(f"a MiM unit must have two plates: {card!r}")
                tops.append(nodes[0])
                bottoms.append(nodes[1])
            elif MOS.fullmatch(model):
                if len(nodes) != 4:
                    raise WiringError(f"a MOS must have four terminals: {card!r}")
                series.append((nodes, card))

    # series switches: gate on b<k>, one side on x and the other on t<k>
    switch_x, switch_top = {}, {}
    for (drain, gate, source, _), card in series:
        found = re.fullmatch(r"b(\d+)", net(gate))
        if not found:
            continue
        bit = int(found[1])
        sides = {net(drain): drain, net(source): source}
        if set(sides) != {"x", f"t{bit}"}:
            raise WiringError(f"series switch of bit {bit} joins {net(drain)} to {net(source)}, not t{bit} to x: {card!r}")
        switch_x.setdefault(bit, set()).add(sides["x"])
        switch_top.setdefault(bit, set()).add(sides[f"t{bit}"])

    plates = {}
    for top in tops:
        found = re.fullmatch(r"t(\d+)", net(top))
        if found:
            plates.setdefault(int(found[1]), set()).add(top)

    bits = set(switch_top) | set(plates)
    bits |= {int(found[1]) for port in ports if (found := re.fullmatch(r"b(\d+)", port))}
    ohms = {
        "a_plates": resistance(resistors, "a", {"a"}, {node for node in bottoms if net(node) == "a"},
                               "a to the bottom plates"),
        "x_switches": resistance(resistors, "x", {"x"}, set().union(*switch_x.values()), "x to the series switches"),
        "x_fixed": resistance(resistors, "x", {"x"}, {node for node in tops if net(node) == "x"},
                              "x to the fixed units' top plates"),
    }
    for bit in sorted(bits):
        ohms[f"bit{bit}"] = resistance(resistors, f"t{bit}", switch_top.get(bit, set()), plates.get(bit, set()),
                                       f"bit {bit}'s switch to its plates")
    return ohms


# couplings

def couplings(text, cell):
    """{(net, net): farads} of subcircuit cell, each pair sorted and parallel capacitors summed."""
    _, inside = body(text, cell)
    between = {}
    for card in inside:
        if keyword(card)[:1] != "c":
            continue
        first, second, farads = two_terminal(card, "capacitor")
        pair = tuple(sorted((first, second)))
        between[pair] = between.get(pair, 0.0) + farads
    if not between:
        raise WiringError(f"subcircuit {cell} holds no capacitor")
    return between


def plate_couplings(between, bits):
    """{k: Plate} for bits 0 to bits - 1; a pair without a capacitor couples 0 F, a net the netlist lacks fails."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise WiringError(f"bits must be a count of 1 or more, not {bits!r}")
    named = {node for pair in between for node in pair}
    missing = [node for node in ["x", *(f"t{bit}" for bit in range(bits))] if node not in named]
    if missing:
        raise WiringError(f"the couplings name no {', '.join(missing)}")

    def coupling(first, second):
        return between.get(tuple(sorted((first, second))), 0.0)

    plates = {}
    for bit in range(bits):
        to_x = coupling(f"t{bit}", "x")
        to_plates = {other: coupling(f"t{bit}", f"t{other}") for other in range(bits) if other != bit}
        plates[bit] = Plate(bit, to_x, to_plates, to_x + sum(to_plates.values()))
    return plates


# command line

def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise WiringError(f"can't read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WiringError(f"{path} is not a text netlist") from None


def lines(ohms, plates):
    printed = [f"{name}_ohm = {value:#.4g}" for name, value in ohms.items() if not name.startswith("bit")]
    printed += [f"{name}_path_ohm = {value:#.4g}" for name, value in ohms.items() if name.startswith("bit")]
    for bit, plate in plates.items():
        printed.append(f"t{bit}_x_ff = {plate.to_x * 1e15:#.4g}")
        printed += [f"t{bit}_t{other}_ff = {farads * 1e15:#.4g}" for other, farads in plate.to_plates.items()]
        printed.append(f"t{bit}_coupling_ff = {plate.total * 1e15:#.4g}")
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Print the bank's path resistances from its R+C "
                                     "extraction and, with --couplings, its top plates' couplings from the C-only one.")
    parser.add_argument("netlist", help="the R+C extraction")
    parser.add_argument("--cell", default="bank_rc", help="its subcircuit (bank_rc)")
    parser.add_argument("--couplings", metavar="C_NETLIST", help="the C-only extraction")
    parser.add_argument("--c-cell", help="its subcircuit (bank)")
    arguments = parser.parse_args(argv)
    if arguments.c_cell is not None and arguments.couplings is None:
        parser.error("--c-cell needs --couplings")

    try:
        ohms = path_resistances(read(arguments.netlist), arguments.cell)
        plates = {}
        if arguments.couplings is not None:
            bits = [int(name[3:]) for name in ohms if name.startswith("bit")]
            if bits != list(range(len(bits))):
                raise WiringError(f"the bits are not numbered from 0 up: {', '.join(map(str, bits)) or 'none'}")
            plates = plate_couplings(couplings(read(arguments.couplings), arguments.c_cell or "bank"), len(bits))
    except WiringError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(ohms, plates)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
