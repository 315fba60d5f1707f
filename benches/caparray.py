"""caparray5 bench: the capacitance from com to fix and the bits that are on, at every code, and its DNL."""

import math
import os
import re
import sys
from pathlib import Path

from ustena.measure import ListingError, dnl, read_listing
from ustena.spice import SimulationError, batch, cards

CELL = "caparray5"
FREQUENCY = 1e6
ON, OFF = 1e-3, 1e12
CODE = re.compile(r"(?m)^c_code(\d+) = (\S*)")


class BenchError(RuntimeError):
    pass


def ports(netlist, cell=CELL):
    """The port names of a subcircuit, in order, from its .subckt card and any + lines after it."""
    for line in cards(netlist):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise BenchError(f"the netlist holds no subcircuit {cell}")


def bits_of(names):
    plates = sorted(int(name[1:]) for name in names if re.fullmatch(r"b\d+", name))
    if not plates or plates != list(range(len(plates))):
        raise BenchError(f"the bit plates must be b0 .. bN, not {', '.join(names)}")
    expected = {"com", "fix", "vss", "sh", *(f"b{bit}" for bit in plates)}
    if set(names) != expected or len(names) != len(expected):
        raise BenchError(f"the ports must be {', '.join(sorted(expected))}, not {', '.join(names)}")
    return len(plates)


def deck(header, netlist, names, cell=CELL):
    """One ngspice deck that sets every code in turn and prints 'c_codeK = FARADS'."""
    bits = bits_of(names)
    lines = [f"* {cell} bench: capacitance from com to fix and the bits that are on, {2 ** bits} codes",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             "* drive and sense",
             "Vdrive com 0 dc 0 ac 1",
             "Vsense sense 0 dc 0",
             "Vdummies vss 0 dc 0",
             "Vshield sh 0 dc 0",
             f"Xdut {' '.join(names)} {cell}",
             f"Rfix fix sense {ON:g}",
             "",
             "* each bit plate to the sense source (on) or to ground (off)"]
    for bit in range(bits):
        lines += [f"Rsense_b{bit} b{bit} sense {OFF:g}", f"Rground_b{bit} b{bit} 0 {ON:g}"]

    lines += ["", ".control", "set num_threads=1", "set numdgt=12"]
    for code in range(2 ** bits):
        lines.append(f"* code {code}")
        for bit in range(bits):
            on = code >> bit & 1
            lines += [f"alter rsense_b{bit} = {(ON if on else OFF):g}", f"alter rground_b{bit} = {(OFF if on else ON):g}"]
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c_code{code} = imag(i(vsense)) / (2 * pi * {FREQUENCY:g})",
                  f"print c_code{code}",
                  "destroy all"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as missing:
        raise SystemExit(f"caparray bench: {missing} is not set")

    try:
        names = ports(netlist.read_text())
        bits = bits_of(names)
        output = batch(deck(header, netlist, names), folder, "caparray.sp")

        listing = folder / "capacitances.txt"
        listing.write_text("".join(f"code {code} c {value}\n" for code, value in CODE.findall(output)))
        capacitances = read_listing(listing, bits)
        linearity = dnl(capacitances)
    except (BenchError, SimulationError, ListingError, ValueError, OSError) as error:
        raise SystemExit(f"caparray bench: {error}")

    figures = {"dnl_lsb": linearity.worst, "worst_code": linearity.code, "lsb_ff": linearity.lsb * 1e15,
               "c0_ff": capacitances[0] * 1e15, f"c{2 ** bits - 1}_ff": capacitances[-1] * 1e15}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"caparray bench: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
