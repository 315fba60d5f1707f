"""The request record: what the caller asked for, stored as JSON beside the GDS."""

import json
import math
from pathlib import Path

from . import kit
from .guardring import ISOLATED, KINDS as RING_KINDS
from .switch import LEAST_L

FORMAT = 1

FIELDS = {
    "dev": {"device": str, "w": float, "l": float, "nf": int},
    "pair": {"device": str, "w": float, "l": float, "nf": int, "units": int, "pattern": str,
             "centroid": bool, "dummies": int, "ring": str, "nets": dict},
    "mirror": {"device": str, "w": float, "l": float, "nf": int, "ratio": str, "pattern": str,
               "centroid": bool, "dummies": int, "ring": str, "nets": dict},
    "guardring": {"kind": str, "width": float, "height": float, "net": str},
    "switch": {"device": str, "w": float, "l": float, "nf": int, "ring": str, "nets": dict},
    "caparray": {"device": str, "w": float, "l": float, "bits": int, "fixed": int, "dummies": int,
                 "pattern": str, "nets": dict},
    "resarray": {"device": str, "segments": int, "l": float, "connection": str, "taps": bool,
                 "dummies": int, "ring": str, "pattern": str, "nets": dict},
    "mim": {"device": str, "w": float, "l": float, "side": str, "nets": dict},
    "block": {"placements": list},
}
CAPACITORS = ("cap_mim_m3_1",)
PAIR_NETS = ("ga", "gb", "da", "db", "s", "body")
MIRROR_OUTPUTS = "BCEFGHIJ"
SWITCH_NETS = ("d", "g", "s", "body", "well")


class RecordError(ValueError):
    pass


def check(record):
    """Raise RecordError unless the record is whole and consistent."""
    if not isinstance(record, dict):
        raise RecordError("a request record must be a JSON object")
    if record.get("format") != FORMAT:
        raise RecordError(f"record format {record.get('format')!r} is not {FORMAT}")
    primitive = record.get("primitive")
    if primitive not in FIELDS:
        raise RecordError(f"unknown primitive {primitive!r}")
    if not isinstance(record.get("cell"), str) or not record["cell"]:
        raise RecordError("the record names no cell")
    for key, kind in FIELDS[primitive].items():
        if key not in record:
            raise RecordError(f"{primitive} record lacks '{key}'")
        value = record[key]
        accepted = (int, float) if kind is float else kind
        if isinstance(value, bool) != (kind is bool) or not isinstance(value, accepted):
            raise RecordError(f"'{key}' must be {kind.__name__}, not {value!r}")
        least = 0 if key in ("dummies", "fixed") else 1
        if kind is float and not (math.isfinite(value) and value > 0):
            raise RecordError(f"'{key}' must be positive and finite, not {value!r}")
        if kind is int and value < least:
            raise RecordError(f"'{key}' must be at least {least}, not {value!r}")
    devices = {"caparray": CAPACITORS, "mim": CAPACITORS, "resarray": kit.RESISTORS}.get(primitive, kit.MOS)
    if "device" in record and record["device"] not in devices:
        raise RecordError(f"unknown device {record['device']!r}")
    if primitive == "pair":
        check_pair(record)
    if primitive == "mirror":
        check_mirror(record)
    if primitive == "caparray":
        check_caparray(record)
    if primitive == "resarray":
        check_resarray(record)
    if primitive == "guardring":
        check_guardring(record)
    if primitive == "switch":
        check_switch(record)
    if primitive == "mim":
        check_mim(record)
    if primitive == "block":
        check_block(record)
    return record


def check_mim(record):
    if record["side"] not in ("left", "right"):
        raise RecordError(f"a MiM's leads go left or right, not {record['side']!r}")
    nets = record["nets"]
    if sorted(nets) != ["bottom", "top"] or not all(isinstance(net, str) for net in nets.values()):
        raise RecordError("a MiM record names the nets top and bottom, and only those")


def check_block(record):
    """Each placement names its cell, its position in um and the placed primitive's own record."""
    placements = record["placements"]
    if not placements:
        raise RecordError("a block record places no cell")
    cells, names = set(), set()
    for placement in placements:
        if not isinstance(placement, dict):
            raise RecordError("a placement must be a JSON object")
        for key in ("name", "cell", "x", "y", "record"):
            if key not in placement:
                raise RecordError(f"a placement lacks '{key}'")
        for key in ("name", "cell"):
            if not isinstance(placement[key], str) or not placement[key]:
                raise RecordError(f"a placement's {key} must be a name, not {placement[key]!r}")
        if placement["name"] in names:
            raise RecordError(f"the placement name {placement['name']} is used twice")
        names.add(placement["name"])
        if placement["cell"] == record["cell"]:
            raise RecordError(f"the block {record['cell']} places itself")
        for key in ("x", "y"):
            value = placement[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RecordError(f"placement {placement['name']}: '{key}' must be a finite number, not {value!r}")
        inner = placement["record"]
        if not isinstance(inner, dict) or inner.get("primitive") == "block":
            raise RecordError(f"placement {placement['name']}: the record must be a primitive's")
        check(inner)
        if inner["cell"] != placement["cell"]:
            raise RecordError(f"placement {placement['name']}: the record names the cell {inner['cell']}, "
                              f"not {placement['cell']}")
        if placement["cell"] in cells:
            raise RecordError(f"the cell {placement['cell']} is placed twice")
        cells.add(placement["cell"])


def check_pair(record):
    nets = record["nets"]
    missing = [key for key in PAIR_NETS if not isinstance(nets.get(key), str)]
    if missing:
        raise RecordError(f"pair record lacks the nets {', '.join(missing)}")
    slots = record["pattern"].replace("/", "")
    if set(slots) - {"A", "B"}:
        raise RecordError(f"pattern {record['pattern']!r} holds slots other than A and B")
    if len(slots) != record["units"] or slots.count("A") != slots.count("B"):
        raise RecordError(f"pattern {record['pattern']!r} does not hold {record['units']} units, half A and half B")


def mirror_counts(ratio):
    """Units of the reference and of each output, from a ratio such as 1:2:2."""
    parts = ratio.split(":")
    if not 2 <= len(parts) <= 1 + len(MIRROR_OUTPUTS) or not all(part.isdigit() for part in parts):
        raise RecordError(f"ratio {ratio!r} must be 2 to {1 + len(MIRROR_OUTPUTS)} whole numbers "
                          "joined by ':', the reference first")
    counts = [int(part) for part in parts]
    if min(counts) < 1:
        raise RecordError(f"ratio {ratio!r} gives a branch no unit")
    return counts


def mirror_letters(count):
    """R for the reference, then one letter an output (D stands for a dummy)."""
    return "R" + MIRROR_OUTPUTS[:count - 1]


def mirror_drain_keys(ratio):
    """{letter: key of its drain net in the record's nets}, the reference's drain being ref."""
    letters = mirror_letters(len(mirror_counts(ratio)))
    return {letter: "ref" if letter == "R" else "d" + letter.lower() for letter in letters}


def check_mirror(record):
    counts = mirror_counts(record["ratio"])
    letters = mirror_letters(len(counts))
    keys = ["s", "body"] + list(mirror_drain_keys(record["ratio"]).values())
    nets = record["nets"]
    missing = [key for key in keys if not isinstance(nets.get(key), str)]
    if missing:
        raise RecordError(f"mirror record lacks the nets {', '.join(missing)}")
    slots = record["pattern"].replace("/", "")
    found = [slots.count(letter) for letter in letters]
    if set(slots) - set(letters) or found != counts:
        raise RecordError(f"pattern {record['pattern']!r} does not hold the ratio {record['ratio']} "
                          f"as {', '.join(letters)}")


def check_guardring(record):
    """A pwell_iso ring has a well net beside its body net, and the other kinds have none."""
    kind = record["kind"]
    if kind not in RING_KINDS:
        raise RecordError(f"unknown ring kind {kind!r}")
    if kind != ISOLATED:
        if "well" in record:
            raise RecordError(f"a {kind} ring record holds no well net")
        return
    if not isinstance(record.get("well"), str):
        raise RecordError("pwell_iso ring record lacks its well net")
    if record["well"] == record["net"]:
        raise RecordError(f"the ring's body and well are both on {record['net']}")


def check_switch(record):
    nets = record["nets"]
    missing = [key for key in SWITCH_NETS if not isinstance(nets.get(key), str)]
    if missing:
        raise RecordError(f"switch record lacks the nets {', '.join(missing)}")
    # a tie switch's source may sit on its own body; the terminals, the gate and the well may not meet
    terminals = [nets[key] for key in ("d", "g", "s")]
    if len(set(terminals)) != 3 or nets["well"] in (*terminals, nets["body"]) or nets["g"] == nets["body"]:
        raise RecordError(f"switch record gives two of its nets one name: {nets}")
    if record["ring"] != ISOLATED:
        raise RecordError(f"a switch sits in a pwell_iso ring, not {record['ring']!r}")
    if kit.MOS[record["device"]].polarity != "n":
        raise RecordError(f"a switch is an NMOS, not {record['device']}")
    if record["l"] < LEAST_L - 1e-9:
        raise RecordError(f"a switch takes L of at least {LEAST_L} um, not {record['l']}")


def bank_keys(bits, fixed):
    """Keys of a bank's nets: the common plate, the dummies' net, the shield, the fixed part's plate and each bit's."""
    return ["com", "body", "shield"] + (["fix"] if fixed else []) + [f"b{bit}" for bit in range(bits)]


def check_caparray(record):
    """The record must be whole and its grid of one width; the bank's own rules are the audit's to judge."""
    nets = record["nets"]
    keys = bank_keys(record["bits"], record["fixed"])
    missing = [key for key in keys if not isinstance(nets.get(key), str)]
    if missing:
        raise RecordError(f"caparray record lacks the nets {', '.join(missing)}")
    rows = record["pattern"].split("/")
    letters = set("DF") | {str(bit) for bit in range(record["bits"])}
    if len({len(row) for row in rows}) != 1 or set("".join(rows)) - letters:
        raise RecordError(f"pattern {record['pattern']!r} is not a grid of rows of one length holding only "
                          f"{', '.join(sorted(letters))}")


def string_joints(segments, taps):
    """Nets from a to b along a series string: a, each joint (a tap t1 ... or an inner n1 ...), then b."""
    prefix = "t" if taps else "n"
    return ["a"] + [f"{prefix}{index}" for index in range(1, segments)] + ["b"]


def string_slots(segments, dummies):
    """The string's one row, slot by slot: D for a dummy, R for a segment."""
    return "D" * dummies + "R" * segments + "D" * dummies


def check_resarray(record):
    if record["connection"] not in ("series", "parallel"):
        raise RecordError(f"connection {record['connection']!r} is neither series nor parallel")
    if record["taps"] and record["connection"] != "series":
        raise RecordError("a parallel string has no taps")
    if record["ring"] != "psub":
        raise RecordError(f"a resistor string's ring is psub, not {record['ring']!r}")
    keys = ["a", "b", "body"]
    if record["taps"]:
        keys += string_joints(record["segments"], True)[1:-1]
    nets = record["nets"]
    missing = [key for key in keys if not isinstance(nets.get(key), str)]
    if missing:
        raise RecordError(f"resarray record lacks the nets {', '.join(missing)}")
    extra = sorted(set(nets) - set(keys))
    if extra:
        raise RecordError(f"resarray record holds nets it does not draw: {', '.join(extra)}")
    slots = string_slots(record["segments"], record["dummies"])
    if record["pattern"] != slots:
        raise RecordError(f"pattern {record['pattern']!r} is not {slots!r}, "
                          f"{record['segments']} segments with {record['dummies']} dummies at each end")


def write(record, path):
    record = dict(record, format=FORMAT)
    check(record)
    Path(path).write_text(json.dumps(record, indent=2, sort_keys=True) + "\n")
    return record


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no request record at {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} is not valid JSON: {error}") from None
    return check(record)
