"""The time constant that the tuning search aims at, fixed once from the filter's schematic at the typical corner.

The ac bench at tt prints the code the search chose, the -3 dB frequency at that code and the replica's resistance
and unit capacitance. The filter's -3 dB frequency goes as one over its bank's units, so the units that put it on the
17.40 MHz of H(s) are (fixed + code) x f3db / 17.40 MHz, and the search lands on the code nearest to them when it
aims at the replica's R x unit x those units.
"""

import math
import re
import subprocess
import tomllib
from pathlib import Path

from . import synth
from .ota_model import ModelError, parse

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "blocks" / "filter_rc.toml"
CONFIG = "signoff/filter.toml"
CORNER = "tt"
GENERATOR = "python -m ustena.filter_rc"
FIGURES = ("code", "f3db_mhz", "replica_r_kohm", "replica_unit_ff")
ROW = re.compile(r"row [\w.]+, (met|missed) on ")
KEYS = {"format", "corner", "code", "f3db_mhz", "replica_r_ohm", "replica_unit_f", "units", "tau_s", "segments"}


class RcError(ValueError):
    pass


def judged(output):
    """Every row that signoff printed was met or missed, none left without a value."""
    rows = [line for line in output.splitlines() if line.startswith("row ")]
    return bool(rows) and all(ROW.match(line) for line in rows)


def simulate():
    command = ["signoff", "sim", CONFIG, "ac", "--corner", CORNER, "--schematic", "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # a row missed at tt, such as f3db_error after the replica changed, is what a new design RC puts right,
    # so the figures are taken when every row was judged
    if result.returncode != 0 and not judged(result.stdout):
        raise RcError(f"signoff sim failed: {(result.stdout + result.stderr)[-500:]}")
    try:
        return parse(result.stdout, CORNER, "ac", FIGURES)
    except ModelError as error:
        raise RcError(str(error)) from None


def fix(figures, fixed_units, target_hz=None):
    """(units, tau_s): the bank's units that put the filter's f3db on that of H(s), and the replica's R x C at them."""
    if target_hz is None:
        target_hz = synth.f3db(synth.TARGET.response)
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise RcError(f"the target f3db must be a positive frequency, not {target_hz!r}")
    units = (fixed_units + figures["code"]) * figures["f3db_mhz"] * 1e6 / target_hz
    tau = figures["replica_r_kohm"] * 1e3 * figures["replica_unit_ff"] * 1e-15 * units
    return units, tau


def generate(figures, fixed_units, segments):
    """The table's text; segments, each resistor's count in the design table's order, name the design it holds for."""
    units, tau = fix(figures, fixed_units)
    return "\n".join([
        f"# The design RC of the tuning search, written by `{GENERATOR}` from `signoff sim {CONFIG} ac --corner {CORNER} "
        "--schematic`; edit neither.",
        "# units: the bank's units that put the filter's f3db on that of H(s); tau_s: the replica's R x unit (with its wiring) x units.",
        "format = 1",
        f'corner = "{CORNER}"',
        f"code = {round(figures['code'])}",
        f"f3db_mhz = {figures['f3db_mhz']:.6g}",
        f"replica_r_ohm = {figures['replica_r_kohm'] * 1e3:.6g}",
        f"replica_unit_f = {figures['replica_unit_ff'] * 1e-15:.6g}",
        f"units = {units:.5g}",
        f"tau_s = {tau:.6g}",
        "# each resistor's segments in the design table's order: the design that these figures were measured on",
        f"segments = [{', '.join(str(count) for count in segments)}]", ""])


def load(path=PATH):
    """The committed table as a dict, or None where there is none yet; RcError names what is wrong."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RcError(f"can't read {path}: {error}") from None
    if set(table) != KEYS or type(table["format"]) is not int or table["format"] != 1:
        raise RcError(f"{path} must hold format 1 and {', '.join(sorted(KEYS - {'format'}))}")
    if table["corner"] != CORNER:
        raise RcError(f"{path}: the corner must be {CORNER}, not {table['corner']!r}")
    if type(table["code"]) is not int:
        raise RcError(f"{path}: the code must be a whole number, not {table['code']!r}")
    counts = table["segments"]
    if not (isinstance(counts, list) and counts and all(type(count) is int and count > 0 for count in counts)):
        raise RcError(f"{path}: segments must be a list of positive whole numbers, not {counts!r}")
    for key in KEYS - {"format", "corner", "segments"}:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise RcError(f"{path}: {key} must be a positive number, not {value!r}")
    # the printed figures hold 5 or 6 digits, so tau agrees with its parts within 1e-4
    product = table["replica_r_ohm"] * table["replica_unit_f"] * table["units"]
    if abs(table["tau_s"] / product - 1) > 1e-4:
        raise RcError(f"{path}: tau_s {table['tau_s']:g} is not replica_r_ohm x replica_unit_f x units ({product:g})")
    return table


def main():
    from .design import load as load_design

    try:
        table = load_design()
        text = generate(simulate(), table.bank["fixed_units"], [row["segments"] for row in table.resistors])
    except (RcError, ValueError) as error:
        raise SystemExit(f"filter RC: {error}")
    PATH.write_text(text)
    print(PATH.relative_to(ROOT))


if __name__ == "__main__":
    main()
