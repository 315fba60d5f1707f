"""The filter benches' readers of ngspice's output and benches/filter.py's arguments, without running the filter."""

import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from ustena import design, filter_bench, synth
from ustena.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("filter_command", ROOT / "benches" / "filter.py")
command = importlib.util.module_from_spec(spec)
spec.loader.exec_module(command)


@pytest.fixture(scope="module")
def table():
    return design.load()


@pytest.fixture(scope="module")
def names(table):
    return [instance for instance, _, _ in filter_bench.banks(table)]


# op

OP = "i(vdd) = -4.2e-04\ni(vbias_sense) = -2.0e-05\nv(outp) = 9.05e-01\nv(outm) = 9.15e-01\n"


def test_supply_current_and_output_cm_from_the_printout():
    figures = filter_bench.op_figures(OP, 0.9)
    assert figures["idd_ma"] == pytest.approx(0.44, rel=1e-12)
    assert figures["vocm_err_mv"] == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("name", ["i(vdd)", "i(vbias_sense)", "v(outp)", "v(outm)"])
def test_op_printout_missing_a_value_fails(name):
    output = "".join(line + "\n" for line in OP.splitlines() if not line.startswith(name + " "))
    with pytest.raises(BenchError, match="printed no"):
        filter_bench.op_figures(output, 0.9)


@pytest.mark.parametrize("garbled, message", [("9.15e-01x", "not a number"), ("nan", "not finite")])
def test_op_printout_with_a_garbled_value_fails(garbled, message):
    with pytest.raises(BenchError, match=message):
        filter_bench.op_figures(OP.replace("9.15e-01", garbled), 0.9)


# ac

@pytest.fixture(scope="module")
def listing(tmp_path_factory):
    """A folder whose ac.txt is H(s) over the bench's sweep, as wrdata writes it."""
    folder = tmp_path_factory.mktemp("ac")
    frequency = np.logspace(5, 8, 301)
    values = synth.TARGET.response(frequency)
    rows = [f"{hertz:.12e} {value.real:.12e} {value.imag:.12e}" for hertz, value in zip(frequency, values)]
    (folder / "ac.txt").write_text("\n".join([" frequency out out", *rows, ""]))
    return folder


def printout(table, code, phases=()):
    """The lines ngspice prints: the code, then every bank's and bit's phase error, 1 mrad unless phases
    {(instance, bit): rad} says otherwise."""
    phases = dict(phases)
    lines = [f"code = {code}"]
    for instance, _, _ in filter_bench.banks(table):
        for bit in range(table.bank["bits"]):
            lines.append(f"phase_{instance}_{bit} = {phases.get((instance, bit), 1e-3):.6e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("code, bits", [(22, [1, 2, 4]), (5, [0, 2])])
def test_bits_on_are_those_of_the_code(listing, table, code, bits):
    figures = filter_bench.ac_figures(printout(table, code), listing, table)
    assert figures["code"] == code
    assert sorted(key for key in figures if key.startswith("bit")) == [f"bit{bit}_phase_mrad" for bit in bits]


def test_six_banks_are_read(names):
    assert len(names) == 6 == len(set(names))


def test_listing_figures_are_those_of_h(listing, table):
    figures = filter_bench.ac_figures(printout(table, 22), listing, table)
    assert figures["f3db_err_pct"] == pytest.approx(0, abs=0.05)
    assert figures["hs_err_db"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0, 5), (5, 0)])
def test_each_bit_takes_its_worst_bank_in_either_order(listing, table, names, first, second):
    phases = {(names[first], 1): 3.0e-3, (names[second], 1): 2.0e-3,
              (names[second], 2): 4.0e-3, (names[first], 2): 2.5e-3}
    figures = filter_bench.ac_figures(printout(table, 22, phases), listing, table)
    assert figures["bit1_phase_mrad"] == pytest.approx(3.0)
    assert figures["bit2_phase_mrad"] == pytest.approx(4.0)
    assert figures["bit4_phase_mrad"] == pytest.approx(1.0)


@pytest.mark.parametrize("single, spread", [(1, 4), (4, 1)])
def test_bank_error_is_the_largest_sum_not_the_largest_bit(listing, table, names, single, spread):
    # one bank has the largest bit (5 + 1 + 1 = 7 mrad), another the largest sum (3 + 3 + 3 = 9 mrad)
    phases = {(names[single], 1): 5e-3, **{(names[spread], bit): 3e-3 for bit in (1, 2, 4)}}
    figures = filter_bench.ac_figures(printout(table, 22, phases), listing, table)
    assert figures["bank_phase_mrad"] == pytest.approx(9.0)
    assert figures["bit1_phase_mrad"] == pytest.approx(5.0)


def test_bits_that_are_off_add_nothing(listing, table, names):
    phases = {(names[2], bit): 0.1 for bit in (0, 3)}
    figures = filter_bench.ac_figures(printout(table, 22, phases), listing, table)
    assert figures["bank_phase_mrad"] == pytest.approx(3.0)
    assert "bit0_phase_mrad" not in figures and "bit3_phase_mrad" not in figures


@pytest.mark.parametrize("change", [
    lambda text: text + "code = 22\n",
    lambda text: text.replace("code = 22\n", ""),
    lambda text: text.replace("code = 22\n", "code = twenty-two\n"),
    lambda text: text.replace("code = 22\n", "code = 22.0\n"),
])
def test_other_than_one_code_line_fails(listing, table, change):
    with pytest.raises(BenchError, match="code lines"):
        filter_bench.ac_figures(change(printout(table, 22)), listing, table)


def test_missing_phase_of_a_bit_that_is_on_fails(listing, table, names):
    output = printout(table, 22).replace(f"phase_{names[3]}_4 = ", f"phase_{names[3]}_4_lost = ")
    with pytest.raises(BenchError, match=f"printed no phase_{names[3]}_4"):
        filter_bench.ac_figures(output, listing, table)


def test_missing_listing_fails(tmp_path, table):
    with pytest.raises(BenchError, match="can't read"):
        filter_bench.ac_figures(printout(table, 22), tmp_path, table)


def test_code_beyond_the_bank_fails(listing, table):
    with pytest.raises(BenchError):
        filter_bench.ac_figures(printout(table, 40), listing, table)


# the start values

START = """\
outm = 9.100000e-01
outp = 9.000000e-01
xdut.x1_p = 8.990000e-01
xdut.xota1.o1p = 1.010000e+00
vdd#branch = -4.400000e-04
i(vbias_sense) = -2.000000e-05
"""


def saved(tmp_path, text):
    path = tmp_path / "start.txt"
    path.write_text(text)
    return path


def test_start_values_are_the_node_voltages(tmp_path):
    assert filter_bench.start_values(saved(tmp_path, START)) == {
        "outm": 0.91, "outp": 0.9, "xdut.x1_p": 0.899, "xdut.xota1.o1p": 1.01}


def test_start_value_of_a_node_garbled_fails(tmp_path):
    with pytest.raises(BenchError, match="xdut.x1_p = 8.99e-01x"):
        filter_bench.start_values(saved(tmp_path, START.replace("8.990000e-01", "8.99e-01x")))


def test_start_listing_without_the_filter_fails(tmp_path):
    text = "".join(line + "\n" for line in START.splitlines() if not line.startswith("xdut."))
    with pytest.raises(BenchError, match="no node of the filter"):
        filter_bench.start_values(saved(tmp_path, text))


def test_missing_start_listing_fails(tmp_path):
    with pytest.raises(BenchError, match="can't read"):
        filter_bench.start_values(tmp_path / "start.txt")


def test_start_value_of_nan_fails(tmp_path):
    with pytest.raises(BenchError):
        filter_bench.start_values(saved(tmp_path, START.replace("8.990000e-01", "nan")))


def test_start_line_without_its_value_fails(tmp_path):
    with pytest.raises(BenchError):
        filter_bench.start_values(saved(tmp_path, START.replace("xdut.x1_p = 8.990000e-01", "xdut.x1_p =")))


# the segments

NETLIST = """\
* filter toy
.subckt ota inp inm outp outm vcm ibias vdd vss
XR1 outp c2s vss sky130_fd_pr__res_xhigh_po_0p35 L=30 mult=1 m=1
.ends
.subckt filter inp inm outp outm vcm b0 b1 b2 b3 b4 ibias vdd vss
XR1IN_P[0] r1in_p_j1 inp vss sky130_fd_pr__res_xhigh_po_0p35 L=0.8 mult=1 m=1
XR1IN_P[1] X1_P r1in_p_j1 vss
+ sky130_fd_pr__res_xhigh_po_0p35 L=0.8 mult=1 m=1
XOTA1 x1_m x1_p v1_p v1_m vcm ib1 vdd vss ota
XMBP1 ib1 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 m=1
.ends
XREPLICA rep_a rep_b vss sky130_fd_pr__res_xhigh_po_0p35 L=0.8 mult=1 m=1
"""


def test_segments_are_those_of_the_filter_with_their_ends():
    assert filter_bench.segments(NETLIST) == [("xr1in_p[0]", "r1in_p_j1", "inp"), ("xr1in_p[1]", "x1_p", "r1in_p_j1")]


def test_netlist_with_segments_only_outside_the_filter_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("XR1IN", "+")))
    with pytest.raises(BenchError, match="holds no sky130_fd_pr__res_xhigh_po_0p35"):
        filter_bench.segments(text)


# the bit sources

def test_bit_sources_drive_the_code():
    lines = filter_bench.bit_sources(1.62, 22, 5)
    assert {line.split()[1]: float(line.split()[-1]) for line in lines} == {
        "b0": 0.0, "b1": 1.62, "b2": 1.62, "b3": 0.0, "b4": 1.62}


# benches/filter.py

@pytest.fixture
def signoff(monkeypatch, tmp_path):
    """signoff's variables for a command bench, all but the load, none of them taken from the caller."""
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "models.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "filter.spice"), "SIGNOFF_VDD": "1.8", "SIGNOFF_VCM": "0.9"}


def exit_message(argv):
    with pytest.raises(SystemExit) as caught:
        command.main(argv)
    return str(caught.value.code)


def test_bench_without_its_environment_names_the_missing_variable(signoff):
    assert "SIGNOFF_DIR" in exit_message(["op"])


def test_bench_without_the_load_names_it(monkeypatch, signoff):
    for key, value in signoff.items():
        monkeypatch.setenv(key, value)
    assert "SIGNOFF_RLOAD is not set" in exit_message(["ac"])


def test_bench_with_a_garbled_load_fails(monkeypatch, signoff):
    for key, value in {**signoff, "SIGNOFF_RLOAD": "20k"}.items():
        monkeypatch.setenv(key, value)
    assert "SIGNOFF_RLOAD is '20k', not a number" in exit_message(["op"])


@pytest.mark.parametrize("rload", ["0", "-20000"])
def test_bench_with_a_load_that_is_not_positive_fails(monkeypatch, signoff, rload):
    for key, value in {**signoff, "SIGNOFF_RLOAD": rload}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setattr(filter_bench, "op", lambda *arguments: {"idd_ma": 1.0, "vocm_err_mv": 0.0})
    assert "SIGNOFF_RLOAD" in exit_message(["op"])


@pytest.mark.parametrize("argv", [[], ["tran"], ["op", "ac"], ["OP"]])
def test_bench_with_a_wrong_argument_prints_the_usage(argv):
    assert exit_message(argv) == "usage: benches/filter.py op|ac"


# the session's part at the chosen code

def final(table, levels=None, extra=""):
    """A made-up log: a retried step before the marker, then every stage node's level."""
    levels = levels or {}
    lines = ["Warning: singular matrix:  check nodes xdut.r1in_p_j7 and xdut.r1in_p_j4",
             "Error: 1.2e+171, 2 out of range for ^", "code = 11", filter_bench.FINAL, extra]
    lines += [f"v({name}) = {levels.get(name, 0.9)}" for name in filter_bench.stage_nodes(table)]
    return "\n".join(lines) + "\n"


def test_steps_retried_before_the_chosen_code_pass(table):
    assert filter_bench.FINAL in filter_bench.final_part(final(table), table, 0.9)


def test_a_retried_step_at_the_chosen_code_fails(table):
    with pytest.raises(BenchError, match="at the chosen code"):
        filter_bench.final_part(final(table, extra="Warning: singular matrix:  check node xdut.x1_p"), table, 0.9)


STEPPING = ("Note: Starting source stepping\nWarning: singular matrix:  check node xdut.rf_p_j2\n"
            "Warning: spfactor.c, 230, Pivot for step = 2575 not found\n")


def test_a_retried_step_of_a_completed_stepping_at_the_chosen_code_passes(table):
    # the ff_cold op at code 22 stepped its sources like this, and its stage nodes sat at 0.911 V
    text = final(table, extra=STEPPING + "Note: Source stepping completed")
    assert filter_bench.FINAL in filter_bench.final_part(text, table, 0.9)


def test_a_retried_step_of_a_stepping_that_never_completed_fails(table):
    with pytest.raises(BenchError, match="singular matrix"):
        filter_bench.final_part(final(table, extra=STEPPING), table, 0.9)


def test_an_error_inside_a_completed_stepping_still_fails(table):
    text = final(table, extra=STEPPING + "Error: simulation(s) aborted\nNote: Source stepping completed")
    with pytest.raises(BenchError, match="aborted"):
        filter_bench.final_part(text, table, 0.9)


def test_a_log_that_never_reaches_the_chosen_code_fails(table):
    with pytest.raises(BenchError, match="never reached"):
        filter_bench.final_part(final(table).replace(filter_bench.FINAL, "search aborted"), table, 0.9)


@pytest.mark.parametrize("level, fails", [(1.049, False), (1.051, True), (0.751, False), (0.749, True)])
def test_a_stage_node_just_past_0_15_v_from_vcm_fails(table, level, fails):
    text = final(table, {"xdut.lp_m": level})
    if fails:
        with pytest.raises(BenchError, match="xdut.lp_m"):
            filter_bench.final_part(text, table, 0.9)
    else:
        filter_bench.final_part(text, table, 0.9)


def test_a_missing_stage_node_fails(table):
    text = final(table).replace("v(xdut.bp_p) = 0.9\n", "")
    with pytest.raises(BenchError, match="bp_p"):
        filter_bench.final_part(text, table, 0.9)


def test_stage_nodes_are_every_amplifiers_inputs_and_outputs_on_both_sides(table):
    nodes = filter_bench.stage_nodes(table)
    assert len(nodes) == len(set(nodes)) == 16
    assert {"outp", "outm", "xdut.x1_p", "xdut.x1_m", "xdut.lp_p"} <= set(nodes)


def test_only_retried_steps_are_let_through():
    from ustena.spice import failures

    log = ("Warning: singular matrix:  check node a\nError: 1e+200, 2 out of range for ^\n"
           "op simulation(s) aborted\nError: no such vector v(x)\n")
    assert len(failures(log)) == 4
    assert failures(log, retried=False) == ["op simulation(s) aborted", "Error: no such vector v(x)"]
