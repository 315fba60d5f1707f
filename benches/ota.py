"""OTA benches for signoff: `op` (supply, output CM, saturation margin, noise) and `loop` (Tian probes in the
first-order section's lossy integrator)."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustena import design  # noqa: E402
from ustena.bench import BenchError, environment, report, start_hints, supplies, value  # noqa: E402
from ustena.loopgain import LoopError, differential, margins, read_ac, tian, unity_crossing  # noqa: E402
from ustena.spice import SimulationError, batch, cards  # noqa: E402

CELL = "ota"
PORTS = ["inp", "inm", "outp", "outm", "vcm", "ibias", "vdd", "vss"]

# each side of the output stage's load: half the 20 kOhm differential load, and its feedback resistor
LOAD_OHM = 10e3
NOISE_BAND = (0.5e6, 50e6)

# the control nets of the two CMFB loops, whose gates the probes move onto a node of their own
CONTROLS = {"cm1": "cmc1", "cm2": "cmc2"}
TRIODE_GATES = {"cmc1"}

# the lowest and highest codes that the locked corners tune to (README, "Filter synthesis and tuning")
LOW_CODE, HIGH_CODE = 6, 24
SWEEP = "dec 40 10k 10g"
START_NODES = {"o1p": 1.0, "o1m": 1.0, "fa": 0.35}
MOS = re.compile(r"(?i)sky130_fd_pr__([np]fet_\w+)")


def subcircuit(text, cell=CELL):
    """(ports, body cards) of the subcircuit cell."""
    lines = cards(text)
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    ports = [word.lower() for word in words[2:] if "=" not in word]
                    return ports, lines[start + 1:end]
            raise BenchError(f"the subcircuit {cell} has no .ends")
    raise BenchError(f"the netlist holds no subcircuit {cell}")


def transistors(body):
    """[(instance, model, drain, gate, source, body)] of the kit MOS devices in the subcircuit's cards."""
    found = []
    for line in body:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        models = [(index, MOS.fullmatch(word)) for index, word in enumerate(words) if MOS.fullmatch(word)]
        if not models:
            continue
        index, match = models[0]
        if index != 5:
            raise BenchError(f"a MOS card must have four nets before its model: {line}")
        found.append((words[0].lower(), match.group(1).lower(), *(word.lower() for word in words[1:5])))
    if not found:
        raise BenchError("the subcircuit holds no kit MOS device")
    return found


def saturated(devices):
    """The devices meant to be saturated: all but the triode loads and shorted dummies."""
    return [device for device in devices if device[3] not in TRIODE_GATES and device[2] != device[4]]


def probed(text, net):
    """The netlist with every MOS gate on net moved onto net_probe, both nets brought out as two more ports.

    A diode-connected device on net is the driver's own load and keeps its gate, so the cut breaks the CMFB loop alone.
    An extracted netlist may list a diode's drain as its source, so either end on net makes a diode.
    """
    lines = cards(text)
    out = []
    inside = moved = 0
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            inside = 1
            line = f"{line} {net} {net}_probe"
        elif head == ".ends":
            inside = 0
        elif (inside and head.startswith("x") and len(words) > 5 and MOS.fullmatch(words[5]) and words[2].lower() == net
              and net not in (words[1].lower(), words[3].lower())):
            words[2] = f"{net}_probe"
            line = " ".join(words)
            moved += 1
        out.append(line)
    if not moved:
        raise BenchError(f"no gate of the subcircuit {CELL} is on {net}")
    return "\n".join(out) + "\n"


def start_nodes(text, vcm, nodes):
    """The start hints of ustena.bench, with the OTA's own inner nets."""
    return start_hints(text, vcm, nodes, {f"xdut.{net}": volts for net, volts in START_NODES.items()})


# op: operating point, inputs at vcm, and the input-referred noise

def op_deck(header, netlist, vdd, vcm, extra=()):
    text = netlist.read_text()
    _, body = subcircuit(text)
    devices = transistors(body)
    table = design.load()
    feedback = table.segments()["rf"] * table.segment["ohm"]
    lines = [f"* {CELL} op bench: supply current, output CM and saturation margin with inputs at vcm, input noise",
             f'.include "{header}"',
             f'.include "{netlist}"',
             *supplies(vdd, vcm),
             "Vnoise inp vcm dc 0 ac 1",
             "Vinm inm vcm 0",
             f"Xdut inp inm outp outm vcm ibias vdd vss {CELL}",
             f"Rload_p outp vcm {LOAD_OHM:g}",
             f"Rload_m outm vcm {LOAD_OHM:g}",
             f"Rfeedback_p outp vcm {feedback:g}",
             f"Rfeedback_m outm vcm {feedback:g}",
             *start_nodes(text, vcm, ["outp", "outm"]),
             ".control",
             "set num_threads=1",
             "op",
             "print i(vdd) i(vbias_sense) v(outp) v(outm)"]
    for instance, model, *_ in saturated(devices):
        device = f"@m.xdut.{instance}.msky130_fd_pr__{model}"
        lines.append(f"let {instance}_margin = abs({device}[vds]) - abs({device}[vdsat])")
        lines.append(f"print {instance}_margin")
    lines += [f"noise v(outp,outm) vnoise dec 50 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1",
              "print inoise_total",
              "setplot noise1",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata noise.txt inoise_spectrum",
              *extra,
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def op_figures(output, devices, vcm):
    margins = {instance: value(output, f"{instance}_margin") for instance, *_ in saturated(devices)}
    worst = min(margins, key=margins.get)
    return {"idd_ua": (-value(output, "i(vdd)") - value(output, "i(vbias_sense)")) * 1e6,
            "vocm_err_mv": ((value(output, "v(outp)") + value(output, "v(outm)")) / 2 - vcm) * 1e3,
            "sat_margin_mv": margins[worst] * 1e3,
            "noise_uv": value(output, "inoise_total") * 1e6}, worst


def op(folder, header, netlist, vdd, vcm):
    devices = transistors(subcircuit(netlist.read_text())[1])
    output = batch(op_deck(header, netlist, vdd, vcm), folder, "op.sp")
    figures, worst = op_figures(output, devices, vcm)
    print(f"* least saturation margin in {worst}")
    return figures


# loop: the first-order section's lossy integrator, with Tian probes

def integrator(table, code):
    """Both halves of the lossy integrator with kit segments and bank units; feedback crossed to the other input."""
    segment, bank = table.segment, table.bank
    counts = table.segments()
    unit = f"{bank['device']} W={bank['unit_w_um']:g} L={bank['unit_l_um']:g} MF=1 m=1"
    lines = []

    def string(name, start, end, count):
        joints = [start, *(f"{name}_{number}" for number in range(1, count)), end]
        return [f"X{name}_{number} {joints[number - 1]} {joints[number]} vss {segment['device']} L={segment['l_um']:g} "
                "mult=1 m=1" for number in range(1, count + 1)]

    for side, other in (("p", "m"), ("m", "p")):
        lines += string(f"r1in_{side}", f"in{side}", f"x{side}", counts["r1in"])
        lines += string(f"r1f_{side}", f"fb{side}", f"x{other}", counts["r1f"])
        on = bank["fixed_units"] + code
        lines += [f"Xbank_{side}_{number} fb{side} x{other} {unit}" for number in range(1, on + 1)]
        lines += [f"Xoff_{side}_{number} fb{side} vcm {unit}" for number in range(1, 2 ** bank["bits"] - code)]
    return lines


def loop_deck(header, netlist_text, vdd, vcm, code, probe, table):
    """One session: the voltage run, the current run and, for the differential probe, an input-driven run."""
    if probe == "dm":
        dut = f"Xdut xp xm outp outm vcm ibias vdd vss {CELL}"
        probes = ["Vprobe_p fbp outp dc 0 ac {vi}", "Vprobe_m fbm outm dc 0 ac {-vi}",
                  "Iprobe_p 0 fbp dc 0 ac {ii}", "Iprobe_m 0 fbm dc 0 ac {-ii}"]
        vectors = "v(fbp) v(fbm) i(vprobe_p) i(vprobe_m)"
    else:
        dut = f"Xdut xp xm outp outm vcm ibias vdd vss control control_probe {CELL}"
        probes = ["Vfb_p fbp outp 0", "Vfb_m fbm outm 0",
                  "Vprobe control_probe control dc 0 ac {vi}", "Iprobe 0 control_probe dc 0 ac {ii}"]
        vectors = "v(control_probe) i(vprobe)"
    runs = [("voltage", "vi=1 ii=0 va=0", vectors), ("current", "vi=0 ii=1 va=0", vectors)]
    if probe == "dm":
        runs.append(("drive", "vi=0 ii=0 va=1", "v(outp) v(outm) v(xp) v(xm)"))

    lines = [f"* {CELL} loop bench: {probe} probe in the lossy integrator at code {code}",
             f'.include "{header}"',
             netlist_text,
             ".param vi=0 ii=0 va=0",
             *supplies(vdd, vcm),
             "Vdrive_p inp vcm dc 0 ac {va/2}",
             "Vdrive_m inm vcm dc 0 ac {-va/2}",
             dut,
             *probes,
             *integrator(table, code),
             *start_nodes(netlist_text, vcm, ["outp", "outm", "xp", "xm"]),
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "op",
             "print v(outp) v(outm)"]
    for name, values, wanted in runs:
        lines += [f"alterparam {assignment}" for assignment in values.split()]
        lines += ["reset", f"ac {SWEEP}", f"wrdata {name}.txt {wanted}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def loop_once(folder, header, netlist, vdd, vcm, code, probe, table):
    """(frequency, T, OTA gain or None) of one probe at one code, run in folder."""
    text = netlist.read_text()
    if probe != "dm":
        text = probed(text, CONTROLS[probe])
    folder.mkdir(parents=True, exist_ok=True)
    output = batch(loop_deck(header, text, vdd, vcm, code, probe, table), folder, "loop.sp")
    common = (value(output, "v(outp)") + value(output, "v(outm)")) / 2
    if abs(common - vcm) > 0.2:
        raise BenchError(f"the outputs sit at {common:.3f} V, not near vcm, so the operating point is not the amplifier's")

    if probe == "dm":
        names = ["v(fbp)", "v(fbm)", "i(vprobe_p)", "i(vprobe_m)"]
        frequency, voltage = read_ac(folder / "voltage.txt", names)
        _, current = read_ac(folder / "current.txt", names)
        runs = [differential({"v": run["v(fbp)"], "i": run["i(vprobe_p)"]}, {"v": run["v(fbm)"], "i": run["i(vprobe_m)"]})
                for run in (voltage, current)]
        driven, drive = read_ac(folder / "drive.txt", ["v(outp)", "v(outm)", "v(xp)", "v(xm)"])
        if len(driven) != len(frequency):
            raise BenchError("the driven run has another sweep than the probe runs")
        gain = (drive["v(outp)"] - drive["v(outm)"]) / (drive["v(xp)"] - drive["v(xm)"])
        return frequency, tian(*runs), gain

    names = ["v(control_probe)", "i(vprobe)"]
    frequency, voltage = read_ac(folder / "voltage.txt", names)
    _, current = read_ac(folder / "current.txt", names)
    runs = [{"v": run["v(control_probe)"], "i": run["i(vprobe)"]} for run in (voltage, current)]
    return frequency, tian(*runs), None


def gain_at(frequency, gain, at):
    """|gain| in dB at the frequency at, interpolated in log frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz is outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), 20 * np.log10(np.abs(gain))))


def loop(folder, header, netlist, vdd, vcm):
    table = design.load()
    typical = table.bank["typical_code"]
    figures = {}
    for code in sorted({LOW_CODE, typical, HIGH_CODE}):
        frequency, t, gain = loop_once(folder / f"dm_code{code}", header, netlist, vdd, vcm, code, "dm", table)
        figures[f"ugf_code{code}_mhz"] = unity_crossing(frequency, gain) / 1e6
        if code == typical:
            found = margins(frequency, t)
            figures.update(gain_db=found.gain_db, pm_deg=found.pm_deg, crossover_mhz=found.crossover_hz / 1e6,
                           ugf_mhz=figures[f"ugf_code{code}_mhz"], dc_gain_db=gain_at(frequency, gain, 100e3))
    for probe in ("cm1", "cm2"):
        frequency, t, _ = loop_once(folder / probe, header, netlist, vdd, vcm, typical, probe, table)
        found = margins(frequency, t)
        figures[f"{probe}_pm_deg"] = found.pm_deg
        figures[f"{probe}_crossover_mhz"] = found.crossover_hz / 1e6
    figures["cm_pm_deg"] = min(figures["cm1_pm_deg"], figures["cm2_pm_deg"])
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["op"], ["loop"]):
        raise SystemExit("usage: benches/ota.py op|loop")
    try:
        folder, header, netlist, vdd, vcm = environment()
        figures = (op if argv[0] == "op" else loop)(folder, header, netlist, vdd, vcm)
    except (BenchError, SimulationError, LoopError, design.DesignError, OSError) as error:
        raise SystemExit(f"ota {argv[0]} bench: {error}")
    report(figures, f"ota {argv[0]}")


if __name__ == "__main__":
    sys.exit(main())
