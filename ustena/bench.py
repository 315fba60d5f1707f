"""What the project's command benches share: signoff's environment, the supplies, the printed values and start hints."""

import math
import os
import re
from pathlib import Path

from .spice import cards

IBIAS = 20e-6


class BenchError(RuntimeError):
    pass


def environment():
    """(run folder, model header, netlist, vdd, vcm) from the variables that signoff sets for a command bench."""
    try:
        values = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("dir", "header", "netlist", "vdd", "vcm")}
        return (Path(values["dir"]).resolve(), Path(values["header"]).resolve(), Path(values["netlist"]).resolve(),
                float(values["vdd"]), float(values["vcm"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None
    except ValueError as error:
        raise BenchError(f"a supply or vcm is not a number: {error}") from None


def parameter(name):
    """A corner's parameter that signoff sets as SIGNOFF_<NAME>, as a number."""
    key = f"SIGNOFF_{name.upper()}"
    if key not in os.environ:
        raise BenchError(f"{key} is not set")
    try:
        number = float(os.environ[key])
    except ValueError:
        raise BenchError(f"{key} is {os.environ[key]!r}, not a number") from None
    if not math.isfinite(number):
        raise BenchError(f"{key} is not finite")
    return number


def supplies(vdd, vcm):
    return [f"Vdd vdd 0 {vdd:g}",
            "Vss vss 0 0",
            f"Vcm vcm 0 {vcm:g}",
            "* the bias current flows from the reference into the pin, measured apart from vdd",
            "Vbias_sense bias_source 0 0",
            f"Ibias bias_source ibias {IBIAS:g}"]


def value(output, name):
    """The number of 'name = number' as ngspice printed it, once or more times but always the same."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", output)
    if not found:
        raise BenchError(f"ngspice printed no {name}")
    numbers = set()
    for word in found:
        try:
            number = float(word)
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {word}, not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite")
        numbers.add(number)
    if len(numbers) > 1:
        raise BenchError(f"ngspice printed {name} {len(found)} times with different values: {', '.join(found)}")
    return number


def start_hints(text, vcm, nodes, inner):
    """Starting hints: a .nodeset of the deck's nodes at vcm and of the inner nets {path: volts} whose last part the
    netlist names, and source stepping in place of gmin stepping.

    Without them ngspice can settle on a point with the outputs below ground or an averaging node tens of volts above
    vdd, which res_xhigh_po's voltage coefficients allow; ramping the sources follows the circuit's own start-up.
    """
    nets = {word.lower() for line in cards(text) for word in line.split()[1:]}
    hints = [f"v({node})={vcm:g}" for node in nodes]
    hints += [f"v({path})={volts:g}" for path, volts in inner.items() if path.rsplit(".", 1)[-1] in nets]
    return [".nodeset " + " ".join(hints), ".option gminsteps=0"]


def report(figures, bench):
    """Print each figure as signoff reads it; a figure that is not finite ends the bench with a message."""
    for name, number in figures.items():
        if not math.isfinite(number):
            raise SystemExit(f"{bench} bench: {name} is not finite")
        print(f"{name} = {number:.6g}")
