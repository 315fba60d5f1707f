"""The request record: what the caller asked for, stored as JSON beside the GDS."""

import json
import math
from pathlib import Path

from . import kit

FORMAT = 1

FIELDS = {
    "dev": {"device": str, "w": float, "l": float, "nf": int},
    "pair": {"device": str, "w": float, "l": float, "nf": int, "units": int, "pattern": str,
             "dummies": int, "ring": str, "nets": dict},
    "guardring": {"kind": str, "width": float, "height": float, "net": str},
}
PAIR_NETS = ("ga", "gb", "da", "db", "s", "body")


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
        if isinstance(value, bool) or not isinstance(value, accepted):
            raise RecordError(f"'{key}' must be {kind.__name__}, not {value!r}")
        least = 0 if key == "dummies" else 1
        if kind is float and not (math.isfinite(value) and value > 0):
            raise RecordError(f"'{key}' must be positive and finite, not {value!r}")
        if kind is int and value < least:
            raise RecordError(f"'{key}' must be at least {least}, not {value!r}")
    if "device" in record and record["device"] not in kit.MOS:
        raise RecordError(f"unknown device {record['device']!r}")
    if primitive == "pair":
        check_pair(record)
    return record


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
