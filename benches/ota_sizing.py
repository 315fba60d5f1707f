"""The OTA's sizing report: every device's operating point at tt, and the headroom at ss, 1.62 V, -40 C with the
outputs at vcm and at full swing. Prints reStructuredText; `make ota-sizing` writes it to doc/ota_sizing.rst."""

import importlib.util
import os
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustena import design  # noqa: E402
from ustena.spice import SimulationError, batch  # noqa: E402

spec = importlib.util.spec_from_file_location("ota_bench", ROOT / "benches" / "ota.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NETLIST = ROOT / "build" / "ota" / "ota.spice"
TABLE = ROOT / "blocks" / "ota.toml"
COMBINED = "sky130A/libs.tech/combined"
CORNERS = {"tt": ("tt", "nom", "typical", 1.8, 27), "ss_cold": ("ss", "high", "high", 1.62, -40)}
SWING = 0.35
STAGE2 = ["xm12", "xm13", "xm14", "xm15", "xm18", "xm19", "xm18f", "xm19f"]
NODES = ["t1", "o1p", "fa", "fr", "cmc1", "t2a", "t2b", "cmc2", "c2s"]


def header(corner):
    """The model lines of a locked corner, as signoff writes them."""
    process, parameters, rescap, vdd, temp = CORNERS[corner]
    root = Path(os.environ["PDK_ROOT"]) / COMBINED
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {root / name}" for name in files] + [f".temp {temp}"]
    return "\n".join(lines) + "\n", vdd


def device_prints(devices, parameters):
    lines = []
    for instance, model, *_ in devices:
        for parameter in parameters:
            lines.append(f"print @m.xdut.{instance}.msky130_fd_pr__{model}[{parameter}]")
    return lines


def reading(output, instance, model, parameter):
    return bench.value(output, f"@m.xdut.{instance}.msky130_fd_pr__{model}[{parameter}]")


def swing_deck(header_path, vdd, feedback, netlist=NETLIST):
    """The OTA as a unity inverting stage with the op bench's loads, its outputs driven to vcm +/- SWING."""
    text = netlist.read_text()
    return "\n".join([
        "* ota at full output swing",
        f'.include "{header_path}"', f'.include "{netlist}"', *bench.supplies(vdd, 0.9),
        f"Xdut xp xm outp outm vcm ibias vdd vss {bench.CELL}",
        f"Rfeedback_p outp xm {feedback:g}", f"Rfeedback_m outm xp {feedback:g}",
        f"Rinput_p sp xp {feedback:g}", f"Rinput_m sm xm {feedback:g}",
        f"Vsignal_p sp vcm {SWING:g}", f"Vsignal_m sm vcm {-SWING:g}",
        f"Rload_p outp vcm {bench.LOAD_OHM:g}", f"Rload_m outm vcm {bench.LOAD_OHM:g}",
        *bench.start_nodes(text, 0.9, ["outp", "outm", "xp", "xm"]),
        ".control", "set num_threads=1", "op", "print v(outp) v(outm)"]
        + [f"print v(xdut.{node})" for node in NODES]) + "\n"


def report(folder, netlist=NETLIST):
    devices = bench.transistors(bench.subcircuit(netlist.read_text())[1])
    models = {instance: model for instance, model, *_ in devices}
    table = tomllib.loads(TABLE.read_text())["device"]
    filter_table = design.load()
    feedback = filter_table.segments()["rf"] * filter_table.segment["ohm"]

    # tt, inputs at vcm
    text, vdd = header("tt")
    (folder / "tt.spice").write_text(text)
    deck = bench.op_deck(folder / "tt.spice", netlist, vdd, 0.9,
                         extra=["setplot op1", *device_prints(devices, ["id", "gm", "vds", "vdsat"])])
    typical = batch(deck, folder / "tt", "op.sp")

    lines = ["OTA operating point",
             "===================",
             "",
             "Written by ``python benches/ota_sizing.py`` (``make ota-sizing``) from ``build/ota/ota.spice``; edit neither.",
             "W is the total over all fingers. Currents, gm/Id and margins are at tt, 1.8 V and 27 °C, inputs at vcm and "
             "each output loaded as in the op bench; the margin is vds - vdsat.",
             "",
             ".. list-table:: Devices at tt",
             "   :header-rows: 1",
             "",
             "   * - Device", "     - Model", "     - W (µm)", "     - L (µm)", "     - nf", "     - Id (µA)",
             "     - gm/Id (1/V)", "     - Margin (mV)", "     - Role"]
    for entry in table:
        name = entry["name"]
        line = [f"   * - ``{name}``", f"     - {entry['model']}"]
        instance = f"x{name}"
        if instance in models:
            current = abs(reading(typical, instance, models[instance], "id"))
            gm = reading(typical, instance, models[instance], "gm")
            margin = abs(reading(typical, instance, models[instance], "vds")) - abs(reading(typical, instance, models[instance], "vdsat"))
            line += [f"     - {entry['w']:g}", f"     - {entry['l']:g}", f"     - {entry['nf']}", f"     - {current * 1e6:.1f}",
                     f"     - {gm / current:.1f}", f"     - {margin * 1e3:.0f}"]
        else:
            size = f"{entry['w']:g} × {entry['l']:g} MiM" if "w" in entry else f"L {entry['l']:g}"
            line += [f"     - {size}" if "w" in entry else "     - ", f"     - {entry['l']:g}" if "w" not in entry else "     - ",
                     "     - ", "     - ", "     - ", "     - "]
        line.append(f"     - {entry['about']}")
        lines += line

    # ss, 1.62 V, -40 C: at vcm and at full swing
    text, vdd = header("ss_cold")
    (folder / "ss_cold.spice").write_text(text)
    quiet = batch(bench.op_deck(folder / "ss_cold.spice", netlist, vdd, 0.9,
                                extra=["setplot op1", *device_prints(devices, ["vds", "vdsat"])]
                                + [f"print v(xdut.{node})" for node in NODES]), folder / "ss_quiet", "op.sp")
    swung = batch(swing_deck(folder / "ss_cold.spice", vdd, feedback, netlist)
                  + "\n".join(device_prints(devices, ["vds", "vdsat"])) + "\n.endc\n.end\n", folder / "ss_swing", "swing.sp")

    def margin(output, instance):
        model = models[instance]
        return (abs(reading(output, instance, model, "vds")) - abs(reading(output, instance, model, "vdsat"))) * 1e3

    node = {name: bench.value(quiet, f"v(xdut.{name})") for name in NODES}
    high, low = bench.value(swung, "v(outp)"), bench.value(swung, "v(outm)")
    rows = [
        ("OTA inputs", "vcm = 0.900 V", f"first-stage tail at {node['t1']:.3f} V, margin {margin(quiet, 'xmt1'):.0f} mV; "
                                        f"feed-forward tail at {node['t2b']:.3f} V, margin {margin(quiet, 'xmtb'):.0f} mV"),
        ("First-stage outputs", f"{node['o1p']:.3f} V, CMFB1 control at {node['cmc1']:.3f} V",
         f"load m3 vds - vdsat {margin(quiet, 'xm3'):.0f} mV (below 0 is triode); second-stage tail at {node['t2a']:.3f} V, "
         f"margin {margin(quiet, 'xmta'):.0f} mV"),
        ("Second-stage outputs", f"{high:.3f} V and {low:.3f} V",
         f"loads at the high output: m18 {margin(swung, 'xm18'):.0f} mV, m18f {margin(swung, 'xm18f'):.0f} mV, "
         f"vsd {vdd - high:.3f} V; pairs at the low output: m12 {margin(swung, 'xm12'):.0f} mV, "
         f"m15 {margin(swung, 'xm15'):.0f} mV"),
        ("CMFB sensing", f"averaging node {node['fa']:.3f} V against the replica's {node['fr']:.3f} V, divider {node['c2s']:.3f} V",
         f"least margin of the CMFB devices {min(margin(quiet, name) for name in ('xm8', 'xm9', 'xm10', 'xm11', 'xm20', 'xm21', 'xmt4', 'xmt3')):.0f} mV"),
    ]
    lines += ["",
              f".. list-table:: Headroom at ss, 1.62 V, -40 °C, with high resistors and MiM; full swing is vcm ± {SWING:g} V "
              "on each output, driven through a unity inverting stage with the op bench's loads",
              "   :header-rows: 1",
              "",
              "   * - Node", "     - Level", "     - Margins"]
    for name, level, needs in rows:
        lines += [f"   * - {name}", f"     - {level}", f"     - {needs}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    netlist = Path(argv[0]).resolve() if argv else NETLIST
    try:
        with tempfile.TemporaryDirectory() as folder:
            text = report(Path(folder), netlist)
    except (bench.BenchError, SimulationError, OSError, KeyError) as error:
        raise SystemExit(f"OTA sizing: {error}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
