"""The SPICE subcircuit of a cell, written from its request record alone, never from the drawing."""

from pathlib import Path

from . import kit
from .record import check, mirror_drain_keys, read, string_joints


def mos_line(name, drain, gate, source, body, record):
    model = kit.mos(record["device"]).model
    # Magic extracts one device a finger and signoff merges them, so the fingers are m.
    return (f"X{name} {drain} {gate} {source} {body} {model} "
            f"w={record['w']:g} l={record['l']:g} m={record['nf']}")


def device_netlist(record):
    cell = record["cell"]
    lines = [f".subckt {cell} d g s b", mos_line("M1", "d", "g", "s", "b", record), ".ends"]
    return lines


def rows_netlist(record, ports, terminals):
    """Units slot by slot, with the dummies at each row end; terminals(letter) gives (drain, gate)."""
    body = record["nets"]["body"]
    lines = [f".subckt {record['cell']} {' '.join(ports)}"]
    count = {}
    dummy = 0
    for row in record["pattern"].split("/"):
        for letter in "D" * record["dummies"] + row + "D" * record["dummies"]:
            if letter == "D":
                dummy += 1
                lines.append(mos_line(f"D{dummy}", body, body, body, body, record))
                continue
            count[letter] = count.get(letter, 0) + 1
            drain, gate = terminals(letter)
            lines.append(mos_line(f"{letter}{count[letter]}", drain, gate, record["nets"]["s"], body, record))
    lines.append(".ends")
    return lines


def pair_netlist(record):
    nets = record["nets"]
    ports = [nets[key] for key in ("da", "db", "ga", "gb", "s", "body")]
    return rows_netlist(record, ports, lambda letter: (nets["d" + letter.lower()], nets["g" + letter.lower()]))


def mirror_netlist(record):
    nets = record["nets"]
    drains = {letter: nets[key] for letter, key in mirror_drain_keys(record["ratio"]).items()}
    ports = list(drains.values()) + [nets["s"], nets["body"]]
    return rows_netlist(record, ports, lambda letter: (drains[letter], drains["R"]))


def caparray_netlist(record):
    """Every slot of the grid, ring and inner dummies included; a MiM's top plate is its first terminal."""
    nets = record["nets"]
    ports = [nets[key] for key in ("com", "fix") if key in nets]
    ports += [nets[f"b{bit}"] for bit in range(record["bits"])] + [nets["body"]]
    # the shield is a port with no device on it, as its tracks are in the layout
    ports += [nets["shield"]] if "shield" in nets else []
    lines = [f".subckt {record['cell']} {' '.join(ports)}"]
    model = "sky130_fd_pr__" + record["device"]
    count = {}
    for letter in record["pattern"].replace("/", ""):
        if letter == "D":
            top, bottom, name = nets["body"], nets["body"], "D"
        elif letter == "F":
            top, bottom, name = nets["fix"], nets["com"], "F"
        else:
            top, bottom, name = nets[f"b{letter}"], nets["com"], f"B{letter}_"
        count[name] = count.get(name, 0) + 1
        lines.append(f"X{name}{count[name]} {top} {bottom} {model} w={record['w']:g} l={record['l']:g}")
    lines.append(".ends")
    return lines


def switch_netlist(record):
    """The well net is a port with no device on it, as the n-well ring is in the layout."""
    nets = record["nets"]
    ports = [nets[key] for key in ("d", "g", "s", "body", "well")]
    return [f".subckt {record['cell']} {' '.join(ports)}", mos_line("M1", *ports[:4], record), ".ends"]


def ring_netlist(record):
    nets = [record["net"]] + ([record["well"]] if "well" in record else [])
    return [f".subckt {record['cell']} {' '.join(nets)}", ".ends"]


def resarray_netlist(record):
    """One line a segment, dummies included, left to right; the generator's l is what Magic extracts."""
    nets = record["nets"]
    body = nets["body"]
    model = kit.resistor(record["device"]).model
    size = f"l={record['l']:g}"
    ports = [nets["a"], nets["b"]]
    if record["connection"] == "series":
        chain = [nets.get(key, key) for key in string_joints(record["segments"], record["taps"])]
        ends = list(zip(chain, chain[1:]))
        if record["taps"]:
            ports += chain[1:-1]
    else:
        ends = [(nets["a"], nets["b"])] * record["segments"]
    lines = [f".subckt {record['cell']} {' '.join(ports + [body])}"]
    dummy = segment = 0
    for letter in record["pattern"]:
        if letter == "D":
            dummy += 1
            lines.append(f"XD{dummy} {body} {body} {body} {model} {size}")
        else:
            first, second = ends[segment]
            segment += 1
            lines.append(f"XR{segment} {first} {second} {body} {model} {size}")
    lines.append(".ends")
    return lines


WRITERS = {"dev": device_netlist, "pair": pair_netlist, "mirror": mirror_netlist,
           "guardring": ring_netlist, "caparray": caparray_netlist, "resarray": resarray_netlist,
           "switch": switch_netlist}


def netlist(record):
    check(record)
    header = f"* {record['cell']}: written by ustena.netlist from its request record"
    return "\n".join([header] + WRITERS[record["primitive"]](record)) + "\n"


def write_netlist(record_path, spice_path):
    Path(spice_path).write_text(netlist(read(record_path)))
