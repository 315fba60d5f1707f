"""Differential nonlinearity of a binary-weighted capacitor bank from its capacitance at every code."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"code\s+(\d+)\s+c\s+({NUMBER})")


class ListingError(ValueError):
    pass


@dataclass(frozen=True)
class Linearity:
    worst: float
    code: int
    lsb: float
    steps: dict


def read_listing(path, bits=5):
    """The capacitance at each code 0 .. 2**bits - 1, in farads, from lines 'code K c VALUE'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ListingError(f"can't read the listing {path}: {error.strerror}") from None

    codes = 2 ** bits
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ListingError(f"{path}:{number}: not a line 'code K c VALUE': {line.strip()!r}")
        code, value = int(match[1]), float(match[2])
        if code >= codes:
            raise ListingError(f"{path}:{number}: code {code} is outside 0 .. {codes - 1}")
        if code in found:
            raise ListingError(f"{path}:{number}: code {code} is listed twice")
        if not (math.isfinite(value) and value > 0):
            raise ListingError(f"{path}:{number}: the capacitance of code {code} must be positive and finite, not {value!r}")
        found[code] = value

    if not found:
        raise ListingError(f"{path} lists no code")
    missing = [code for code in range(codes) if code not in found]
    if missing:
        raise ListingError(f"{path} lacks codes {', '.join(map(str, missing))}")
    return [found[code] for code in range(codes)]


def dnl(capacitances):
    """The step of each code against the mean step, in LSB, and the worst of them with its sign."""
    values = [float(value) for value in capacitances]
    codes = len(values)
    if codes < 2 or codes & (codes - 1):
        raise ValueError(f"a bank has a power of two codes, at least 2, not {codes}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("every capacitance must be finite")

    lsb = (values[-1] - values[0]) / (codes - 1)
    if not lsb > 0:
        raise ValueError(f"the bank does not increase from code 0 to code {codes - 1} (LSB {lsb:.4g} F)")

    steps = {code: (values[code] - values[code - 1]) / lsb - 1 for code in range(1, codes)}

    # the lowest code wins a tie
    code = max(steps, key=lambda code: (abs(steps[code]), -code))
    return Linearity(worst=steps[code], code=code, lsb=lsb, steps=steps)
