"""The OTA's xschem schematic, drawn from its device table with the kit's own symbols."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "blocks" / "ota.toml"
SCHEMATIC = ROOT / "xschem" / "ota.sch"
GENERATOR = "python -m ustena.schematic"

# kind: (pins, sizes), in the table's words
KINDS = {
    "mos": (("d", "g", "s", "b"), ("w", "l", "nf")),
    "resistor": (("p", "m", "b"), ("l",)),
    "mim": (("c0", "c1"), ("w", "l")),
}
MODELS = {"nfet_01v8": "mos", "nfet_01v8_lvt": "mos", "pfet_01v8": "mos", "pfet_01v8_lvt": "mos",
          "res_xhigh_po_0p35": "resistor",
          "res_high_po_0p35": "resistor", "cap_mim_m3_1": "mim"}
ATTRIBUTES = {"w": "W", "l": "L", "nf": "nf"}
DEVICE_KEYS = {"name", "model", "group", "pins", "w", "l", "nf", "about"}
TABLE_KEYS = {"cell", "ports", "device"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")

# drawing grid
COLUMN = 600
ROW = 160
PORT_X = -400
PORT_PITCH = 40
LEAD = 20
BODY_LEAD = 110


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    group: str
    pins: dict
    sizes: dict
    about: str

    @property
    def kind(self):
        return MODELS[self.model]


@dataclass(frozen=True)
class Table:
    path: Path
    cell: str
    ports: tuple
    devices: tuple


def identifier(value, what):
    if not isinstance(value, str) or not IDENTIFIER.match(value):
        raise SchematicError(f"{what} must be letters, digits and underscores, not {value!r}")
    return value


def device(entry, number):
    if not isinstance(entry, dict):
        raise SchematicError(f"device {number} must be a table")
    where = f"device {entry['name']}" if isinstance(entry.get("name"), str) else f"device {number}"
    unknown = sorted(set(entry) - DEVICE_KEYS)
    if unknown:
        raise SchematicError(f"{where} holds unknown keys {', '.join(unknown)}")
    for key in ("name", "model", "group"):
        if not isinstance(entry.get(key), str) or not entry[key]:
            raise SchematicError(f"{where} needs {key} as text")
    identifier(entry["name"], f"{where}: the name")
    if any(character in entry["group"] for character in "{}\\"):
        raise SchematicError(f"{where}: the group can't hold braces or backslashes, xschem would misread them")
    model = entry["model"]
    if model not in MODELS:
        raise SchematicError(f"{where}: unknown model {model!r}, use one of {', '.join(MODELS)}")
    pins, sizes = KINDS[MODELS[model]]

    given = entry.get("pins")
    if not isinstance(given, dict):
        raise SchematicError(f"{where} needs pins as a table")
    if set(given) != set(pins):
        raise SchematicError(f"{where}: {model} takes pins {', '.join(pins)}, not {', '.join(given) or 'none'}")
    for pin in pins:
        identifier(given[pin], f"{where}: the net on {pin}")

    for key in ATTRIBUTES:
        if key in sizes and key not in entry:
            raise SchematicError(f"{where}: {model} needs {key}")
        if key not in sizes and key in entry:
            raise SchematicError(f"{where}: {model} takes no {key}")
    for key in sizes:
        value = entry[key]
        kind = int if key == "nf" else (int, float)
        if isinstance(value, bool) or not isinstance(value, kind) or not (math.isfinite(value) and value > 0):
            raise SchematicError(f"{where}: {key} must be a positive {'integer' if key == 'nf' else 'number'}, not {value!r}")

    about = entry.get("about", "")
    if not isinstance(about, str):
        raise SchematicError(f"{where}: about must be text")
    return Device(entry["name"], model, entry["group"], {pin: given[pin] for pin in pins},
                  {key: entry[key] for key in sizes}, about)


def check(table, every_port_touched=True):
    """(cell, ports, devices) of a device table; a table of a part of a cell passes every_port_touched False."""
    unknown = sorted(set(table) - TABLE_KEYS)
    if unknown:
        raise SchematicError(f"unknown keys {', '.join(unknown)}")
    cell = identifier(table.get("cell"), "cell")
    ports = table.get("ports")
    if not isinstance(ports, list) or not ports:
        raise SchematicError("ports must be a list of nets")
    for port in ports:
        identifier(port, "a port")
    if len(set(ports)) != len(ports):
        raise SchematicError("a port is listed twice")
    entries = table.get("device")
    if not isinstance(entries, list) or not entries:
        raise SchematicError("there is no [[device]]")
    devices = tuple(device(entry, number) for number, entry in enumerate(entries, 1))

    # xschem names the instance in capitals, so m1 and M1 would clash
    seen = set()
    for item in devices:
        if item.name.upper() in seen:
            raise SchematicError(f"device {item.name} is listed twice")
        seen.add(item.name.upper())
    nets = {net for item in devices for net in item.pins.values()}
    untouched = [port for port in ports if port not in nets]
    if untouched and every_port_touched:
        raise SchematicError(f"no device touches the port {', '.join(untouched)}")
    return cell, tuple(ports), devices


def load(path=TABLE):
    """The device table at path, checked; SchematicError names the file and what is wrong."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"can't read the device table {path}: {error.strerror}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SchematicError(f"the device table {path} is not TOML: {error}") from None
    try:
        cell, ports, devices = check(table)
    except SchematicError as error:
        raise SchematicError(f"{path}: {error}") from None
    return Table(path, cell, ports, devices)


def symbol_pins(path):
    """[(name, x, y)] of a symbol's pins, in the order xschem netlists them."""
    pins = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*?\bname=(\S+?)[\s}]", line)
        if found:
            left, top, right, bottom = (float(value) for value in found.group(1, 2, 3, 4))
            pins.append((found.group(5), (left + right) / 2, (top + bottom) / 2))
    return pins


def kit_symbol(model):
    return kit.pdk_root() / "libs.tech" / "xschem" / "sky130_fd_pr" / f"{model}.sym"


def number(value):
    return f"{value:g}"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def lead(pin_x, pin_y):
    """Where a pin's label goes: pins at the top and bottom get a short wire, and a MOS body one past the size texts."""
    if pin_y:
        return pin_x, pin_y + math.copysign(LEAD, pin_y)
    if pin_x > 0:
        return BODY_LEAD, pin_y
    return pin_x, pin_y


def drawing(table):
    """The .sch text: one column a group, a net label on every pin, the ports on the left."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Generated by {GENERATOR} from {shown(table.path)}, do not edit by hand.}} "
             f"{PORT_X - 100} -300 0 0 0.6 0.6 {{}}"]

    # ports, in the order of the subcircuit's header
    directions = {"outp": "opin", "outm": "opin", "vdd": "iopin", "vss": "iopin"}
    for index, port in enumerate(table.ports, 1):
        symbol = directions.get(port, "ipin")
        lines.append(f"C {{{symbol}.sym}} {PORT_X} {(index - 1) * PORT_PITCH} 0 0 "
                     f"{{name=p{index} lab={port} sim_pinnumber={index}}}")

    groups = list(dict.fromkeys(item.group for item in table.devices))
    symbols = {model: {name.lower(): (x, y) for name, x, y in symbol_pins(kit_symbol(model))}
               for model in {item.model for item in table.devices}}
    rows = {group: 0 for group in groups}
    label = 0
    for item in table.devices:
        column = groups.index(item.group)
        x = column * COLUMN
        y = rows[item.group] * ROW
        if rows[item.group] == 0:
            lines.append(f"T {{{item.group}}} {x - 60} -120 0 0 0.5 0.5 {{}}")
        rows[item.group] += 1

        sizes = " ".join(f"{ATTRIBUTES[key]}={number(value)}" for key, value in item.sizes.items())
        lines.append(f"C {{sky130_fd_pr/{item.model}.sym}} {x} {y} 0 0 "
                     f"{{name={item.name.upper()} {sizes} model={item.model}}}")

        for pin, net in item.pins.items():
            pin_x, pin_y = symbols[item.model][pin]
            end_x, end_y = lead(pin_x, pin_y)
            if (end_x, end_y) != (pin_x, pin_y):
                lines.append(f"N {number(x + pin_x)} {number(y + pin_y)} {number(x + end_x)} {number(y + end_y)} {{lab={net}}}")
            label += 1
            flip = 1 if end_x > 0 else 0
            lines.append(f"C {{lab_pin.sym}} {number(x + end_x)} {number(y + end_y)} 0 {flip} {{name=l{label} lab={net}}}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog=GENERATOR, description="Draw the OTA's xschem schematic from its device table.")
    parser.add_argument("table", nargs="?", default=str(TABLE), help="the device table (default: %(default)s)")
    parser.add_argument("schematic", nargs="?", default=str(SCHEMATIC), help="where to write it (default: %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        table = load(arguments.table)
        # xschem names the subcircuit after the file
        if Path(arguments.schematic).stem != table.cell:
            raise SchematicError(f"the schematic of cell {table.cell} must be named {table.cell}.sch")
        text = drawing(table)
    except (SchematicError, RuntimeError) as error:
        raise SystemExit(f"schematic: {error}")
    Path(arguments.schematic).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.schematic).write_text(text)
    print(arguments.schematic)


if __name__ == "__main__":
    main()
