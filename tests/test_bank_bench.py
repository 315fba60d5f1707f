"""The bank benches: their readers of ngspice's printout, benches/bank.py's arguments, and runs on toy banks and on
the schematic's bank."""

import importlib.util
import math
import os
import re
from pathlib import Path

import pytest
from spice import built

from ustena import bank_bench, cards, design, tune
from ustena.bench import BenchError, value
from ustena.spice import batch
from ustena.spice import cards as card_lines

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bank_command", ROOT / "benches" / "bank.py")
command = importlib.util.module_from_spec(spec)
spec.loader.exec_module(command)

BITS = 5
PORTS = "a x vcm b0 b1 b2 b3 b4 bn0 bn1 bn2 bn3 bn4 vdd vss"
UNIT = 10e-15
OMEGA = 102.69e6


@pytest.fixture(scope="module")
def table():
    return design.load()


# ports

def subckt(line, cell="bank"):
    return f"* toy\n.subckt {cell} {line}\nC1 x a 1f\n.ends\n"


def test_ports_are_read_in_order_with_their_continuations():
    text = ".subckt bank a x vcm b0 b1 b2 b3\n+ b4 bn0 bn1 bn2 bn3 bn4 vss vdd\nC1 x a 1f\n.ends\n"
    names = bank_bench.checked(bank_bench.ports(text, "bank"), BITS)
    assert names == PORTS.split()[:-2] + ["vss", "vdd"]


@pytest.mark.parametrize("line", [
    "a x vcm b0 b1 b2 b3 b4 bn0 bn1 bn2 bn3 bn4",
    "a x vcm b0 b1 b2 b3 b4 bn0 bn1 bn2 bn3 bn4 vdd",
    "a x vcm b0 b1 b2 b3 b4 bn0 bn1 bn2 bn3 bn4 vdd vss vsub",
    "a x vcm b0 b1 b2 b3 bn0 bn1 bn2 bn3 bn4 vdd vss",
    "a x vcm b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 vdd vss",
    "a x vcm b0 b1 b2 b3 b4 bn0 bn1 bn2 bn3 bn3 vdd vss",
    "a a vcm b0 b1 b2 b3 b4 bn0 bn1 bn2 bn3 bn4 vdd vss",
])
def test_any_other_set_of_ports_fails(line):
    with pytest.raises(BenchError, match="ports must be"):
        bank_bench.checked(bank_bench.ports(subckt(line), "bank"), BITS)


def test_netlist_without_the_cell_fails():
    with pytest.raises(BenchError, match="no subcircuit bank_rc"):
        bank_bench.ports(subckt(PORTS), "bank_rc")


def test_the_cell_is_found_by_its_own_name_only():
    text = subckt(PORTS, "bank_rc") + subckt("a x vcm", "bank")
    assert bank_bench.ports(text, "bank_rc") == PORTS.split()
    with pytest.raises(BenchError):
        bank_bench.checked(bank_bench.ports(text, "bank"), BITS)


# the gates

@pytest.mark.parametrize("code, on", [(22, {1, 2, 4}), (9, {0, 3})])
def test_gates_are_driven_as_the_tuner_drives_them(code, on):
    levels = bank_bench.gate_levels(1.62, code, BITS)
    assert levels == {**{f"b{bit}": 1.62 if bit in on else 0.0 for bit in range(BITS)},
                      **{f"bn{bit}": 0.0 if bit in on else 1.62 for bit in range(BITS)}}


# dnl readers

def capacitances(errors, fixed=14):
    """Capacitances whose step into each code in errors is off by that many LSB, the other steps taking up the sum,
    so that the mean step is one unit exactly."""
    rest = -sum(errors.values()) / (2 ** BITS - 1 - len(errors))
    values = [fixed * UNIT]
    for code in range(1, 2 ** BITS):
        values.append(values[-1] + (1 + errors.get(code, rest)) * UNIT)
    return values


def dnl_printout(values):
    return "".join(f"c_code{code} = {farads:.12e}\n" for code, farads in enumerate(values))


def test_dnl_figures_of_a_linear_bank():
    figures = bank_bench.dnl_figures(dnl_printout(capacitances({})), BITS)
    assert figures == pytest.approx({"dnl_lsb": 0.0, "c_code0_ff": 140.0, "lsb_ff": 10.0}, abs=1e-9)


@pytest.mark.parametrize("errors, worst", [({5: 0.3, 20: -0.4}, -0.4), ({5: -0.4, 20: 0.3}, -0.4),
                                           ({5: 0.4, 20: -0.3}, 0.4), ({5: -0.3, 20: 0.4}, 0.4)])
def test_dnl_is_the_larger_of_two_steps_with_its_sign_in_either_order(errors, worst):
    figures = bank_bench.dnl_figures(dnl_printout(capacitances(errors)), BITS)
    assert figures["dnl_lsb"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("error", [0.501, 0.499, -0.501, -0.499])
def test_dnl_near_half_an_lsb_reads_as_given(error):
    figures = bank_bench.dnl_figures(dnl_printout(capacitances({16: error})), BITS)
    assert figures["dnl_lsb"] == pytest.approx(error, abs=1e-9)
    assert figures["lsb_ff"] == pytest.approx(10.0, rel=1e-9)


def test_dnl_printout_missing_a_code_fails():
    output = dnl_printout(capacitances({})).replace("c_code17 = ", "c_code17_lost = ")
    with pytest.raises(BenchError, match="printed no c_code17"):
        bank_bench.dnl_figures(output, BITS)


@pytest.mark.parametrize("garbled, message", [("1.7e-13x", "not a number"), ("nan", "not finite"), ("", "printed no")])
def test_dnl_printout_with_a_garbled_value_fails(garbled, message):
    output = re.sub(r"(?m)^c_code9 = \S+$", f"c_code9 = {garbled}", dnl_printout(capacitances({})))
    with pytest.raises(BenchError, match=message):
        bank_bench.dnl_figures(output, BITS)


def test_bank_that_does_not_grow_fails():
    with pytest.raises(BenchError, match="does not increase"):
        bank_bench.dnl_figures(dnl_printout([140e-15] * 2 ** BITS), BITS)


# phase readers

X_LOAD = 60e-15
PLATE_LOAD = 1e-15
TOY_X = 30e-15


def phase_printout(code, errors, base=complex(-1e-10, 1.3e-5), minus=None):
    """The lines that the phase bench prints: the code, then for each sign of vcm against x the current at that code,
    at code 0 and with each bit alone, where bit k's branch is R + 1/(j w C) of 2**k units with w R C = errors[k]
    (minus[k] at the minus sign, errors[k] if minus is None); and with the plus sign the current out of x with x
    driven, which adds X_LOAD at code 0 and PLATE_LOAD a unit of every bit that is on."""
    lines = [f"code = {code}"]
    for sign, sign_errors in (("plus", errors), ("minus", minus or errors)):
        branches = {}
        for bit in range(BITS):
            farad = 2 ** bit * UNIT
            branches[bit] = 1 / (sign_errors[bit] / (OMEGA * farad) + 1 / (1j * OMEGA * farad))
        tuned = base + sum(branch for bit, branch in branches.items() if code >> bit & 1)
        lines += [f"y_tuned_{sign}_re = {tuned.real:.12e}", f"y_tuned_{sign}_im = {tuned.imag:.12e}",
                  f"y_code0_{sign}_re = {base.real:.12e}", f"y_code0_{sign}_im = {base.imag:.12e}"]
        if sign == "plus":
            plates = sum(2 ** bit * PLATE_LOAD for bit in range(BITS) if code >> bit & 1)
            lines += [f"yx_tuned_plus_im = {tuned.imag + OMEGA * (X_LOAD + plates):.12e}",
                      f"yx_code0_plus_im = {base.imag + OMEGA * X_LOAD:.12e}"]
        for bit in range(BITS):
            total = base + branches[bit]
            lines += [f"y_bit{bit}_{sign}_re = {total.real:.12e}", f"y_bit{bit}_{sign}_im = {total.imag:.12e}"]
    return "\n".join(lines) + "\n"


RISING = {0: 1e-3, 1: 2e-3, 2: 4e-3, 3: 8e-3, 4: 16e-3}
FALLING = {bit: RISING[BITS - 1 - bit] for bit in range(BITS)}


def test_each_bits_error_is_its_own_w_r_c():
    figures = bank_bench.phase_figures(phase_printout(22, RISING), BITS, OMEGA)
    for bit, error in RISING.items():
        assert figures[f"bit{bit}_phase_mrad"] == pytest.approx(error * 1e3, rel=1e-9)
    assert set(figures) == {"code", "bank_phase_mrad", "bank_angle_mrad", "cbank_ff", "cx_ff", "cplates_ff",
                            "bank_phase_plus_mrad", "bank_phase_minus_mrad", "bank_angle_plus_mrad",
                            "bank_angle_minus_mrad", *(f"bit{bit}_phase_mrad" for bit in range(BITS))}


@pytest.mark.parametrize("errors, code, total", [(RISING, 5, 5.0), (RISING, 10, 10.0),
                                                 (FALLING, 5, 20.0), (FALLING, 10, 10.0)])
def test_bank_error_sums_only_the_bits_that_are_on(errors, code, total):
    figures = bank_bench.phase_figures(phase_printout(code, errors), BITS, OMEGA)
    assert figures["code"] == code
    assert figures["bank_phase_mrad"] == pytest.approx(total, rel=1e-9)


# bits 3 and 4 on (code 24) summing just past and just inside the row's 10 mrad, on either side
@pytest.mark.parametrize("bit3, bit4", [(4e-3, 6.01e-3), (4e-3, 5.99e-3), (-4e-3, -6.01e-3), (-4e-3, -5.99e-3)])
def test_bank_error_near_the_limit_reads_as_given(bit3, bit4):
    errors = {**RISING, 3: bit3, 4: bit4}
    figures = bank_bench.phase_figures(phase_printout(24, errors), BITS, OMEGA)
    assert figures["bank_phase_mrad"] == pytest.approx((bit3 + bit4) * 1e3, rel=1e-9)


def test_bank_angle_by_hand_at_code_5():
    # code 0 a bare 12-unit capacitor, then bits 0 and 2 on: Y = jwC0 + sum of the bits' R + 1/(jwC)
    base = 1j * OMEGA * 12 * UNIT
    figures = bank_bench.phase_figures(phase_printout(5, RISING, base), BITS, OMEGA)
    branches = [1 / (RISING[bit] / (OMEGA * 2 ** bit * UNIT) + 1 / (1j * OMEGA * 2 ** bit * UNIT)) for bit in (0, 2)]
    total = base + sum(branches)
    assert figures["bank_angle_mrad"] == pytest.approx(total.real / total.imag * 1e3, rel=1e-9)
    # each bit's lag counts by its share of the bank, so the whole bank lags less than the bits' sum
    assert 0 < figures["bank_angle_mrad"] < figures["bank_phase_mrad"]


def test_bank_angle_reads_a_lead_at_code_0_as_negative():
    base = complex(-2e-7, 1.5e-5)
    figures = bank_bench.phase_figures(phase_printout(0, RISING, base), BITS, OMEGA)
    assert figures["bank_angle_mrad"] == pytest.approx(-2e-7 / 1.5e-5 * 1e3, rel=1e-9)


# the larger error on the heavier bit weighs more: bits 0 and 2 (1 and 4 units), bits 1 and 3 (2 and 8 units)
@pytest.mark.parametrize("code, larger", [(5, "falling"), (10, "rising")])
def test_bank_angle_of_unequal_bits_in_both_orders(code, larger):
    angles = {name: bank_bench.phase_figures(phase_printout(code, errors), BITS, OMEGA)["bank_angle_mrad"]
              for name, errors in (("rising", RISING), ("falling", FALLING))}
    smaller = "rising" if larger == "falling" else "falling"
    assert angles[larger] > angles[smaller] > 0


@pytest.mark.parametrize("errors, code, total", [(RISING, 5, 5e-3), (RISING, 10, 10e-3),
                                                 (FALLING, 5, 20e-3), (FALLING, 10, 10e-3), (RISING, 0, 0.0)])
def test_bank_phase_of_two_codes_of_unequal_bits(errors, code, total):
    assert bank_bench.bank_phase(errors, code) == pytest.approx(total, rel=1e-12)


@pytest.mark.parametrize("name", ["y_code0_plus_re", "y_code0_minus_im", "y_bit3_plus_re", "y_bit0_minus_im",
                                  "y_tuned_plus_re", "y_tuned_minus_im", "yx_tuned_plus_im", "yx_code0_plus_im"])
def test_phase_printout_missing_a_value_fails(name):
    output = phase_printout(22, RISING).replace(f"{name} = ", f"{name}_lost = ")
    with pytest.raises(BenchError, match=f"printed no {name}"):
        bank_bench.phase_figures(output, BITS, OMEGA)


@pytest.mark.parametrize("garbled, message", [("1.3e-05x", "not a number"), ("inf", "not finite")])
def test_phase_printout_with_a_garbled_value_fails(garbled, message):
    output = re.sub(r"(?m)^y_bit2_plus_im = \S+$", f"y_bit2_plus_im = {garbled}", phase_printout(22, RISING))
    with pytest.raises(BenchError, match=message):
        bank_bench.phase_figures(output, BITS, OMEGA)


@pytest.mark.parametrize("change", [
    lambda text: text + "code = 22\n",
    lambda text: text.replace("code = 22\n", ""),
    lambda text: text.replace("code = 22\n", "code = twenty-two\n"),
    lambda text: text.replace("code = 22\n", "code = 22.0\n"),
    lambda text: text.replace("code = 22\n", "code = 32\n"),
])
def test_other_than_one_code_in_the_bank_fails(change):
    with pytest.raises(BenchError, match="code"):
        bank_bench.phase_figures(change(phase_printout(22, RISING)), BITS, OMEGA)


def test_a_bit_that_adds_no_current_fails():
    output = phase_printout(22, RISING)
    base = {name: value(output, f"y_code0_minus_{name}") for name in ("re", "im")}
    for name, number in base.items():
        output = re.sub(rf"(?m)^y_bit1_minus_{name} = \S+$", f"y_bit1_minus_{name} = {number:.12e}", output)
    with pytest.raises(BenchError, match="bit 1 adds no current"):
        bank_bench.phase_figures(output, BITS, OMEGA)


@pytest.mark.parametrize("code", [5, 24])
def test_x_and_the_plates_on_read_as_given(code):
    figures = bank_bench.phase_figures(phase_printout(code, RISING), BITS, OMEGA)
    on_units = sum(2 ** bit for bit in range(BITS) if code >> bit & 1)
    assert figures["cx_ff"] == pytest.approx(X_LOAD * 1e15, rel=1e-9)
    assert figures["cplates_ff"] == pytest.approx(on_units * PLATE_LOAD * 1e15, rel=1e-6)


@pytest.mark.parametrize("name", ["code0_plus", "tuned_plus"])
def test_x_with_nothing_beside_the_bank_fails(name):
    output = phase_printout(24, RISING)
    bank = value(output, f"y_{name}_im")
    output = re.sub(rf"(?m)^yx_{name}_im = \S+$", f"yx_{name}_im = {bank:.12e}", output)
    with pytest.raises(BenchError, match=f"x holds no capacitance beside the bank's at {name}"):
        bank_bench.phase_figures(output, BITS, OMEGA)


# the worse of the two signs of vcm against x, given in both orders

HALVED = {bit: error / 2 for bit, error in RISING.items()}
NEGATED = {bit: -error for bit, error in RISING.items()}


@pytest.mark.parametrize("plus, minus", [(RISING, HALVED), (HALVED, RISING)])
def test_the_worse_sign_is_judged_in_either_order(plus, minus):
    figures = bank_bench.phase_figures(phase_printout(24, plus, minus=minus), BITS, OMEGA)
    assert figures["bank_phase_mrad"] == pytest.approx(24.0, rel=1e-9)
    assert figures["bank_phase_plus_mrad"] == pytest.approx(sum(plus[bit] for bit in (3, 4)) * 1e3, rel=1e-9)
    assert figures["bank_phase_minus_mrad"] == pytest.approx(sum(minus[bit] for bit in (3, 4)) * 1e3, rel=1e-9)
    assert figures["bit4_phase_mrad"] == pytest.approx(16.0, rel=1e-9)
    assert figures["bank_angle_mrad"] == max(figures["bank_angle_plus_mrad"], figures["bank_angle_minus_mrad"])


def test_the_worse_sign_is_the_one_farther_from_zero_when_negative():
    figures = bank_bench.phase_figures(phase_printout(24, HALVED, minus=NEGATED), BITS, OMEGA)
    assert figures["bank_phase_mrad"] == pytest.approx(-24.0, rel=1e-9)
    assert figures["bank_angle_mrad"] == figures["bank_angle_minus_mrad"] < 0


def test_a_branch_that_is_not_capacitive_fails():
    output = re.sub(r"(?m)^y_bit4_plus_im = \S+$", "y_bit4_plus_im = 1.0e-06", phase_printout(22, RISING))
    with pytest.raises(BenchError, match="bit 4's branch is not capacitive"):
        bank_bench.phase_figures(output, BITS, OMEGA)


# benches/bank.py

@pytest.fixture
def signoff(monkeypatch, tmp_path):
    """signoff's variables for a command bench, none of them taken from the caller."""
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "models.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "bank.spice"), "SIGNOFF_VDD": "1.8", "SIGNOFF_VCM": "0.9"}


def exit_message(argv):
    with pytest.raises(SystemExit) as caught:
        command.main(argv)
    return str(caught.value.code)


@pytest.mark.parametrize("argv", [[], ["dnl"], ["phase"], ["bank"], ["ac", "bank"], ["dnl", "bank", "bank_rc"],
                                  ["DNL", "bank"], ["dnl", "bank x"]])
def test_bench_with_wrong_arguments_prints_the_usage(argv):
    assert exit_message(argv) == command.USAGE


def test_bench_without_its_environment_names_the_missing_variable(signoff):
    assert "SIGNOFF_DIR" in exit_message(["dnl", "bank"])


def test_bench_on_a_netlist_with_other_ports_fails(monkeypatch, signoff, tmp_path):
    for key, number in signoff.items():
        monkeypatch.setenv(key, number)
    (tmp_path / "bank.spice").write_text(subckt(PORTS.replace(" vdd vss", "")))
    message = exit_message(["phase", "bank"])
    assert message.startswith("bank phase bench:") and "ports must be" in message


def test_bench_without_the_netlist_fails(monkeypatch, signoff):
    for key, number in signoff.items():
        monkeypatch.setenv(key, number)
    assert exit_message(["dnl", "bank"]).startswith("bank dnl bench:")


# toy banks of ideal parts, in the R+C extraction's form

def toy(cell="bank_rc", ron=800.0, wiring=(50.0, 20.0), large_bit=None, parallel=None, plate=0.0):
    """A bank of 10 fF units whose switches are ideal (1 ohm or 1 Tohm) behind a resistor, ron / 2**k in all, with
    TOY_X on x to vss.

    With wiring (top, lead) ohms, each bit's top plate and its lead to x are split into pieces t<k>__1 and x__<k>
    joined by resistors, as in an R+C extraction. large_bit makes one unit of that bit 10 % larger, parallel puts a
    resistor of that many ohms (either sign) from a to x, and plate farads a unit hang from each switch's plate side.
    """
    lines = [f".subckt {cell} {PORTS}",
             *(f"CF{number} x a {UNIT:g}" for number in range(14)),
             f"Cxload x vss {TOY_X:g}"]
    if parallel is not None:
        lines.append(f"Rparallel a x {parallel:g}")
    for bit in range(BITS):
        top, lead = (f"t{bit}__1", f"x__{bit}") if wiring else (f"t{bit}", "x")
        lines += [f"C{bit}_{number} {top} a {UNIT * (1.1 if bit == large_bit and number == 0 else 1):g}"
                  for number in range(2 ** bit)]
        if wiring:
            lines += [f"Rtop{bit} {top} t{bit} {wiring[0] / 2 ** bit:g}", f"Rlead{bit} {lead} x {wiring[1]:g}"]
        if plate:
            lines.append(f"Cplate{bit} t{bit} vss {plate * 2 ** bit:g}")
        lines += [f"Rswitch{bit} t{bit} s{bit} {ron / 2 ** bit - 1:g}",
                  f"Bseries{bit} s{bit} {lead} i = v(s{bit}, {lead}) * (v(b{bit}) > 0.5 ? 1 : 1e-12)",
                  f"Btie{bit} t{bit} vcm i = v(t{bit}, vcm) * (v(bn{bit}) > 0.5 ? 1 : 1e-12)"]
    lines += ["CD1 vss vss 10f", "Rwell vdd vss 1meg", ".ends"]
    return "\n".join(lines) + "\n"


def toy_branch(bit, ron=800.0, wiring=(50.0, 20.0)):
    """(ohms, farads) of bit's path in the toy bank."""
    top, lead = wiring or (0.0, 0.0)
    return (ron + top) / 2 ** bit + lead, 2 ** bit * UNIT


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The filter's netlist from the committed schematics and a model header of the typical corner."""
    return built(tmp_path_factory.mktemp("filter"), "filter")


def test_toy_phase_is_w_r_c_of_the_whole_path(schematic, table, tmp_path):
    _, header = schematic
    netlist = tmp_path / "toy.spice"
    netlist.write_text(toy())
    figures = bank_bench.phase(tmp_path, header, netlist, 1.8, 0.9, "bank_rc")

    omega = table.response["wp2_rad_s"]
    errors = {}
    for bit in range(BITS):
        ohms, farads = toy_branch(bit)
        errors[bit] = omega * ohms * farads
        assert figures[f"bit{bit}_phase_mrad"] == pytest.approx(errors[bit] * 1e3, rel=1e-6)
    code = int(figures["code"])
    assert figures["bank_phase_mrad"] == pytest.approx(bank_bench.bank_phase(errors, code) * 1e3, rel=1e-6)


def test_toy_phase_without_the_wiring_is_the_switch_alone(schematic, table, tmp_path):
    _, header = schematic
    netlist = tmp_path / "toy.spice"
    netlist.write_text(toy("bank", wiring=None))
    figures = bank_bench.phase(tmp_path, header, netlist, 1.8, 0.9, "bank")
    ohms, farads = toy_branch(3, wiring=None)
    assert ohms == 100
    assert figures["bit3_phase_mrad"] == pytest.approx(table.response["wp2_rad_s"] * ohms * farads * 1e3, rel=1e-6)


def toy_bank(code, omega, parallel=None):
    """The toy bank's admittance from a to x at code, by hand: the fixed units, each bit on as R + 1/(j w C), and the
    parallel resistor."""
    total = 1j * omega * 14 * UNIT + (1 / parallel if parallel else 0)
    for bit in range(BITS):
        if code >> bit & 1:
            ohms, farads = toy_branch(bit)
            total += 1 / (ohms + 1 / (1j * omega * farads))
    return total


@pytest.mark.parametrize("parallel", [None, 2e6, -2e6])
def test_toy_bank_angle_is_its_series_and_parallel_parts(schematic, table, tmp_path, parallel):
    _, header = schematic
    netlist = tmp_path / "toy.spice"
    netlist.write_text(toy(parallel=parallel))
    figures = bank_bench.phase(tmp_path, header, netlist, 1.8, 0.9, "bank_rc")
    omega = table.response["wp2_rad_s"]
    code = int(figures["code"])
    assert 6 <= code <= 24
    total = toy_bank(code, omega, parallel)
    assert figures["bank_angle_mrad"] == pytest.approx(total.real / total.imag * 1e3, rel=1e-6)
    assert figures["cbank_ff"] == pytest.approx(total.imag / omega * 1e15, rel=1e-6)
    # 2 Mohm is 1 / (w x 2 Mohm x C) = 19 mrad at this bank, leading when negative
    if parallel:
        series = toy_bank(code, omega)
        assert (figures["bank_angle_mrad"] - series.real / series.imag * 1e3) * parallel > 0


def test_toy_x_and_plates_are_their_capacitors(schematic, table, tmp_path):
    _, header = schematic
    netlist = tmp_path / "toy.spice"
    netlist.write_text(toy(plate=2e-15))
    figures = bank_bench.phase(tmp_path, header, netlist, 1.8, 0.9, "bank_rc")
    code = int(figures["code"])
    on_units = sum(2 ** bit for bit in range(BITS) if code >> bit & 1)
    assert figures["cx_ff"] == pytest.approx(TOY_X * 1e15, rel=1e-3)
    assert figures["cplates_ff"] == pytest.approx(on_units * 2.0, rel=1e-3)


@pytest.mark.parametrize("bit, worst", [(0, 0.9 * 31 / 31.1 - 1), (4, 1.1 * 31 / 31.1 - 1)])
def test_toy_dnl_with_one_large_unit(schematic, tmp_path, bit, worst):
    """Bit 0's large unit makes each step that turns bit 0 off short; bit 4's makes the step into code 16 long."""
    _, header = schematic
    netlist = tmp_path / "toy.spice"
    netlist.write_text(toy(large_bit=bit))
    figures = bank_bench.dnl(tmp_path, header, netlist, 1.8, 0.9, "bank_rc")
    assert figures["c_code0_ff"] == pytest.approx(140.0, rel=1e-6)
    assert figures["lsb_ff"] == pytest.approx(10.0 * 31.1 / 31, rel=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(worst, abs=1e-6)


# the schematic's bank at tt

def switch_ohms(netlist, bit, vdd, vcm, header, folder):
    """The on resistance of bit's series switch, V/I at 1 uA from an operating point of its own card."""
    card = next(line for line in card_lines(netlist.read_text()) if line.lower().startswith(f"xms{bit} "))
    # XMSk top gate x body model parameters...
    device = card.split()[5:]
    deck = ["* the series switch alone, on, 1 uA through it",
            f'.include "{header}"',
            f"Vcm vcm 0 {vcm:g}",
            f"Vgate gate 0 {vdd:g}",
            "Itest vcm drain dc 1u",
            " ".join(["Xswitch drain gate vcm vcm", *device]),
            ".control", "set num_threads=1", "op", "let ron = (v(drain) - v(vcm)) / 1u", "print ron", ".endc",
            ".end", ""]
    return value(batch("\n".join(deck), folder, "ron.sp"), "ron")


@pytest.fixture(scope="module")
def schematic_phase(schematic, tmp_path_factory):
    netlist, header = schematic
    folder = tmp_path_factory.mktemp("phase")
    return bank_bench.phase(folder, header, netlist, 1.8, 0.9, "bank"), folder


def test_schematic_bank_capacitance_at_code_12_is_the_unit_count(schematic, table, tmp_path):
    netlist, header = schematic
    figures = bank_bench.dnl(tmp_path, header, netlist, 1.8, 0.9, "bank")
    code12 = value((tmp_path / "ngspice.log").read_text(), "c_code12")

    unit = cards.mim_farad(table.bank["unit_w_um"], table.bank["unit_l_um"])
    assert code12 == pytest.approx((table.bank["fixed_units"] + 12) * unit, rel=0.15, abs=0)
    assert abs(figures["dnl_lsb"]) < 0.1


def test_schematic_bank_code_is_the_replica_search_alone(schematic_phase, table, tmp_path):
    figures, _ = schematic_phase
    alone = tune.run(tune.deck(table, tune.header(cards.Passives())), tmp_path)
    assert figures["code"] == alone


# a listed miss: the switch's own channel and junction capacitance on t3 carries current past it, so the bit's
# branch reads about w Ron (C + Ct), 63 % above w Ron C at tt; the bound test below holds the figure instead
@pytest.mark.xfail(reason="the switch's capacitance on the top plate adds to C; see the bound test", strict=False)
def test_schematic_bank_bit3_phase_is_omega_ron_c(schematic, schematic_phase, table, tmp_path):
    netlist, header = schematic
    figures, _ = schematic_phase

    # by hand: w Ron C of bit 3's switch and its 8 units
    ron = switch_ohms(netlist, 3, 1.8, 0.9, header, tmp_path)
    farad = 8 * cards.mim_farad(table.bank["unit_w_um"], table.bank["unit_l_um"])
    hand = table.response["wp2_rad_s"] * ron * farad
    assert figures["bit3_phase_mrad"] == pytest.approx(hand * 1e3, rel=0.10)


def top_plate_farads(netlist, bit, vdd, vcm, header, folder, hertz):
    """The capacitance at bit's top plate to AC ground with its series switch on and its tie off, the larger of
    those at 1 uV either way across the switch, which sets the kit's 40/60 split of the channel charge."""
    found = []
    for offset in (1e-6, -1e-6):
        deck = ["* the top plate's switches alone, series switch on and tie off",
                f'.include "{header}"',
                f"Vcm vcm 0 {vcm:g}",
                f"Vgate gate 0 {vdd:g}",
                "Vtie tie 0 0",
                f"Vdrive top vcm dc {offset:g} ac 1"]
        for name, gate in ((f"xms{bit}", "gate"), (f"xmt{bit}", "tie")):
            card = next(line for line in card_lines(netlist.read_text()) if line.lower().startswith(name + " "))
            deck.append(" ".join([f"X{name[1:]}", "top", gate, "vcm", "vcm", *card.split()[5:]]))
        deck += [".control", "set num_threads=1", f"ac lin 1 {hertz:.9g} {hertz:.9g}",
                 f"let ct = -imag(i(vdrive)) / (2 * pi * {hertz:.9g})", "print ct", ".endc", ".end", ""]
        found.append(value(batch("\n".join(deck), folder, "top.sp"), "ct"))
    return max(found)


def test_schematic_bank_bit3_phase_lies_between_omega_ron_c_and_omega_ron_c_plus_ct(schematic, schematic_phase, table,
                                                                                       tmp_path):
    netlist, header = schematic
    figures, _ = schematic_phase
    omega = table.response["wp2_rad_s"]
    ron = switch_ohms(netlist, 3, 1.8, 0.9, header, tmp_path)
    farad = 8 * cards.mim_farad(table.bank["unit_w_um"], table.bank["unit_l_um"])
    top = top_plate_farads(netlist, 3, 1.8, 0.9, header, tmp_path, omega / (2 * math.pi))

    # the switch's channel and junctions on t3 take current past it, by as much as Ct / C more
    assert 0.2 < top / farad < 1.0
    assert omega * ron * farad * 1e3 < figures["bit3_phase_mrad"] < omega * ron * (farad + top) * 1e3
