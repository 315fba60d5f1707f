"""The wiring capacitance that the extracted bank adds to every unit, which the tuning replica carries beside its units."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "blocks" / "bank_rc.toml"
WRITER = "python -m ustena.bank_rc"
CONFIG = "signoff/filter.toml"
BENCH = "bank_dnl"
CORNER = "tt"
LSB = re.compile(rf"(?m)^{BENCH} {CORNER}: .*\blsb_ff=(\S+)")
KEYS = {"format", "wiring_f", "source"}

# a unit is about 9 fF, so a value of 10 fF or more is not one unit's wiring (nor a figure read in fF)
LARGEST = 1e-14


class BankRcError(ValueError):
    pass


def checked(wiring_f, source, where):
    if isinstance(wiring_f, bool) or not isinstance(wiring_f, (int, float)) or not math.isfinite(wiring_f):
        raise BankRcError(f"{where}: wiring_f must be a number of farads, not {wiring_f!r}")
    if not 0 < wiring_f < LARGEST:
        raise BankRcError(f"{where}: wiring_f must be above 0 and below {LARGEST:g} F, not {wiring_f!r}")
    if not isinstance(source, str) or not source.strip() or "\n" in source:
        raise BankRcError(f"{where}: source must be one line of text, not {source!r}")
    return float(wiring_f), source


def text(wiring_f, source):
    wiring_f, source = checked(wiring_f, source, "the bank's wiring")
    quoted = source.replace("\\", "\\\\").replace('"', '\\"')
    return "\n".join([
        f"# The bank's wiring capacitance per unit, written by `{WRITER}` (make bank-rc); edit neither this file nor the design table.",
        "# wiring_f: what the extracted bank adds to every unit beside the model's own; no MiM corner moves it.",
        "format = 1",
        f"wiring_f = {wiring_f:.6g}",
        f'source = "{quoted}"', ""])


def write(wiring_f, source, path=PATH):
    """Write the wiring per unit and where it comes from; BankRcError before anything is written if either is wrong."""
    content = text(wiring_f, source)
    Path(path).write_text(content)
    return Path(path)


def load(path=PATH):
    """(wiring_f, source); BankRcError names the file and what is wrong, a missing file included."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise BankRcError(f"can't read the bank's wiring {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BankRcError(f"the bank's wiring {path} is not TOML: {error}") from None
    if set(table) != KEYS:
        raise BankRcError(f"{path} must hold exactly {', '.join(sorted(KEYS))}, not {', '.join(sorted(table)) or 'nothing'}")
    if type(table["format"]) is not int or table["format"] != 1:
        raise BankRcError(f"{path}: format {table['format']!r} is not 1")
    return checked(table["wiring_f"], table["source"], path)


def lsb_farads(output, where):
    """The mean step that the bank_dnl bench printed at tt, in farads, from what `signoff sim` printed."""
    found = LSB.findall(output)
    if len(found) != 1:
        raise BankRcError(f"{where}: signoff sim printed {len(found)} lsb_ff figures at {CORNER}, not one")
    try:
        femtofarads = float(found[0])
    except ValueError:
        raise BankRcError(f"{where}: signoff sim printed lsb_ff={found[0]}, not a number") from None
    if not math.isfinite(femtofarads) or femtofarads <= 0:
        raise BankRcError(f"{where}: lsb_ff={found[0]} is not a positive step")
    return femtofarads * 1e-15


def simulate(schematic):
    """What `signoff sim` prints for the bank_dnl bench at tt, on the extraction or with --schematic."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER] + (["--schematic"] if schematic else [])
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BankRcError(f"can't run signoff: {error.strerror}") from None
    if run.returncode != 0:
        raise BankRcError(f"{' '.join(command)} exited {run.returncode}: {run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def wiring(extracted, schematic):
    """(wiring per unit, source): the extracted bank's step less the schematic's, both simulated at tt."""
    drawn, model = lsb_farads(extracted, "the C-only extraction"), lsb_farads(schematic, "the schematic")
    source = (f"`signoff sim {CONFIG} {BENCH} --corner {CORNER}`: the bank cell's C-only extraction steps "
              f"{drawn * 1e15:.5g} fF a unit, its schematic {model * 1e15:.5g} fF")
    return drawn - model, source


def main(argv=None):
    parser = argparse.ArgumentParser(prog=WRITER, description="Measure the bank cell's wiring per unit and write it into "
                                     f"{PATH.relative_to(ROOT)}.")
    parser.parse_args(argv)
    try:
        wiring_f, source = wiring(simulate(False), simulate(True))
        path = write(wiring_f, source)
    except BankRcError as error:
        print(f"{WRITER}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}: {wiring_f * 1e15:.4g} fF a unit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
