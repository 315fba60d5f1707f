"""The filter's netlist, as xschem writes it from the committed schematics, checked against the design table."""

import argparse
import math
import re
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import design
from .filter_schematic import BANK_CELL, BANK_PORTS, OTA_SYMBOL, SIDES, dummy_units, net, other
from .spice import cards

TOP_CELL = "filter"
OTA_CELL = OTA_SYMBOL.removesuffix(".sym")
NETLIST = Path(__file__).resolve().parent.parent / "build" / "filter" / "filter.spice"
PROGRAM = "python -m ustena.filter_netlist"

# a word of an instance card: key=value, the value quoted when it holds spaces, or a bare word
WORD = re.compile(r"\s*(?:(?P<key>[^\s=']+)=(?P<value>'[^']*'|[^\s=']+)|(?P<word>[^\s=']+))(?=\s|$)")
MULTIPLIERS = ("m", "mult", "mf")
AMPLIFIER_PINS = ("inm", "inp", "outp", "outm")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True, eq=False)
class Instance:
    name: str
    nets: tuple
    model: str
    parameters: dict


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    instances: tuple


def instance(card):
    """One X card read into its nets, model and parameters, all in lower case but the name."""
    card = card.strip()
    name = card.split()[0]
    positional, parameters = [], {}
    position = len(name)
    while position < len(card):
        word = WORD.match(card, position)
        if word is None:
            raise NetlistError(f"can't read the card of {name} from column {position + 1}")
        position = word.end()
        if word["word"] is not None:
            if parameters:
                raise NetlistError(f"can't read the card of {name}: {word['word']} follows the parameters")
            positional.append(word["word"].lower())
        else:
            parameters[word["key"].lower()] = word["value"].lower()
    if len(positional) < 2:
        raise NetlistError(f"can't read the card of {name}: it needs a net and a model")
    return Instance(name, tuple(positional[:-1]), positional[-1], parameters)


def subcircuits(text):
    """{name: (ports, cards)} of every .subckt in the netlist's text, comments left out."""
    found = {}
    current = None
    for card in cards(text):
        words = card.split()
        if not words or card.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"a .subckt opens inside .subckt {current}")
            if len(words) < 2:
                raise NetlistError("a .subckt card names no cell")
            current = words[1].lower()
            if current in found:
                raise NetlistError(f".subckt {current} is there twice")
            found[current] = (tuple(word.lower() for word in words[2:] if "=" not in word), [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without a .subckt")
            current = None
        elif current is not None:
            found[current][1].append(card.strip())
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def cell(found, name):
    """The subcircuit name with every card read; only X instances are expected in it."""
    if name not in found:
        raise NetlistError(f"the netlist has no .subckt {name}")
    ports, lines = found[name]
    instances = []
    names = set()
    for card in lines:
        if card[0] not in "xX":
            raise NetlistError(f".subckt {name}: can't read the card of {card.split()[0]}, only X instances are expected")
        try:
            item = instance(card)
        except NetlistError as error:
            raise NetlistError(f".subckt {name}: {error}") from None
        if item.name.lower() in names:
            raise NetlistError(f".subckt {name}: {item.name} is there twice")
        names.add(item.name.lower())
        instances.append(item)
    return Cell(name, ports, tuple(instances))


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def size(item, key, value):
    """A difference when the instance's parameter key is not value, or None."""
    given = item.parameters.get(key)
    if given is None:
        return f"{item.name} has no {key.upper()}, the table has {value:g}"
    try:
        number = float(given)
    except ValueError:
        return f"{item.name} has {key.upper()}={given}, which is not a number"
    if not math.isclose(number, value, rel_tol=1e-6):
        return f"{item.name} has {key.upper()}={given}, the table has {value:g}"
    return None


def multiplied(item):
    """A difference when a multiplier makes the instance more than one device, or None."""
    for key in MULTIPLIERS:
        given = item.parameters.get(key)
        if given is None:
            continue
        try:
            single = float(given) == 1
        except ValueError:
            single = False
        if not single:
            return f"{item.name} has {key}={given}, not 1"
    return None


def resistor_differences(top, table):
    device, length = table.segment["device"].lower(), table.segment["l_um"]
    segments = [item for item in top.instances if item.model == device or "res_xhigh_po" in item.model]
    for item in segments:
        if len(item.nets) < 2:
            raise NetlistError(f".subckt {top.name}: {item.name} has no two ends")

    # pins and ports by net
    touches = Counter(name for item in top.instances for name in item.nets) + Counter(top.ports)
    ends = defaultdict(list)
    for item in segments:
        for name in item.nets[:2]:
            ends[name].append(item)
    pairs = [(row["source"], row["sink"]) for row in table.resistors + table.capacitors]
    pairs += [(row["input"], row["output"]) for row in table.amplifiers]
    nodes = {net(node, side) for pair in pairs for node in pair for side in SIDES}

    def joint(name):
        return (name not in nodes and touches[name] == 2 and len(ends[name]) == 2
                and ends[name][0] is not ends[name][1])

    def far_end(item, name):
        first, second = item.nets[:2]
        return second if first == name else first

    def strand(start, first):
        """The segments in series from start through first, and the net they end on."""
        chain = [first]
        seen = {first.name}
        here = far_end(first, start)
        while joint(here):
            following = next(item for item in ends[here] if item is not chain[-1])
            if following.name in seen:
                break
            chain.append(following)
            seen.add(following.name)
            here = far_end(following, here)
        return chain, here

    # one string a row and side, from the source net on
    found = []
    claimed = set()
    for row in table.resistors:
        for side in SIDES:
            start = net(row["source"], side)
            end = net(row["sink"], other(side) if row["crossed"] else side)
            where = f"{row['name']} {side} side"
            strings = [chain for chain, last in (strand(start, item) for item in ends[start]) if last == end]
            if len(strings) != 1:
                found.append(f"{where}: {counted(len(strings), 'string')} from {start} to {end}, the table has one of "
                             f"{row['segments']} segments")
            for chain in strings:
                claimed.update(item.name for item in chain)
                if len(strings) == 1 and len(chain) != row["segments"]:
                    found.append(f"{where}: {counted(len(chain), 'segment')} from {start} to {end}, "
                                 f"the table has {row['segments']}")
                for item in chain:
                    if item.model != device:
                        found.append(f"{where}: {item.name} is {item.model}, the table has {device}")
                    found += [f"{where}: {problem}" for problem in (size(item, "l", length), multiplied(item)) if problem]

    stray = [item.name for item in segments if item.name not in claimed]
    if stray:
        found.append(f"{len(stray)} res_xhigh_po segments in no resistor of the table: {', '.join(stray)}")
    return found


def placed_cells(top, cell, ports):
    """The instances of cell in top, each of which must have a net for every port."""
    found = [item for item in top.instances if item.model == cell]
    for item in found:
        if len(item.nets) != len(ports):
            raise NetlistError(f".subckt {top.name}: {item.name} has {len(item.nets)} nets, the {cell} has "
                               f"{len(ports)} ports")
    return found


def capacitor_differences(top, bank_ports, table):
    a, x = bank_ports.index("a"), bank_ports.index("x")
    banks = placed_cells(top, BANK_CELL, bank_ports)

    found = []
    claimed = set()
    for row in table.capacitors:
        for side in SIDES:
            source, sink = net(row["source"], side), net(row["sink"], side)
            placed = [item for item in banks if item.nets[a] == source and item.nets[x] == sink]
            claimed.update(item.name for item in placed)
            if len(placed) != row["banks"]:
                found.append(f"{row['name']} {side} side: {counted(len(placed), 'bank')} from {source} to {sink}, "
                             f"the table has {row['banks']}")
            found += [f"{row['name']} {side} side: {problem}" for problem in map(multiplied, placed) if problem]

    stray = [item.name for item in banks if item.name not in claimed]
    if stray:
        found.append(f"banks in no capacitor of the table: {', '.join(stray)}")

    # every port but a and x on the filter's net of the same name
    for item in banks:
        wrong = [f"{port} on {name}" for port, name in zip(bank_ports, item.nets)
                 if port not in ("a", "x") and name != port]
        if wrong:
            found.append(f"{item.name} has {', '.join(wrong)}, but each bank port other than a and x belongs on the "
                         f"net of its own name")
    return found


def bank_differences(bank, table):
    spec = table.bank
    device = spec["device"].lower()
    units = [item for item in bank.instances if item.model == device or "cap_mim" in item.model]
    for item in units:
        if len(item.nets) < 2:
            raise NetlistError(f".subckt {bank.name}: {item.name} has no two plates")

    # the top plate (c0) comes first
    places = {("x", "a"): ("fixed unit", spec["fixed_units"])}
    places.update({(f"t{bit}", "a"): (f"bit {bit} unit", 2 ** bit) for bit in range(spec["bits"])})
    places[("vss", "vss")] = ("dummy unit", dummy_units(spec))
    tally = Counter(item.nets[:2] for item in units)
    found = []
    if bank.ports != BANK_PORTS:
        found.append(f"bank: the .subckt's ports are {' '.join(bank.ports)}, "
                     f"the schematic's are {' '.join(BANK_PORTS)}")
    for (top, bottom), (what, wanted) in places.items():
        if tally[(top, bottom)] != wanted:
            found.append(f"bank: {counted(tally[(top, bottom)], what)} between {top} and {bottom}, the table has {wanted}")

    stray = [f"{item.name} ({' '.join(item.nets[:2])})" for item in units if item.nets[:2] not in places]
    if stray:
        found.append(f"bank: MiM units in no place of the table: {', '.join(stray)}")
    for item in units:
        if item.model != device:
            found.append(f"bank: {item.name} is {item.model}, the table has {device}")
        problems = (size(item, "w", spec["unit_w_um"]), size(item, "l", spec["unit_l_um"]), multiplied(item))
        found += [f"bank: {problem}" for problem in problems if problem]
    return found


def amplifier_differences(top, ota_ports, table):
    amplifiers = placed_cells(top, OTA_CELL, ota_ports)

    found = []
    claimed = set()
    for row in table.amplifiers:
        # the OTA's inm is the stage's inverting input on the p side
        wanted = {"inm": net(row["input"], "p"), "inp": net(row["input"], "m"),
                  "outp": net(row["output"], "p"), "outm": net(row["output"], "m")}
        placed = [item for item in amplifiers
                  if all(item.nets[ota_ports.index(pin)] == name for pin, name in wanted.items())]
        claimed.update(item.name for item in placed)
        if len(placed) != 1:
            pins = ", ".join(f"{pin} on {name}" for pin, name in wanted.items())
            found.append(f"{row['name']}: {counted(len(placed), 'amplifier')} with {pins}, the table has one")
        found += [f"{row['name']}: {problem}" for problem in map(multiplied, placed) if problem]

    stray = [item.name for item in amplifiers if item.name not in claimed]
    if stray:
        found.append(f"amplifiers in no row of the table: {', '.join(stray)}")
    return found


def differences(text, table):
    """Every way the netlist's text disagrees with the design table, empty when they agree.

    NetlistError is raised when the netlist can't be read, such as a subcircuit missing or a card garbled.
    """
    found = subcircuits(text)
    top, bank, ota = (cell(found, name) for name in (TOP_CELL, BANK_CELL, OTA_CELL))
    for subcircuit, pins in ((bank, ("a", "x")), (ota, AMPLIFIER_PINS)):
        missing = [pin for pin in pins if pin not in subcircuit.ports]
        if missing:
            raise NetlistError(f".subckt {subcircuit.name} has no port {', '.join(missing)}")
    return (resistor_differences(top, table) + capacitor_differences(top, bank.ports, table)
            + bank_differences(bank, table) + amplifier_differences(top, ota.ports, table))


def check(path, table=None):
    """Raise NetlistError unless the netlist at path agrees with the design table (the committed one by default)."""
    path = Path(path)
    table = design.load() if table is None else table
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"can't read the netlist {path}: {error.strerror}") from None
    try:
        found = differences(text, table)
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None
    if found:
        raise NetlistError(f"{path} disagrees with the design table:\n" + "\n".join(f"  {line}" for line in found))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Check the filter's netlist against the design table.")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST), help="xschem's netlist (default: %(default)s)")
    parser.add_argument("--design", default=str(design.PATH), help="the design table (default: %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        check(arguments.netlist, design.load(arguments.design))
    except (NetlistError, design.DesignError) as error:
        raise SystemExit(f"filter netlist: {error}")
    print(f"{arguments.netlist} agrees with {arguments.design}")


if __name__ == "__main__":
    main()
