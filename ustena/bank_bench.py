"""The capacitor bank's benches: `dnl` (the capacitance from a to x at every code) and `phase` (the tuned code, then
each bit's w R C at the pole pair's frequency).

The decks are built here and run by benches/bank.py under signoff, on the C-only cell (bank) or its R+C twin (bank_rc).
"""

import math
import re

from . import design, tune
from .bench import BenchError, value
from .measure import dnl as linearity_of
from .spice import batch, cards

FREQUENCY = 1e6
CODE = re.compile(r"(?m)^code = (.*)$")
# The cell's vcm is held this far from x, either way, in the phase bench. An on switch otherwise sits at Vds = 0,
# where the sign of round-off decides which end takes 60 % of the channel charge (the kit's xpart = 0), and that
# sign followed the order of the netlist's cards and moved a bit by about 1.3 mrad at ss_cold_low_rc.
OFFSET = 1e-4
SIGNS = {"plus": OFFSET, "minus": -OFFSET}


# ports

def ports(text, cell):
    """The port names of a subcircuit, in order, from its .subckt card and any + lines after it."""
    for line in cards(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise BenchError(f"the netlist holds no subcircuit {cell}")


def checked(names, bits):
    """The ports as they are, once each of a, x, vcm, b0 .., bn0 .., vdd and vss in any order, or a BenchError."""
    expected = ["a", "x", "vcm", *(f"b{bit}" for bit in range(bits)), *(f"bn{bit}" for bit in range(bits)),
                "vdd", "vss"]
    if sorted(names) != sorted(expected):
        raise BenchError(f"the bank's ports must be {' '.join(expected)}, not {' '.join(names) or 'none'}")
    return names


# the circuit

def gate_levels(vdd, code, bits):
    """{gate: volts} for a code as the tuner drives it: b<k> at vdd and bn<k> at 0 for a bit that is on."""
    levels = {}
    for bit in range(bits):
        on = code >> bit & 1
        levels[f"b{bit}"], levels[f"bn{bit}"] = (vdd, 0.0) if on else (0.0, vdd)
    return levels


def alters(vdd, code, bits):
    return [f"alter v{gate} dc = {level:g}" for gate, level in gate_levels(vdd, code, bits).items()]


def circuit(title, header, netlist, names, cell, vdd, vcm, bits):
    """The bank at code 0, driven at a with x on the sense source; a, x and the cell's vcm sit at vcm in DC, the
    last through Vcell, which the phase bench moves a little."""
    return [title,
            f'.include "{header}"',
            f'.include "{netlist}"',
            "",
            "* supplies",
            f"Vdd vdd 0 {vdd:g}",
            "Vss vss 0 0",
            f"Vcm vcm 0 {vcm:g}",
            "",
            "* drive and sense: x stays at AC ground, so i(vsense) is the current through the bank alone",
            "Vdrive a vcm dc 0 ac 1",
            "Vsense x vcm dc 0",
            "Vcell vcm_cell vcm dc 0",
            "",
            "* gates at code 0",
            *(f"V{gate} {gate} 0 dc {level:g}" for gate, level in gate_levels(vdd, 0, bits).items()),
            "",
            f"Xdut {' '.join('vcm_cell' if name == 'vcm' else name for name in names)} {cell}"]


# dnl: the capacitance at every code

def dnl_deck(header, netlist, names, cell, vdd, vcm, bits):
    """One session that sets every code in turn and prints 'c_codeK = FARADS'."""
    lines = circuit(f"* {cell} dnl bench: capacitance from a to x at each of {2 ** bits} codes",
                    header, netlist, names, cell, vdd, vcm, bits)
    lines += ["", ".control", "set num_threads=1", "set numdgt=12"]
    for code in range(2 ** bits):
        lines += [f"* code {code}", *alters(vdd, code, bits),
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c_code{code} = imag(i(vsense)) / (2 * pi * {FREQUENCY:g})",
                  f"print c_code{code}",
                  "destroy all"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def dnl_figures(output, bits):
    capacitances = [value(output, f"c_code{code}") for code in range(2 ** bits)]
    try:
        linearity = linearity_of(capacitances)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return {"dnl_lsb": linearity.worst, "c_code0_ff": capacitances[0] * 1e15, "lsb_ff": linearity.lsb * 1e15}


def dnl(folder, header, netlist, vdd, vcm, cell):
    bits = design.load().bank["bits"]
    names = checked(ports(netlist.read_text(), cell), bits)
    return dnl_figures(batch(dnl_deck(header, netlist, names, cell, vdd, vcm, bits), folder, "dnl.sp"), bits)


# phase: the tuned code, then each bit's branch at the pole pair's frequency

def states(bits):
    """(name, code) of every state the phase bench measures: code 0, then each bit alone."""
    return [("code0", 0), *((f"bit{bit}", 1 << bit) for bit in range(bits))]


def phase_deck(header, netlist, names, cell, vdd, vcm, table):
    """The tuning search on the replica, as the filter's ac bench runs it, which also sets the bank's gates to the code
    it keeps; then the bank at that code, and the current into x at each state.

    Bit k's branch is the current into x with bit k alone on minus that at code 0, both taken at the ports, so it
    has passed through every series part between a and x: the plate wiring, the units, the switch and the lead to x.
    In an R+C extraction t<k> comes apart into t<k> and t<k>__* pieces joined by resistors, and a probe on t<k> sees
    one piece only. We probe no inner net, so the whole path's resistance counts however the nets are split. What
    both states share (the fixed units, the other bits' paths) cancels, apart from a second-order term through wiring
    that the fixed units share with the bit.

    At the tuned code and at code 0, x is also driven with a at AC ground: the current then holds the bank's own
    capacitance and everything else on x (the switches' x side, the wiring, and at the code the plates of the bits
    that are on), which lowers the integrator's feedback factor.

    Every state is measured twice, with the cell's vcm OFFSET above and below x (SIGNS), so that each on switch has
    a Vds of known sign; the figures take the worse of the two.

    Note that the capacitance from t<k> to AC ground (the switch's channel and junctions) takes current past the
    switch, so the figure is w R (C + Ct), not w R C. The kit's transistors split their channel charge 40/60
    (xpart = 0) by the sign of Vds, so Ct on the plate side moves with the offset's sign.
    """
    bits = table.bank["bits"]
    hertz = table.response["wp2_rad_s"] / (2 * math.pi)
    lines = circuit(f"* {cell} phase bench: the tuning search on the replica, then each bit's branch at {hertz:.6g} Hz",
                    header, netlist, names, cell, vdd, vcm, bits)

    def kept(bit):
        return [f"alter vb{bit} dc = {vdd:g}", f"alter vbn{bit} dc = 0"]

    # the search closes its control block last, and leaves the gates at the code it keeps
    search = tune.search(table, accepted=kept)
    lines += ["", *tune.replica(table), "", *search[:-1], "", "set numdgt=12"]
    for sign, offset in SIGNS.items():
        lines += [f"* the tuned code, vcm {offset:+g} V from x", f"alter vcell dc = {offset:g}",
                  *sensed(f"tuned_{sign}", hertz, x_driven=sign == "plus")]
    for sign, offset in SIGNS.items():
        lines.append(f"alter vcell dc = {offset:g}")
        for name, code in states(bits):
            lines += [f"* {name}, vcm {offset:+g} V from x", *alters(vdd, code, bits),
                      *sensed(f"{name}_{sign}", hertz, x_driven=sign == "plus" and name == "code0")]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def sensed(name, hertz, x_driven=False):
    """The current into x with a driven, and with x_driven also the current out of x's source with a at AC ground."""
    lines = [f"ac lin 1 {hertz:.9g} {hertz:.9g}",
             f"let y_{name}_re = real(i(vsense))",
             f"let y_{name}_im = imag(i(vsense))",
             f"print y_{name}_re y_{name}_im"]
    if x_driven:
        lines += ["alter @vdrive[acmag] = 0", "alter @vsense[acmag] = 1",
                  f"ac lin 1 {hertz:.9g} {hertz:.9g}",
                  f"let yx_{name}_im = imag(-i(vsense))",
                  f"print yx_{name}_im",
                  "alter @vdrive[acmag] = 1", "alter @vsense[acmag] = 0"]
    return lines


def read_code(output, bits):
    found = CODE.findall(output)
    if len(found) != 1:
        raise BenchError(f"ngspice printed {len(found)} code lines, not one")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"ngspice printed a garbled code: {found[0].strip()!r}")
    code = int(found[0])
    if code >= 2 ** bits:
        raise BenchError(f"code {code} is beyond the {bits}-bit bank")
    return code


def admittance(output, name):
    return complex(value(output, f"y_{name}_re"), value(output, f"y_{name}_im"))


def phase_error(branch, bit):
    """w R C of a branch R + 1/(j w C), as Re(Z) / -Im(Z) with Z = 1/Y (not its atan, which is within 1e-5 relative
    below 5 mrad)."""
    if branch == 0:
        raise BenchError(f"bit {bit} adds no current at x")
    impedance = 1 / branch
    if not -impedance.imag > 0:
        raise BenchError(f"bit {bit}'s branch is not capacitive: Y = {branch.real:.4g} + j {branch.imag:.4g} S")
    return impedance.real / -impedance.imag


def bank_phase(errors, code):
    """The sum of {bit: w R C} over the bits that are on at code."""
    return sum(error for bit, error in errors.items() if code >> bit & 1)


def bank_angle(total, code):
    """How far the whole bank's current at code lags an ideal capacitor's, Re(Y) / Im(Y); a current that leads shows
    as a negative figure."""
    if not total.imag > 0:
        raise BenchError(f"the bank at code {code} is not capacitive: Y = {total.real:.4g} + j {total.imag:.4g} S")
    return total.real / total.imag


def x_loads(output, omega):
    """(farads on x but the bank's own with every bit off, what the plates of the bits on at the code add to it)."""
    extra = {}
    for name in ("code0_plus", "tuned_plus"):
        total, bank = value(output, f"yx_{name}_im"), admittance(output, name)
        extra[name] = (total - bank.imag) / omega
        if not extra[name] > 0:
            raise BenchError(f"x holds no capacitance beside the bank's at {name}: {extra[name] * 1e15:.4g} fF")
    return extra["code0_plus"], extra["tuned_plus"] - extra["code0_plus"]


def one_sign(output, bits, code, sign):
    """(each bit's error, their sum over the bits on, the whole bank's angle, the bank's admittance) at one sign."""
    base = admittance(output, f"code0_{sign}")
    tuned = admittance(output, f"tuned_{sign}")
    branches = {bit: admittance(output, f"bit{bit}_{sign}") - base for bit in range(bits)}
    errors = {bit: phase_error(branch, bit) for bit, branch in branches.items()}
    return errors, bank_phase(errors, code), bank_angle(tuned, code), tuned


def phase_figures(output, bits, omega):
    code = read_code(output, bits)
    passes = {sign: one_sign(output, bits, code, sign) for sign in SIGNS}
    sums = {sign: found[1] for sign, found in passes.items()}
    angles = {sign: found[2] for sign, found in passes.items()}
    # each figure takes the sign farther from zero, plus on a tie, and the bits' figures that of the sum
    phase_sign = max(SIGNS, key=lambda sign: abs(sums[sign]))
    angle_sign = max(SIGNS, key=lambda sign: abs(angles[sign]))
    figures = {"code": float(code)}
    figures.update({f"bit{bit}_phase_mrad": error * 1e3 for bit, error in passes[phase_sign][0].items()})
    figures["bank_phase_mrad"] = sums[phase_sign] * 1e3
    figures["bank_angle_mrad"] = angles[angle_sign] * 1e3
    for sign in SIGNS:
        figures[f"bank_phase_{sign}_mrad"] = sums[sign] * 1e3
        figures[f"bank_angle_{sign}_mrad"] = angles[sign] * 1e3
    x_farads, plates_farads = x_loads(output, omega)
    figures["cbank_ff"] = passes["plus"][3].imag / omega * 1e15
    figures["cx_ff"] = x_farads * 1e15
    figures["cplates_ff"] = plates_farads * 1e15
    return figures


def phase(folder, header, netlist, vdd, vcm, cell):
    table = design.load()
    bits = table.bank["bits"]
    names = checked(ports(netlist.read_text(), cell), bits)
    output = batch(phase_deck(header, netlist, names, cell, vdd, vcm, table), folder, "phase.sp")
    return phase_figures(output, bits, table.response["wp2_rad_s"])
