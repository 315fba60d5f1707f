"""The filter's and the bank's xschem schematics and symbols, drawn from the design table and the device table."""

import argparse
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import caparray, design, schematic

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "blocks" / "filter.toml"
FOLDER = ROOT / "xschem"
GENERATOR = "python -m ustena.filter_schematic"
SIDES = ("p", "m")
BANK_CELL = "bank"
OTA_SYMBOL = "ota.sym"

# the bank's ports: the bottom plates on the amplifier's output, the switches' side on its virtual ground; vdd
# only ties the n-well around the switches' p-well, which no device of the schematic shows
BANK_PORTS = ("a", "x", "vcm", "b0", "b1", "b2", "b3", "b4", "bn0", "bn1", "bn2", "bn3", "bn4", "vdd", "vss")
SWITCH_KEYS = {"model": str, "l": float, "unit_w": float, "finger_w": float}
TIE_KEYS = {"model": str, "l": float, "finger_w": float, "fingers": list}
TABLE_KEYS = {"cell", "ports", "switch", "tie", "device"}
SWITCH_MODELS = ("nfet_01v8_lvt",)
LEAST_SWITCH_L = 0.35

COLUMN = 600
PORT_X = -400
PORT_PITCH = 40


class FilterSchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    path: Path
    cell: str
    ports: tuple
    switch: dict
    tie: dict
    devices: tuple


def sized(entry, keys, where):
    if not isinstance(entry, dict):
        raise FilterSchematicError(f"[{where}] must be a table")
    if set(entry) != set(keys):
        raise FilterSchematicError(f"[{where}] takes {', '.join(keys)}, not {', '.join(entry) or 'nothing'}")
    for key, kind in keys.items():
        value = entry[key]
        if kind is str:
            if value not in SWITCH_MODELS:
                raise FilterSchematicError(f"[{where}] model must be one of {', '.join(SWITCH_MODELS)}, not {value!r}")
            continue
        if kind is list:
            if not isinstance(value, list) or not value or not all(type(count) is int and count > 0
                                                                   for count in value):
                raise FilterSchematicError(f"[{where}] {key} must be a list of positive whole numbers, not {value!r}")
            continue
        accepted = int if kind is int else (int, float)
        if isinstance(value, bool) or not isinstance(value, accepted) or not (math.isfinite(value) and value > 0):
            raise FilterSchematicError(f"[{where}] {key} must be a positive {kind.__name__}, not {value!r}")
    if entry["l"] < LEAST_SWITCH_L:
        raise FilterSchematicError(f"[{where}] L must be at least {LEAST_SWITCH_L} um, not {entry['l']}")
    return dict(entry)


def load(path=TABLE):
    """The filter's device table, checked; FilterSchematicError names the file and what is wrong."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise FilterSchematicError(f"can't read the device table {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FilterSchematicError(f"the device table {path} is not TOML: {error}") from None
    try:
        unknown = sorted(set(table) - TABLE_KEYS)
        if unknown:
            raise FilterSchematicError(f"unknown keys {', '.join(unknown)}")
        switch = sized(table.get("switch"), SWITCH_KEYS, "switch")
        tie = sized(table.get("tie"), TIE_KEYS, "tie")
        fingers = switch["unit_w"] / switch["finger_w"]
        if abs(fingers - round(fingers)) > 1e-9:
            raise FilterSchematicError("[switch] unit_w must be a whole number of fingers")
        rest = {key: value for key, value in table.items() if key not in ("switch", "tie")}
        cell, ports, devices = schematic.check(rest, every_port_touched=False)
    except (FilterSchematicError, schematic.SchematicError) as error:
        raise FilterSchematicError(f"{path}: {error}") from None
    return Table(path, cell, ports, switch, tie, devices)


def net(node, side):
    """The net of a filter node on one side: the ports for in and out, node_side inside."""
    if node in ("in", "out"):
        return f"{node}{side}"
    return f"{node}_{side}"


def other(side):
    return "m" if side == "p" else "p"


def header(title):
    return ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
            f"T {{{title}}} {PORT_X - 100} -300 0 0 0.6 0.6 {{}}"]


# a port's direction in both the drawing and the symbol
DIRECTIONS = {"outp": "out", "outm": "out", "vdd": "inout", "vss": "inout", "a": "inout", "x": "inout"}
PINS = {"in": "ipin", "out": "opin", "inout": "iopin"}


def ports(names):
    return [f"C {{{PINS[DIRECTIONS.get(port, 'in')]}.sym}} {PORT_X} {index * PORT_PITCH} 0 0 "
            f"{{name=p{index + 1} lab={port} sim_pinnumber={index + 1}}}" for index, port in enumerate(names)]


class Sheet:
    """Places symbols on a grid, one column a group, with a net label on every pin."""

    def __init__(self):
        self.lines = []
        self.rows = {}

    def place(self, group, symbol, pins, attributes, connections, kit=True):
        """One symbol under the group's last one, spaced by the symbol's own height."""
        top = min(y for _, y in pins.values()) - 60
        bottom = max(y for _, y in pins.values()) + 60
        if group not in self.rows:
            self.lines.append(f"T {{{group}}} {len(self.rows) * COLUMN - 60} -120 0 0 0.5 0.5 {{}}")
            self.rows[group] = 0
        column = list(self.rows).index(group)
        x, y = column * COLUMN, self.rows[group] - top
        self.rows[group] = y + bottom
        self.lines.append(f"C {{{symbol}}} {schematic.number(x)} {schematic.number(y)} 0 0 {{{attributes}}}")
        instance = attributes.split()[0].removeprefix("name=").split("[")[0].lower()
        for pin, lab in connections.items():
            pin_x, pin_y = pins[pin.lower()]
            end_x, end_y = schematic.lead(pin_x, pin_y) if kit else (pin_x, pin_y)
            if (end_x, end_y) != (pin_x, pin_y):
                self.lines.append(f"N {schematic.number(x + pin_x)} {schematic.number(y + pin_y)} "
                                  f"{schematic.number(x + end_x)} {schematic.number(y + end_y)} {{lab={lab}}}")
            # named after the instance and pin, so that an added instance renames no other label
            flip = 1 if end_x > 0 else 0
            self.lines.append(f"C {{lab_pin.sym}} {schematic.number(x + end_x)} {schematic.number(y + end_y)} 0 {flip} "
                              f"{{name=l_{instance}_{pin} lab={lab}}}")


def kit_pins(model):
    return {name.lower(): (x, y) for name, x, y in schematic.symbol_pins(schematic.kit_symbol(model))}


def mos(sheet, group, name, model, w, l, nf, pins):
    sheet.place(group, f"sky130_fd_pr/{model}.sym", kit_pins(model),
                f"name={name.upper()} W={schematic.number(w)} L={schematic.number(l)} nf={nf} model={model}", pins)


def units(sheet, group, name, count, bank, top, bottom):
    """count MiM units in parallel, one vector instance; the top plate (c0) on top, the bottom plate on bottom."""
    model = bank["device"].removeprefix("sky130_fd_pr__")
    vector = f"{name}[{count - 1}:0]" if count > 1 else name
    sheet.place(group, f"sky130_fd_pr/{model}.sym", kit_pins(model),
                f"name={vector} W={schematic.number(bank['unit_w_um'])} L={schematic.number(bank['unit_l_um'])} MF=1 "
                f"model={model} spiceprefix=X", {"c0": top, "c1": bottom})


def dummy_units(bank):
    """The drawn bank's dummies: the ring about the smallest core, and the core's slots left spare."""
    units = 2 ** bank["bits"] - 1 + bank["fixed_units"]
    rows, columns = caparray.core_shape(units)
    return (rows + 2) * (columns + 2) - units


def bank_drawing(table, filters):
    """The fixed units, bit k's 2^k units behind a series switch to x and a tie switch to vcm, and the dummies
    with both plates on vss."""
    bank = filters.bank
    if len(table.tie["fingers"]) != bank["bits"]:
        raise FilterSchematicError(f"{table.path}: [tie] fingers gives {len(table.tie['fingers'])} ties for a bank of "
                                   f"{bank['bits']} bits")
    sheet = Sheet()
    lines = header(f"Generated by {GENERATOR} from {schematic.shown(table.path)} and the design table, do not edit by hand.")
    lines += ports(BANK_PORTS)
    units(sheet, "fixed part", "CF", bank["fixed_units"], bank, "x", "a")
    for bit in range(bank["bits"]):
        group = f"bit {bit}"
        units(sheet, group, f"C{bit}", 2 ** bit, bank, f"t{bit}", "a")
        switch = table.switch
        width = switch["unit_w"] * 2 ** bit
        mos(sheet, group, f"ms{bit}", switch["model"], width, switch["l"], round(width / switch["finger_w"]),
            {"d": f"t{bit}", "g": f"b{bit}", "s": "x", "b": "vcm"})
        tie = table.tie
        fingers = tie["fingers"][bit]
        mos(sheet, group, f"mt{bit}", tie["model"], tie["finger_w"] * fingers, tie["l"], fingers,
            {"d": f"t{bit}", "g": f"bn{bit}", "s": "vcm", "b": "vcm"})
    units(sheet, "dummies", "CD", dummy_units(bank), bank, "vss", "vss")
    return "\n".join(lines + sheet.lines) + "\n"


def filter_drawing(table, filters, folder=FOLDER):
    """The amplifiers, each resistor as a string of whole segments (a crossed one swaps the sides), the banks, and
    the table's devices."""
    sheet = Sheet()
    lines = header(f"Generated by {GENERATOR} from {schematic.shown(table.path)} and the design table, do not edit by hand.")
    lines += ports(table.ports)

    ota_pins = {name.lower(): (x, y) for name, x, y in schematic.symbol_pins(FOLDER / OTA_SYMBOL)}
    for number, row in enumerate(filters.amplifiers, 1):
        # the OTA's inm is the stage's inverting input on the p side, so outp answers x_p with the opposite sign
        sheet.place("amplifiers", OTA_SYMBOL, ota_pins, f"name=X{row['name'].upper()}",
                    {"inp": net(row["input"], "m"), "inm": net(row["input"], "p"), "outp": net(row["output"], "p"),
                     "outm": net(row["output"], "m"), "vcm": "vcm", "ibias": f"ib{number}", "vdd": "vdd", "vss": "vss"},
                    kit=False)

    segment = filters.segment
    model = segment["device"].removeprefix("sky130_fd_pr__")
    pins = kit_pins(model)
    for row in filters.resistors:
        count = row["segments"]
        for side in SIDES:
            start = net(row["source"], side)
            end = net(row["sink"], other(side) if row["crossed"] else side)
            joints = [f"{row['name']}_{side}_j{number}" for number in range(1, count)]
            name = f"{row['name'].upper()}_{side.upper()}"
            vector = f"{name}[{count - 1}:0]" if count > 1 else name
            sheet.place("resistors", f"sky130_fd_pr/{model}.sym", pins,
                        f"name={vector} L={schematic.number(segment['l_um'])} model={model} spiceprefix=X mult=1",
                        {"p": ",".join([start, *joints]), "m": ",".join([*joints, end]), "b": "vss"})

    bank_pins = {name.lower(): (x, y) for name, x, y in schematic.symbol_pins(Path(folder) / f"{BANK_CELL}.sym")}
    # a bank's second copy comes after every first one, so that doubling a capacitor only adds to the drawing
    for copy in range(1, max(row["banks"] for row in filters.capacitors) + 1):
        for row in filters.capacitors:
            for side in SIDES:
                if copy > row["banks"]:
                    continue
                name = f"X{row['name'].upper()}_{side.upper()}" + (f"_{copy}" if copy > 1 else "")
                connections = {port: port for port in BANK_PORTS}
                connections.update(a=net(row["source"], side), x=net(row["sink"], side))
                sheet.place("banks", f"{BANK_CELL}.sym", bank_pins, f"name={name}", connections, kit=False)

    for item in table.devices:
        mos(sheet, item.group, item.name, item.model, item.sizes["w"], item.sizes["l"], item.sizes["nf"], item.pins)
    return "\n".join(lines + sheet.lines) + "\n"


def symbol(cell, left, right, top=("vdd",), bottom=("vss",)):
    """A box with the ports in the order the subcircuit lists them: left side in, right side out."""
    height = 40 * max(len(left), len(right)) + 40
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=X1"\n}', "V {}", "S {}", "E {}",
             f"T {{Generated by {GENERATOR}, do not edit by hand.}} -100 {-height // 2 - 60} 0 0 0.2 0.2 {{}}",
             f"L 4 -100 {-height // 2} 100 {-height // 2} {{}}", f"L 4 100 {-height // 2} 100 {height // 2} {{}}",
             f"L 4 100 {height // 2} -100 {height // 2} {{}}", f"L 4 -100 {height // 2} -100 {-height // 2} {{}}",
             f"T {{@symname}} -30 -10 0 0 0.3 0.3 {{}}", f"T {{@name}} 105 {-height // 2 - 20} 0 0 0.2 0.2 {{}}"]
    order = []
    for names, x in ((left, -120), (right, 120)):
        for index, name in enumerate(names):
            y = -height // 2 + 40 + 40 * index
            edge = -100 if x < 0 else 100
            lines += [f"L 4 {x} {y} {edge} {y} {{}}",
                      f"T {{{name}}} {edge + (5 if x < 0 else -5)} {y - 7} 0 {0 if x < 0 else 1} 0.2 0.2 {{}}"]
            order.append((name, x, y, DIRECTIONS.get(name, "in")))
    for names, y in ((top, -height // 2 - 20), (bottom, height // 2 + 20)):
        for index, name in enumerate(names):
            x = -60 + 40 * index
            edge = -height // 2 if y < 0 else height // 2
            lines += [f"L 4 {x} {y} {x} {edge} {{}}", f"T {{{name}}} {x + 5} {edge + (5 if y < 0 else -20)} 0 0 0.2 0.2 {{}}"]
            order.append((name, x, y, DIRECTIONS.get(name, "in")))
    by_name = {name: (x, y, direction) for name, x, y, direction in order}
    pins = []
    for name in cell:
        x, y, direction = by_name[name]
        pins.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
    # the pins in the subcircuit's order, which is the order xschem netlists an instance in
    return "\n".join(lines[:7] + pins + lines[7:]) + "\n"


def bank_symbol():
    return symbol(BANK_PORTS, ["x", "vcm", "b0", "b1", "b2", "b3", "b4", "bn0", "bn1", "bn2", "bn3", "bn4"], ["a"])


def filter_symbol(table):
    left = [port for port in table.ports if port not in ("outp", "outm", "vdd", "vss")]
    return symbol(table.ports, left, ["outp", "outm"])


def write(table_path=TABLE, design_path=design.PATH, folder=FOLDER):
    """Write bank.sym, bank.sch, filter.sym and filter.sch into folder; the paths written."""
    table = load(table_path)
    filters = design.load(design_path)
    if filters.bank["bits"] != 5:
        raise FilterSchematicError(f"the bank's ports are drawn for 5 bits, not {filters.bank['bits']}")
    if table.cell != "filter":
        raise FilterSchematicError(f"the cell must be filter, not {table.cell}")
    # each amplifier's bias is the drain of a device of the table
    drains = {item.pins["d"] for item in table.devices}
    missing = [f"ib{number}" for number in range(1, len(filters.amplifiers) + 1) if f"ib{number}" not in drains]
    if missing:
        raise FilterSchematicError(f"no device of {table.path} feeds the amplifiers' bias {', '.join(missing)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    # the symbols first: the drawings read their pins
    for name, text in ((f"{BANK_CELL}.sym", bank_symbol()), ("filter.sym", filter_symbol(table))):
        (folder / name).write_text(text)
        written.append(folder / name)
    for name, text in ((f"{BANK_CELL}.sch", bank_drawing(table, filters)), ("filter.sch", filter_drawing(table, filters, folder))):
        (folder / name).write_text(text)
        written.append(folder / name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Draw the filter's and the bank's xschem schematics.")
    parser.add_argument("--table", default=str(TABLE), help="the filter's device table (default: %(default)s)")
    parser.add_argument("--design", default=str(design.PATH), help="the design table (default: %(default)s)")
    parser.add_argument("--folder", default=str(FOLDER), help="where to write (default: %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        written = write(arguments.table, arguments.design, arguments.folder)
    except (FilterSchematicError, design.DesignError, schematic.SchematicError, OSError) as error:
        raise SystemExit(f"filter schematic: {error}")
    for path in written:
        print(path)


if __name__ == "__main__":
    main()
