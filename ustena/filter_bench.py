"""The filter's benches: `op` (supply current and output CM, inputs at vcm) and `ac` (the tuning search on the
replica, the code applied to b0 to b4, then an AC sweep in the same ngspice session).

The decks are built here and run by benches/filter.py under signoff, which supplies the model header, the netlist
and the corner.
"""

import math
import re

from . import design, response, tune
from .bench import BenchError, start_hints, supplies, value
from .spice import batch, cards, failures, settled

CELL = "filter"
BITS = ("b0", "b1", "b2", "b3", "b4")
SWEEP = "dec 100 100k 100meg"
# every bit's phase error is read at the pole pair's frequency, where the Q multiplies it
PHASE_HZ = 102.69e6 / (2 * math.pi)

# the OTA's inner nets that start ngspice off on the amplifier's own operating point (see benches/ota.py)
OTA_START = {"o1p": 1.0, "o1m": 1.0, "fa": 0.35}
CODE = re.compile(r"(?m)^code = (\d+)\s*$")
SEGMENT = "sky130_fd_pr__res_xhigh_po_0p35"


def node(net):
    """A filter node's name in the deck: the ports as they are, inner nets under the instance xdut."""
    return net if net in ("inp", "inm", "outp", "outm") else f"xdut.{net}"


def banks(table):
    """[(instance, output net, virtual-ground net)] of every bank in the schematic, as the generator names them."""
    from .filter_schematic import SIDES, net

    found = []
    for row in table.capacitors:
        for side in SIDES:
            for copy in range(1, row["banks"] + 1):
                name = f"x{row['name']}_{side}" + (f"_{copy}" if copy > 1 else "")
                found.append((name, net(row["source"], side), net(row["sink"], side)))
    return found


def segments(text):
    """[(instance, net, net)] of every resistor segment in the filter's own subcircuit."""
    found, inside = [], False
    for line in cards(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CELL
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and any(word.lower() == SEGMENT for word in words):
            found.append((head, words[1].lower(), words[2].lower()))
    if not found:
        raise BenchError(f"the subcircuit {CELL} holds no {SEGMENT}")
    return found


def bit_levels(vdd, code, bits):
    """The voltage on b0, b1, ... for a code: vdd for a bit that is on."""
    return [vdd if code >> bit & 1 else 0.0 for bit in range(bits)]


def bit_sources(vdd, code, bits):
    return [f"Vb{bit} b{bit} 0 dc {level:g}" for bit, level in enumerate(bit_levels(vdd, code, bits))]


def start_lines(start):
    """.nodeset lines that put every node where an earlier operating point of the same deck found it."""
    pairs = [f"v({name})={volts:.6g}" for name, volts in sorted(start.items())]
    return [".nodeset " + " ".join(pairs[index:index + 20]) for index in range(0, len(pairs), 20)] + [
        ".option gminsteps=0"]


def common(header, netlist, vdd, vcm, rload, code, table, title, start):
    """The deck's circuit, started at {node: volts} (see started)."""
    return [title,
            f'.include "{header}"',
            f'.include "{netlist}"',
            *supplies(vdd, vcm),
            *bit_sources(vdd, code, table.bank["bits"]),
            "Vin_p inp vcm dc 0 ac 0.5",
            "Vin_m inm vcm dc 0 ac -0.5",
            f"Xdut inp inm outp outm vcm {' '.join(BITS)} ibias vdd vss {CELL}",
            "* the 20 kOhm differential load",
            f"Rload outp outm {rload:g}",
            *start_lines(start)]


# op: supply current and output CM, inputs at vcm, bits at the typical code

def op_deck(header, netlist, vdd, vcm, rload, table, start):
    code = table.bank["typical_code"]
    lines = common(header, netlist, vdd, vcm, rload, code, table,
                   f"* {CELL} op bench: supply current and output CM with inputs at vcm, bits at code {code}", start)
    lines += [".control", "set num_threads=1", "op", "print i(vdd) i(vbias_sense) v(outp) v(outm)", ".endc", ".end", ""]
    return "\n".join(lines)


def op_figures(output, vcm):
    return {"idd_ma": (-value(output, "i(vdd)") - value(output, "i(vbias_sense)")) * 1e3,
            "vocm_err_mv": ((value(output, "v(outp)") + value(output, "v(outm)")) / 2 - vcm) * 1e3}


def op(folder, header, netlist, vdd, vcm, rload):
    """The op figures, by Newton's method from the start run's operating point."""
    table = design.load()
    start = started(folder, header, netlist, vdd, vcm, rload, table)
    return op_figures(batch(op_deck(header, netlist, vdd, vcm, rload, table, start), folder, "op.sp"), vcm)


# ac: tune, apply the code, sweep, and each bit's phase error

def phase_lines(table):
    """ngspice lines that print, for every bank and bit, |v(top) - v(x)| / |v(a) - v(top)|, which is w Ron C when on."""
    lines = [f"ac lin 1 {PHASE_HZ:.6g} {PHASE_HZ:.6g}"]
    for instance, output, ground in banks(table):
        for bit in range(table.bank["bits"]):
            top = f"v(xdut.{instance}.t{bit})"
            name = f"phase_{instance}_{bit}"
            lines += [f"let {name} = abs(({top} - v({node(ground)})) / (v({node(output)}) - {top}))", f"print {name}"]
    return lines


def ota_deck(header, netlist, vdd, vcm):
    """One amplifier of the filter's netlist alone in an inverting stage of gain -1, as in the filter, so that its
    offset leaves it in its linear range; every node written to start.txt."""
    return "\n".join([
        f"* {CELL} start: one amplifier alone, whose operating point starts each of the filter's four",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *supplies(vdd, vcm),
        "Rin_p inm vcm 100k",
        "Rin_m inp vcm 100k",
        "Rfeedback_p outp inm 100k",
        "Rfeedback_m outm inp 100k",
        "Xdut inp inm outp outm vcm ibias vdd vss ota",
        *start_hints(netlist.read_text(), vcm, ["outp", "outm", "inp", "inm"],
                     {f"xdut.{net}": volts for net, volts in OTA_START.items()}),
        ".control", "set num_threads=1", "op", "print all > start.txt", ".endc", ".end", ""])


def started(folder, header, netlist, vdd, vcm, rload, table):
    """{node: volts} that start the filter: every resistor's nets and bank plates at vcm, the bit inverters at their
    levels, and inside each amplifier the operating point of one amplifier alone.

    Newton's method from fewer hints fails on this circuit, and source stepping or a transient from there can pass
    through points where single segments hold volts and their voltage coefficients make them negative.
    """
    code = table.bank["typical_code"]
    # source stepping can print an overflow from a step it retries, so the run is judged by where it ends
    batch(ota_deck(header, netlist, vdd, vcm), folder / "start", "start.sp", strict=False)
    alone = start_values(folder / "start" / "start.txt")
    for name in ("outp", "outm", "inp", "inm", "ibias", "xdut.pb"):
        if name not in alone:
            raise BenchError(f"the amplifier alone printed no {name}")
    common_mode = (alone["outp"] + alone["outm"]) / 2
    if abs(common_mode - vcm) > 0.2 or abs(alone["outp"] - alone["outm"]) > 0.1:
        raise BenchError(f"the amplifier alone settles with its outputs at {alone['outp']:.3f} V and "
                         f"{alone['outm']:.3f} V, not near vcm")
    start = {name.replace("xdut.", f"xdut.x{row['name']}.", 1): volts
             for row in table.amplifiers for name, volts in alone.items() if name.startswith("xdut.")}
    for instance, *ends in segments(netlist.read_text()):
        start.update({node(net): vcm for net in ends})
        # the kit's segment holds a head, the body and a head, in a subcircuit x0
        start.update({f"xdut.{instance}.x0.{inner}": vcm for inner in ("t1", "t2")})
    start.update({f"xdut.{instance}.t{bit}": vcm for instance, _, _ in banks(table)
                  for bit in range(table.bank["bits"])})
    # each inverter's output is the opposite of its bit
    levels = bit_levels(vdd, code, table.bank["bits"])
    start.update({f"xdut.bn{bit}": vdd - level for bit, level in enumerate(levels)})
    # the bias: the filter's diode and each amplifier's pin as the amplifier's own diode, the PMOS diode as its own
    start.update({f"xdut.ib{number}": alone["ibias"] for number in range(1, len(table.amplifiers) + 1)})
    start.update({"ibias": alone["ibias"], "xdut.pbias": alone["xdut.pb"], "inp": vcm, "inm": vcm})
    return start


START = re.compile(r"^(\S+) = (\S+)$")


def start_values(path):
    """{node: volts} of the node voltages in an ngspice 'print all' listing; branch currents are left out."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        found = START.match(line.strip())
        if not found:
            raise BenchError(f"{path}: can't read {line.strip()!r}")
        name, number = found.groups()
        if "#" in name or "(" in name:
            continue
        try:
            values[name] = float(number)
        except ValueError:
            raise BenchError(f"{path}: {line.strip()!r} is not a node voltage") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{path}: {name} is not finite")
    if not any(name.startswith("xdut.") for name in values):
        raise BenchError(f"{path} holds no node of the filter")
    return values


FINAL = "analyses at the chosen code"


def stage_nodes(table):
    """Every amplifier's summing nodes and outputs, both sides, as the deck names them."""
    from .filter_schematic import SIDES, net

    return [node(net(row[key], side)) for row in table.amplifiers for key in ("input", "output") for side in SIDES]


def ac_deck(header, netlist, vdd, vcm, rload, table, start, code=None):
    """The session: the search on the replica with the filter's bits at the typical code, where the start put them,
    then the chosen code (or code) applied, an operating point, the sweep and the phase-error point."""
    bits = table.bank["bits"]
    lines = common(header, netlist, vdd, vcm, rload, table.bank["typical_code"], table,
                   f"* {CELL} ac bench: tuning search on the replica, the code applied, AC from 100 kHz to 100 MHz",
                   start)
    if code is None:
        search = tune.search(table, accepted=lambda bit: [f"let filter_bit{bit} = 1"])
        # the search's first three lines open the control block and its constants' plot
        lines += ["", *tune.replica(table), "", *search[:3], *(f"let filter_bit{bit} = 0" for bit in range(bits)),
                  *search[3:-1]]
        for bit in range(bits):
            lines += [f"if filter_bit{bit} > 0.5", f"  alter vb{bit} dc = {vdd:g}", "else", f"  alter vb{bit} dc = 0",
                      "end"]
    else:
        lines += [".control", "set num_threads=1", f'echo "code = {code}"',
                  *(f"alter vb{bit} dc = {level:g}" for bit, level in enumerate(bit_levels(vdd, code, bits)))]
    lines += [f'echo "{FINAL}"', "op", *(f"print v({name})" for name in stage_nodes(table)),
              "set wr_singlescale", "set wr_vecnames",
              f"ac {SWEEP}", "let out = v(outp) - v(outm)", "wrdata ac.txt out",
              *phase_lines(table), ".endc", ".end", ""]
    return "\n".join(lines)


def final_part(output, table, vcm):
    """The log from the chosen code on, which must hold no failure and every stage node within 0.15 V of vcm.

    The search's analyses before it solve the filter too, and where ngspice falls back on source stepping there it
    may print a singular matrix from a step that it retries; the replica they measure is not part of the filter.
    From the chosen code on, such a line counts unless the stepping it belongs to completed, and the stage nodes
    then show whether the point it reached is the filter's.
    """
    marker = output.find(FINAL)
    if marker < 0:
        raise BenchError(f"ngspice never reached the {FINAL}")
    part = output[marker:]
    found = failures(settled(part))
    if found:
        raise BenchError(f"ngspice failed at the chosen code: {'; '.join(found[:3])}")
    far = {name: level for name in stage_nodes(table)
           if abs((level := value(part, f"v({name})")) - vcm) > 0.15}
    if far:
        raise BenchError("the operating point is not the filter's: " +
                         ", ".join(f"{name} at {level:.3f} V" for name, level in far.items()))
    return part


def ac_figures(output, folder, table):
    found = CODE.findall(output)
    if len(found) != 1:
        raise BenchError(f"ngspice printed {len(found)} code lines, not one")
    code = int(found[0])
    if code >= 2 ** table.bank["bits"]:
        raise BenchError(f"code {code} is beyond the {table.bank['bits']}-bit bank")
    figures = {"code": float(code)}
    try:
        frequency, gain = response.read(folder / "ac.txt", "out")
        figures.update(response.figures(frequency, gain))
    except response.ResponseError as error:
        raise BenchError(str(error)) from None

    # each bit that is on: the worst of the banks; the bank's error is the worst bank's sum over its bits that are on
    on = [bit for bit in range(table.bank["bits"]) if code >> bit & 1]
    sums = []
    for instance, _, _ in banks(table):
        errors = {bit: value(output, f"phase_{instance}_{bit}") for bit in on}
        sums.append(sum(errors.values()))
        for bit, error in errors.items():
            key = f"bit{bit}_phase_mrad"
            figures[key] = max(figures.get(key, 0.0), error * 1e3)
    figures["bank_phase_mrad"] = max(sums) * 1e3
    return figures


def ac(folder, header, netlist, vdd, vcm, rload, code=None):
    """The ac figures; the start run's operating point starts every analysis of the session, and a step that ngspice
    retried counts only before the chosen code (see final_part)."""
    table = design.load()
    start = started(folder, header, netlist, vdd, vcm, rload, table)
    output = batch(ac_deck(header, netlist, vdd, vcm, rload, table, start, code), folder, "ac.sp", strict=False)
    final_part(output, table, vcm)
    figures = ac_figures(output, folder, table)
    if code is None:
        # the search's first trial is the top bit alone, against the fixed part half a unit short
        bits, fixed = table.bank["bits"], table.bank["fixed_units"]
        figures["replica_r_kohm"] = value(output, "r_ohm") / 1e3
        figures["replica_unit_ff"] = value(output, f"c{bits - 1}") / (fixed - 0.5 + 2 ** (bits - 1)) * 1e15
    return figures
