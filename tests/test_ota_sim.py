import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from spice import built

from ustena import design
from ustena.spice import batch

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ota_bench", ROOT / "benches" / "ota.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD, VCM = 1.8, 0.9


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The OTA's netlist from the committed schematic, at the typical corner's models."""
    return built(tmp_path_factory.mktemp("ota"), "ota")


def test_supply_current_equals_what_returns_through_vss(netlist, tmp_path):
    path, header = netlist
    devices = bench.transistors(bench.subcircuit(path.read_text())[1])
    deck = bench.op_deck(header, path, VDD, VCM, extra=["setplot op1", "print i(vss) v(xdut.c2s)"])
    output = batch(deck, tmp_path, "op.sp")
    figures, _ = bench.op_figures(output, devices, VCM)

    # the loads to vcm carry only the output CM error, so all of vdd's and ibias's current leaves through vss
    assert figures["idd_ua"] == pytest.approx(bench.value(output, "i(vss)") * 1e6, rel=0.01)
    assert 300 < figures["idd_ua"] < 500

    # the divider's midpoint is the output CM
    assert figures["vocm_err_mv"] == pytest.approx((bench.value(output, "v(xdut.c2s)") - VCM) * 1e3, abs=0.05)

    # the total is the spectrum's density integrated over the band, in volts and not volts squared
    frequency, density = np.loadtxt(tmp_path / "noise.txt", skiprows=1, unpack=True)
    integral = math.sqrt(np.trapezoid(density ** 2, frequency))
    assert figures["noise_uv"] == pytest.approx(integral * 1e6, rel=0.02)
    assert frequency[0] == pytest.approx(bench.NOISE_BAND[0]) and frequency[-1] == pytest.approx(bench.NOISE_BAND[1])


def test_the_worst_margin_is_a_tail_whose_vds_is_its_drain_node(netlist, tmp_path):
    path, header = netlist
    devices = bench.transistors(bench.subcircuit(path.read_text())[1])
    deck = bench.op_deck(header, path, VDD, VCM, extra=["setplot op1", "print v(xdut.t2b)",
                                                         "print @m.xdut.xmtb.msky130_fd_pr__nfet_01v8[vdsat]"])
    output = batch(deck, tmp_path, "op.sp")
    figures, worst = bench.op_figures(output, devices, VCM)
    hand = bench.value(output, "v(xdut.t2b)") - bench.value(output, "@m.xdut.xmtb.msky130_fd_pr__nfet_01v8[vdsat]")
    assert worst == "xmtb"
    # the model card puts a few ohms of series resistance between the node and the device
    assert figures["sat_margin_mv"] == pytest.approx(hand * 1e3, abs=1.0)


def test_the_probe_loop_gain_equals_a_loop_broken_at_the_gates(netlist, tmp_path):
    """At 100 kHz the input pair's gates draw nothing, so a loop cut there and driven through a DC-closing inductor
    returns the loop gain outright."""
    path, header = netlist
    table = design.load()
    code = table.bank["typical_code"]
    frequency, t, gain = bench.loop_once(tmp_path / "probe", header, path, VDD, VCM, code, "dm", table)
    probe = bench.margins(frequency, t).gain_db

    text = path.read_text()
    deck = "\n".join([
        "* loop cut at the OTA's gates",
        f'.include "{header}"', text, *bench.supplies(VDD, VCM),
        "Vdrive_p inp vcm 0", "Vdrive_m inm vcm 0",
        f"Xdut gp gm outp outm vcm ibias vdd vss {bench.CELL}",
        "Vfb_p fbp outp 0", "Vfb_m fbm outm 0",
        "Lcut_p xp gp 1e9", "Lcut_m xm gm 1e9", "Ccut_p gp sp 1", "Ccut_m gm sm 1",
        "Vsignal_p sp vcm dc 0 ac 0.5", "Vsignal_m sm vcm dc 0 ac -0.5",
        *bench.integrator(table, code), *bench.start_nodes(text, VCM, ["outp", "outm", "xp", "xm"]),
        ".control", "set num_threads=1", "op", "ac lin 1 100k 100k",
        "let returned = -(v(xp)-v(xm))/(v(gp)-v(gm))", "let returned_db = db(returned)", "print returned_db",
        ".endc", ".end", ""])
    cut = bench.value(batch(deck, tmp_path / "cut", "cut.sp"), "returned_db")
    assert probe == pytest.approx(cut, abs=0.3)

    # the amplifier's gain in place times the divider's beta misses by about half a dB, well inside a factor of 2
    beta = 0.5
    assert probe == pytest.approx(bench.gain_at(frequency, gain, 100e3) + 20 * math.log10(beta), abs=1.0)


@pytest.mark.parametrize("probe", ["cm1", "cm2"])
def test_the_control_net_probe_equals_a_cut_at_the_load_gates(netlist, tmp_path, probe):
    """At 1 MHz the load gates' capacitance is small against what drives each control net, so cutting the net at the
    gates and driving them through a DC-closing inductor returns the common-mode loop gain outright."""
    path, header = netlist
    table = design.load()
    code = table.bank["typical_code"]
    frequency, t, _ = bench.loop_once(tmp_path / "probe", header, path, VDD, VCM, code, probe, table)
    at = 1e6
    probe_db = float(np.interp(math.log10(at), np.log10(frequency), 20 * np.log10(np.abs(t))))

    text = bench.probed(path.read_text(), bench.CONTROLS[probe])
    deck = "\n".join([
        f"* {probe} loop cut at the load gates",
        f'.include "{header}"', text, *bench.supplies(VDD, VCM),
        "Vdrive_p inp vcm 0", "Vdrive_m inm vcm 0",
        f"Xdut xp xm outp outm vcm ibias vdd vss control gates {bench.CELL}",
        "Vfb_p fbp outp 0", "Vfb_m fbm outm 0",
        "Lcut control gates 1e9", "Ccut gates signal 1", "Vsignal signal 0 dc 0 ac 1",
        *bench.integrator(table, code), *bench.start_nodes(text, VCM, ["outp", "outm", "xp", "xm"]),
        ".control", "set num_threads=1", "op", f"ac lin 1 {at:g} {at:g}",
        "let returned_db = db(-v(control)/v(gates))", "print returned_db",
        ".endc", ".end", ""])
    cut = bench.value(batch(deck, tmp_path / "cut", "cut.sp"), "returned_db")
    assert probe_db == pytest.approx(cut, abs=0.5)
