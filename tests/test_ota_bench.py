import importlib.util
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ota_bench", ROOT / "benches" / "ota.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NETLIST = """* two-stage toy
.subckt ota inp inm outp outm vcm ibias vdd vss
XM1 o1m inp t1 vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=8 nf=4 m=1
XM3 o1m cmc1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1.2
+ nf=1 m=1
XM18 outp cmc2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=21 nf=5 m=1
XM23 cmc2 cmc2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 m=1
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
XR1 outp c2s vss sky130_fd_pr__res_xhigh_po_0p35 L=30 mult=1 m=1
.ends
"""


def test_cards_are_read_with_their_continuations():
    ports, body = bench.subcircuit(NETLIST)
    assert ports == bench.PORTS
    devices = bench.transistors(body)
    assert [device[0] for device in devices] == ["xm1", "xm3", "xm18", "xm23", "xd1"]
    assert devices[1] == ("xm3", "pfet_01v8_lvt", "o1m", "cmc1", "vdd", "vdd")


def test_a_netlist_without_the_cell_or_its_end_fails():
    with pytest.raises(bench.BenchError, match="no subcircuit ota"):
        bench.subcircuit(NETLIST.replace(".subckt ota", ".subckt amp"))
    with pytest.raises(bench.BenchError, match="no .ends"):
        bench.subcircuit(NETLIST.replace(".ends", ""))


def test_a_mos_card_with_three_nets_fails():
    with pytest.raises(bench.BenchError, match="four nets"):
        bench.transistors(["XM1 o1m inp t1 sky130_fd_pr__nfet_01v8 L=1 W=1"])
    with pytest.raises(bench.BenchError, match="no kit MOS"):
        bench.transistors(["XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 L=30"])


def test_triode_loads_and_dummies_are_not_held_to_saturation():
    devices = bench.transistors(bench.subcircuit(NETLIST)[1])
    assert [device[0] for device in bench.saturated(devices)] == ["xm1", "xm18", "xm23"]


def test_the_probe_moves_only_the_load_gates_on_the_control_net():
    text = bench.probed(NETLIST, "cmc2")
    ports, body = bench.subcircuit(text)
    assert ports == bench.PORTS + ["cmc2", "cmc2_probe"]
    gates = {device[0]: device[3] for device in bench.transistors(body)}
    assert gates == {"xm1": "inp", "xm3": "cmc1", "xm18": "cmc2_probe", "xm23": "cmc2", "xd1": "vss"}
    with pytest.raises(bench.BenchError, match="no gate"):
        bench.probed(NETLIST, "cmc9")


def test_a_missing_or_garbled_printout_fails():
    assert bench.value("v(outp) = 9.0e-01\n", "v(outp)") == 0.9
    with pytest.raises(bench.BenchError, match="printed no"):
        bench.value("v(outm) = 0.9\n", "v(outp)")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.value("v(outp) = nine\n", "v(outp)")
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.value("v(outp) = nan\n", "v(outp)")


@pytest.mark.parametrize("first, second", [(0.049, 0.051), (0.051, 0.049)])
def test_the_saturation_margin_is_the_least_in_either_order(first, second):
    devices = bench.transistors(bench.subcircuit(NETLIST)[1])
    output = (f"i(vdd) = -4.0e-04\ni(vbias_sense) = -2.0e-05\nv(outp) = 0.91\nv(outm) = 0.91\n"
              f"xm1_margin = {first}\nxm18_margin = {second}\nxm23_margin = 0.3\ninoise_total = 8.0e-05\n")
    figures, worst = bench.op_figures(output, devices, 0.9)
    assert figures["sat_margin_mv"] == pytest.approx(49.0)
    assert worst == ("xm1" if first < second else "xm18")
    assert figures["idd_ua"] == pytest.approx(420.0)
    assert figures["vocm_err_mv"] == pytest.approx(10.0)
    assert figures["noise_uv"] == pytest.approx(80.0)


def test_an_operating_point_missing_a_device_fails():
    devices = bench.transistors(bench.subcircuit(NETLIST)[1])
    output = "i(vdd) = -4e-4\ni(vbias_sense) = -2e-5\nv(outp) = 0.9\nv(outm) = 0.9\nxm1_margin = 0.1\ninoise_total = 1e-4\n"
    with pytest.raises(bench.BenchError, match="xm18_margin"):
        bench.op_figures(output, devices, 0.9)


def test_the_gain_between_sweep_points_is_read_in_log_frequency():
    frequency = np.array([1e4, 1e6])
    gain = np.array([1000.0, 10.0])
    assert bench.gain_at(frequency, gain, 1e5) == pytest.approx(40.0)
    with pytest.raises(bench.BenchError, match="outside"):
        bench.gain_at(frequency, gain, 1e3)


def test_the_bench_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), str(ROOT / "benches" / "ota.py"), "op"],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_the_loop_bench_codes_are_the_readme_extremes():
    readme = (ROOT / "README.md").read_text()
    codes = [int(code) for code in re.search(r"(?m)^\| code \| (.*) \|$", readme).group(1).split(" | ")]
    assert (bench.LOW_CODE, bench.HIGH_CODE) == (min(codes), max(codes))


def test_an_extracted_diode_listed_with_its_drain_as_source_keeps_its_gate():
    # Magic may write a diode-connected unit with vdd first, so its drain on the net stands in the source's place
    extracted = NETLIST.replace("XM23 cmc2 cmc2 vdd vdd", "X23 vdd cmc2 cmc2 vdd")
    gates = {device[0]: device[3] for device in bench.transistors(bench.subcircuit(bench.probed(extracted, "cmc2"))[1])}
    assert gates["x23"] == "cmc2"
    assert gates["xm18"] == "cmc2_probe"
