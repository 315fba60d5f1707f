"""The bank's switch sizing study: its device figures against a second simulation, its arithmetic against hand
figures on toy banks, and its refusals of a missing or garbled input."""

import importlib.util
import math
import os
from pathlib import Path

import pytest

from ustena import bank_wiring, cards
from ustena.bench import value
from ustena.spice import batch

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bank_sizing", ROOT / "benches" / "bank_sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

OMEGA = 102.69e6
MODEL = "sky130_fd_pr__nfet_01v8_lvt"
FINGER = 2.0


def device(ron_w=10e3, on=2e-15, off=0.5e-15, strip=0.4e-15, finger=FINGER):
    return sizing.Device(finger, ron_w, on, on, off, off, strip)


# the device figures at ss_cold against a second simulation of the same device

def second_simulation(folder):
    """(Ron W, on drain side per um, off drain side per um, one strip per um) of a 2 um finger at ss, 1.62 V, -40 C:
    Ron from a DC sweep of two drain voltages, the capacitances from the current of a slow ramp in a transient."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    half = f"ad={0.145 * FINGER:g} pd={FINGER + 0.29:g}"
    sides = f"w={FINGER:g} l=0.35 nf=1 as={0.145 * FINGER:g} ps={FINGER + 0.29:g}"
    ramp = "pwl(0 0.9 10n 0.9 30n 0.904)"
    deck = ["* one finger at ss, 1.62 V, -40 C", f'.lib "{library}" ss', ".temp -40",
            "Vbody body 0 0.9", "Vgate gate 0 1.62", "Voff off 0 0",
            "Vd d 0 0.9", "Vs s 0 0.9", f"Xron d gate s body {MODEL} {sides} {half}",
            f"Von_d on_d 0 {ramp}", f"Von_s on_s 0 {ramp}", f"Xon on_d gate on_s body {MODEL} {sides} {half}",
            f"Voff_d off_d 0 {ramp}", "Voff_s off_s 0 0.9", f"Xoff off_d off off_s body {MODEL} {sides} {half}",
            f"Vstrip_d strip_d 0 {ramp}", "Vstrip_s strip_s 0 0.9",
            f"Xstrip strip_d off strip_s body {MODEL} {sides} ad={0.29 * FINGER:g} pd={2 * (FINGER + 0.29):g}",
            ".control", "set num_threads=1",
            "dc vd 0.899 0.901 0.002",
            "let ron_w = 0.002 / (i(vd)[0] - i(vd)[1]) * 2",
            "print ron_w",
            "option reltol=1e-5",
            "tran 0.05n 30n",
            *(f"meas tran {name} avg i(v{name}_d) from=15n to=25n" for name in ("on", "off", "strip")),
            # 4 mV over 20 ns is 2e5 V/s on each ramped side
            "let on_drain = -on / 2e5 / 2", "let off_drain = -off / 2e5 / 2",
            "let strip_um = 2 * (off - strip) / 2e5 / 2",
            "print on_drain off_drain strip_um", ".endc", ".end", ""]
    output = batch("\n".join(deck), folder, "hand.sp")
    return tuple(value(output, name) for name in ("ron_w", "on_drain", "off_drain", "strip_um"))


@pytest.fixture(scope="module")
def ss_cold(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ss_cold")
    shape = (MODEL, 0.35, FINGER)
    found = sizing.measure(folder / "study", ["ss_cold"], {"series switch": shape}, OMEGA)["ss_cold"][shape]
    return found, second_simulation(folder / "hand")


def test_ron_and_floor_agree_with_a_second_simulation(ss_cold):
    found, (ron_w, on_drain, _, _) = ss_cold
    assert found.ron_w == pytest.approx(ron_w, rel=0.005, abs=0)
    assert sizing.floor(found, OMEGA) == pytest.approx(OMEGA * ron_w * on_drain, rel=0.01, abs=0)

    # 10.8 kOhm um and 1.9 fF/um on a side at ss_cold, so the floor is near 2.1 mrad
    assert 1.5e-3 < sizing.floor(found, OMEGA) < 3e-3


def test_off_side_and_strip_agree_with_a_second_simulation(ss_cold):
    found, (_, _, off_drain, strip) = ss_cold
    assert found.off_drain == pytest.approx(off_drain, rel=0.01, abs=0)
    assert found.strip == pytest.approx(strip, rel=0.02, abs=0)


def test_a_narrower_finger_has_a_higher_ron_w(tmp_path):
    shapes = {"series switch": (MODEL, 0.35, 2.0), "tie": (MODEL, 0.35, 1.0)}
    found = sizing.measure(tmp_path, ["ss_cold"], shapes, OMEGA)["ss_cold"]
    assert found[shapes["tie"]].ron_w > 1.15 * found[shapes["series switch"]].ron_w


# a switch's sides

def test_an_even_switch_takes_a_whole_strip_more_on_its_source():
    switch = device()
    drain, source = switch.sides(4, on=True)
    assert drain == pytest.approx(4 * FINGER * 2e-15, rel=1e-12, abs=0)
    assert source == pytest.approx(4 * FINGER * 2e-15 + FINGER * 0.4e-15, rel=1e-12, abs=0)


def test_an_odd_switch_takes_half_a_strip_more_on_each_side():
    drain, source = device().sides(3, on=False)
    assert drain == pytest.approx(3 * FINGER * 0.5e-15 + FINGER * 0.2e-15, rel=1e-12, abs=0)
    assert source == pytest.approx(drain, rel=1e-12, abs=0)


# ties

@pytest.mark.parametrize("factor, fingers", [(0.999, 4), (1.001, 5)], ids=["just-inside", "just-past"])
def test_a_tie_just_inside_or_just_past_1_mrad(factor, fingers):
    farad = 20e-15
    # four fingers read exactly factor times 1 mrad
    ron_w = factor * 1e-3 * 4 * FINGER / (OMEGA * farad)
    assert sizing.tie_fingers(farad, device(ron_w), OMEGA) == fingers


def test_a_tie_that_no_width_holds_fails():
    with pytest.raises(sizing.SizingError, match="no tie"):
        sizing.tie_fingers(1e-12, device(1e9), OMEGA, most=10)


# the bank angle

def test_bank_angle_of_a_series_resistance_is_positive_and_the_small_angle_figure():
    ohm, farad, shunt, fixed = 1e3, 100e-15, 20e-15, 120e-15
    hand = OMEGA * ohm * farad * (farad + shunt) / (fixed + farad)
    angle = sizing.bank_angle(OMEGA, fixed, [(ohm, farad, shunt)])
    assert angle > 0
    assert angle == pytest.approx(hand, rel=2e-3, abs=0)


def test_bank_angle_of_two_unequal_bits_in_both_orders():
    branches = [(2e3, 10e-15, 5e-15), (500.0, 40e-15, 10e-15)]
    hand = OMEGA * (2e3 * 10e-15 * 15e-15 + 500.0 * 40e-15 * 50e-15) / 170e-15
    assert sizing.bank_angle(OMEGA, 120e-15, branches) == pytest.approx(hand, rel=2e-3, abs=0)
    assert sizing.bank_angle(OMEGA, 120e-15, branches[::-1]) == pytest.approx(hand, rel=2e-3, abs=0)


def test_a_bank_that_is_not_capacitive_fails():
    with pytest.raises(sizing.SizingError, match="not capacitive"):
        sizing.bank_angle(OMEGA, 0.0, [])


# one case of a toy bank by hand

TOY = {("a", "x"): 1e-15, ("vcm", "x"): 10e-15, ("t0", "x"): 3e-15, ("t1", "x"): 4e-15, ("t0", "t1"): 2e-15,
       ("t0", "vcm"): 5e-15, ("b0", "x"): 1e-15, ("b0", "t0"): 0.5e-15, ("b1", "x"): 2e-15, ("a", "t0"): 1e-15,
       ("a", "t1"): 1e-15}
DRAWN = {"series": {0: 2.0, 1: 4.0}, "tie": {0: 2.0, 1: 2.0}, "tie_fingers": {2.0}}


def test_toy_bank_at_code_1_reads_its_hand_figures():
    bank = sizing.Bank(TOY, DRAWN, {0: 1, 1: 1}, fixed_units=2, bits=2)
    found = sizing.case(bank, 4, 1, "ss_cold", {"switch": device(), "tie": device()}, 10e-15, OMEGA, 500e6)

    # bit 0 on at 4 um (2 fingers, gate couplings doubled), bit 1 off at 8 um (4 fingers); a series switch's drain
    # is on x and its source, with the outer strips, on the plate
    plate = 8.8e-15 + 1.4e-15 + (2e-15 + 5e-15 + 0.5e-15) + 0.5e-15
    x_farad = (10 + 4 + 1 + 2) * 1e-15 + 1e-15 + 8e-15 + plate + 2e-15 + 4e-15
    assert found.x_farad == pytest.approx(x_farad, rel=1e-12, abs=0)
    assert found.beta == pytest.approx(30e-15 / (30e-15 + x_farad), rel=1e-12, abs=0)
    hand = sizing.bank_angle(OMEGA, 20e-15, [(2500.0, 10e-15, plate)])
    assert found.angle == pytest.approx(hand, rel=1e-12, abs=0)
    assert found.excess == pytest.approx(OMEGA / (found.beta * 2 * math.pi * 500e6), rel=1e-12, abs=0)
    assert found.total == pytest.approx(found.angle + found.excess, rel=1e-12, abs=0)


def test_a_width_of_part_of_a_finger_fails():
    with pytest.raises(sizing.SizingError, match="whole number"):
        sizing.series_fingers(3, FINGER, 0)


# the choice of width

def cases(width, cold):
    """ss_hot at 24 / width + width mrad, least between 4 and 8 um; ss_cold at cold = (a, b), a / width + b width."""
    return [sizing.Case("ss_cold", 6, 0.0, 0.5, cold[0] * 1e-3 / width, cold[1] * 1e-3 * width),
            sizing.Case("ss_hot", 6, 0.0, 0.5, 24e-3 / width, 1e-3 * width)]


@pytest.mark.parametrize("order", [(2, 4, 8, 16), (16, 8, 4, 2)], ids=["narrow-first", "wide-first"])
@pytest.mark.parametrize("cold, chosen", [((24, 0.5), 4), ((48, 0.25), 8)], ids=["hot-worse", "cold-worse-at-4"])
def test_the_least_worst_total_between_two_widths_in_either_order(order, cold, chosen):
    # hot-worse: 10 and 11 mrad at 4 and 8 um; cold-worse-at-4: ss_cold's 13 mrad at 4 um is the worst there,
    # so 8 um (11 mrad at ss_hot) wins
    table = {width: cases(width, cold) for width in order}
    assert sizing.choose(table) == chosen


def test_a_choice_among_no_widths_fails():
    with pytest.raises(sizing.SizingError, match="no candidate"):
        sizing.choose({})


# the inputs

NETLIST = """* bank
.subckt bank a x vcm b0 b1 bn0 bn1 vdd vss
X1 x b0 t0 vcm sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X2 t1 b1 x vcm sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X3 x b1 t1 vcm sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X4 vcm bn0 t0 vcm sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X5 vcm bn1 t1 vcm sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X6 x a sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 a x 1e-15
Cw1 t0 x 3f
Cw2 t1 x 4e-15
Cw3 t0 t1 2e-15
.ends bank
"""


def test_a_toy_netlist_is_read(tmp_path):
    path = tmp_path / "bank.spice"
    path.write_text(NETLIST)
    wiring, drawn = sizing.read_netlist(path, 2)
    assert wiring[("t0", "x")] == pytest.approx(3e-15, rel=1e-12, abs=0)
    assert drawn["series"] == {0: 2.0, 1: 4.0}
    assert drawn["tie"] == {0: 1.0, 1: 1.0}
    assert drawn["tie_fingers"] == {1.0}


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(bank_wiring.WiringError, match="can't read"):
        sizing.read_netlist(tmp_path / "none.spice", 2)


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 t0 x 3f", "Cw1 t0 x 3q", "not a number"),
    ("Cw1 t0 x 3f", "Cw1 t0 x", "must be"),
    ("Cw2 t1 x 4e-15\nCw3 t0 t1 2e-15", "Cw2 t2 x 4e-15", "name no t1"),
    ("X4 vcm bn0 t0 vcm sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35", "", "no tie switch for bit 0"),
    ("X4 vcm bn0 t0 vcm sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35", "X4 vcm bnx t0 vcm sky130_fd_pr__nfet_01v8_lvt w=1",
     "can't read the switch"),
    ("X1 x b0 t0 vcm sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35", "X1 x b0 t0 vcm sky130_fd_pr__nfet_01v8_lvt l=0.35",
     "can't read the switch"),
    (".subckt bank", ".subckt other", "no subcircuit bank"),
    ("Cw0 a x 1e-15", "Cw0 vss x 1e-15", "no capacitor on a"),
])
def test_a_garbled_netlist_fails(tmp_path, old, new, message):
    path = tmp_path / "bank.spice"
    path.write_text(NETLIST.replace(old, new))
    with pytest.raises((sizing.SizingError, bank_wiring.WiringError), match=message):
        sizing.read_netlist(path, 2)


def test_the_command_on_a_missing_netlist_exits_with_a_message(tmp_path):
    with pytest.raises(SystemExit, match="bank sizing: can't read"):
        sizing.main([str(tmp_path / "none.spice")])


README = """text

| Corner | tt | ss_cold | ff_cold |
|---|---|---|---|
| code | 13 | 6 | 24 |
| code with `--card-tc` | 13 | 4 | 19 |

more
"""


def test_the_codes_are_the_least_and_greatest_of_the_readme_table(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(README.replace("| 13 | 6 | 24 |", "| 24 | 13 | 6 |"))
    assert sizing.tuned_codes(path) == (6, 24)
    path.write_text(README)
    assert sizing.tuned_codes(path) == (6, 24)


@pytest.mark.parametrize("text", [README.replace("| 6 |", "| six |", 1), "no table\n", README + README],
                         ids=["garbled", "missing", "twice"])
def test_a_readme_without_one_readable_code_table_fails(tmp_path, text):
    path = tmp_path / "README.md"
    path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.tuned_codes(path)


def test_a_code_without_the_otas_frequency_fails():
    slow = {corner: {"switch": device(), "tie": device()} for corner in sizing.SLOW}
    passives = {corner: cards.Passives("ss", "high", "high", 27.0) for corner in sizing.SLOW}
    table = {"bits": 2, "fixed_units": 2, "unit_w_um": 2.0, "unit_l_um": 2.0, "wiring_f": 1e-15}
    with pytest.raises(sizing.SizingError, match="code 7"):
        sizing.study((TOY, DRAWN), slow, passives, table, (6, 7), OMEGA)
