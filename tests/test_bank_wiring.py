"""Path resistances and plate couplings of the bank read off toy extractions."""

import pytest

from ustena.bank_wiring import WiringError, couplings, main, path_resistances, plate_couplings

MIM = "sky130_fd_pr__cap_mim_m3_1 l=2 w=2"
NFET = "sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35"

# one fixed unit, one bit-0 unit, bit 0's series and tie switches and a dummy
DEVICES = [
    f"X1 x__p1 a__p1 {MIM}",
    f"X2 t0__p1 a__p2 {MIM}",
    f"X3 x__p2 b0 t0__p2 vcm {NFET}",
    f"X4 vcm bn0 t0__p2 vcm {NFET}",
    f"X5 vss vss {MIM}",
]
RESISTORS = [
    "R1 a a__n1 10",
    "R2 a__n1 a__p1 20",
    "R3 a__n1 a__p2 20",
    "R4 x x__p2 5",
    "R5 x__p2 x__p1 40",
    "R6 x x__p1 0.09k",
    "R7 t0__p2 t0__p1 12",
    "R8 t0__p2 t0__p1 24",
]


def toy(resistors=RESISTORS, devices=DEVICES, cell="toy"):
    return "\n".join(["* toy bank", f".subckt {cell} a x vcm b0 bn0 vdd vss", *devices, *resistors, f".ends {cell}", ""])


def replaced(cards, old, new):
    return [new if card.split()[0] == old else card for card in cards]


# path resistances

def test_toy_bank_reads_its_hand_figures():
    ohms = path_resistances(toy(), "toy")
    assert list(ohms) == ["a_plates", "x_switches", "x_fixed", "bit0"]
    assert ohms["a_plates"] == pytest.approx(10 + 20 * 20 / 40, rel=1e-9)
    assert ohms["x_switches"] == pytest.approx(5 * 130 / 135, rel=1e-9)
    assert ohms["x_fixed"] == pytest.approx(90 * 45 / 135, rel=1e-9)
    assert ohms["bit0"] == pytest.approx(12 * 24 / 36, rel=1e-9)


def test_an_unbalanced_bridge_reads_its_nodal_figure():
    # a-m 10, m-p 20, a-n 20, n-p 10, m-n 10: by symmetry Vn = Va - Vm, KCL at m gives Vm = 4 Va / 7, so the
    # current from a is Va / 14
    bridge = ["R1 a a__m 10", "R2 a__m a__p 20", "R3 a a__n 20", "R4 a__n a__p 10", "R5 a__m a__n 10"]
    devices = replaced(replaced(DEVICES, "X1", f"X1 x__p1 a__p {MIM}"), "X2", f"X2 t0__p1 a__p {MIM}")
    assert path_resistances(toy(bridge + RESISTORS[3:], devices), "toy")["a_plates"] == pytest.approx(14, rel=1e-9)


@pytest.mark.parametrize("reverse_cards", [False, True], ids=["cards-in-order", "cards-reversed"])
@pytest.mark.parametrize("reverse_nodes", [False, True], ids=["nodes-in-order", "nodes-reversed"])
def test_two_unequal_paths_to_the_plates_read_in_parallel(reverse_cards, reverse_nodes):
    paths = ["R7 t0__s t0__p1 10", "R8 t0__s t0__p3 30"]
    if reverse_nodes:
        paths = [" ".join([name, second, first, value]) for name, first, second, value in map(str.split, paths)]
    if reverse_cards:
        paths = paths[::-1]
    devices = replaced(DEVICES, "X3", f"X3 x__p2 b0 t0__s vcm {NFET}") + [f"X6 t0__p3 a__p2 {MIM}"]
    assert path_resistances(toy(RESISTORS[:6] + paths, devices), "toy")["bit0"] == pytest.approx(7.5, rel=1e-9)


def test_a_series_switch_with_source_and_drain_swapped_reads_the_same():
    devices = replaced(DEVICES, "X3", f"X3 t0__p2 b0 x__p2 vcm {NFET}")
    assert path_resistances(toy(RESISTORS, devices), "toy") == pytest.approx(path_resistances(toy(), "toy"), rel=1e-12)


def test_ends_that_no_resistor_joins_fail():
    apart = replaced(RESISTORS, "R1", "R1 a a__n0 10")
    with pytest.raises(WiringError, match="does not connect"):
        path_resistances(toy(apart), "toy")


def test_a_plate_that_no_resistor_reaches_fails():
    with pytest.raises(WiringError, match="no resistor reaches a__p9"):
        path_resistances(toy(devices=DEVICES + [f"X6 t0__p1 a__p9 {MIM}"]), "toy")


def test_a_netlist_without_resistors_fails():
    with pytest.raises(WiringError, match="no resistor reaches"):
        path_resistances(toy(resistors=[]), "toy")


def test_a_bank_without_fixed_units_fails():
    with pytest.raises(WiringError, match="x to the fixed units' top plates: .* holds no terminal"):
        path_resistances(toy(devices=DEVICES[1:]), "toy")


def test_a_bit_without_units_fails():
    with pytest.raises(WiringError, match="bit 0's switch to its plates: .* holds no terminal"):
        path_resistances(toy(devices=replaced(DEVICES, "X2", f"X2 x__p1 a__p2 {MIM}")), "toy")


def test_a_series_switch_off_its_bit_fails():
    with pytest.raises(WiringError, match="not t0 to x"):
        path_resistances(toy(devices=replaced(DEVICES, "X3", f"X3 x__p2 b0 t1__p2 vcm {NFET}")), "toy")


def test_a_resistor_between_two_nets_fails():
    with pytest.raises(WiringError, match="joins net a to net x"):
        path_resistances(toy(RESISTORS + ["R9 a__p1 x__p1 1"]), "toy")


@pytest.mark.parametrize("card", [
    "R9 a__p1 a__p2 ten", "R9 a__p1 a__p2", "R9 a__p1 a__p2 10 20", "R9 a__p1 a__p1 10",
    "R9 a__p1 a__p2 0", "R9 a__p1 a__p2 -5", "R9 a__p1 a__p2 1e999", "R9 a__p1 a__p2 nan", "R9 a__p1 a__p2 inf",
], ids=["word", "no-value", "extra-word", "one-node", "zero", "negative", "overflow", "nan", "inf"])
def test_a_garbled_resistor_card_fails(card):
    with pytest.raises(WiringError):
        path_resistances(toy(RESISTORS + [card]), "toy")


def test_a_tiny_resistor_with_a_suffix_is_read():
    ohms = path_resistances(toy(RESISTORS + ["R9 a__p1 a__p2 1n"]), "toy")
    assert ohms["a_plates"] == pytest.approx(20, rel=1e-9)


def test_a_missing_cell_fails():
    with pytest.raises(WiringError, match="no subcircuit bank_rc"):
        path_resistances(toy(), "bank_rc")


def test_a_cell_without_ends_fails():
    with pytest.raises(WiringError, match="has no .ends"):
        path_resistances(toy().replace(".ends toy", ""), "toy")


# couplings

CAPACITORS = ["C1 t0 x 1f", "C2 x t0 2e-15", "C3 t1 t0 0.5f", "C4 t1 0 3f", "C5 t1 untied_substrate 1f", "C6 t1 x 4f",
              "Rsubstrate untied_substrate 0 1m"]


def test_couplings_sum_capacitors_given_in_both_orders_of_names():
    between = couplings(toy(CAPACITORS), "toy")
    assert between == pytest.approx({("t0", "x"): 3e-15, ("t0", "t1"): 0.5e-15, ("0", "t1"): 3e-15,
                                     ("t1", "untied_substrate"): 1e-15, ("t1", "x"): 4e-15}, rel=1e-12, abs=0)


def test_plate_couplings_add_the_plate_to_x_and_to_the_other_plates():
    plates = plate_couplings(couplings(toy(CAPACITORS), "toy"), 2)
    farads = {bit: (plate.to_x, *plate.to_plates.values(), plate.total) for bit, plate in plates.items()}
    assert [list(plate.to_plates) for plate in plates.values()] == [[1], [0]]
    assert farads[0] == pytest.approx((3e-15, 0.5e-15, 3.5e-15), rel=1e-12, abs=0)
    assert farads[1] == pytest.approx((4e-15, 0.5e-15, 4.5e-15), rel=1e-12, abs=0)


def test_plate_couplings_of_a_plate_the_netlist_lacks_fail():
    with pytest.raises(WiringError, match="name no t2"):
        plate_couplings(couplings(toy(CAPACITORS), "toy"), 3)


@pytest.mark.parametrize("card", ["C9 t0 x one", "C9 t0 x", "C9 t0 x 1f 2", "C9 t0 t0 1f", "C9 t0 x 0", "C9 t0 x -1f"],
                         ids=["word", "no-value", "extra-word", "one-node", "zero", "negative"])
def test_a_garbled_capacitor_card_fails(card):
    with pytest.raises(WiringError):
        couplings(toy(CAPACITORS + [card]), "toy")


def test_couplings_of_a_missing_cell_or_of_no_capacitor_fail():
    with pytest.raises(WiringError, match="no subcircuit bank"):
        couplings(toy(CAPACITORS), "bank")
    with pytest.raises(WiringError, match="holds no capacitor"):
        couplings(toy(), "toy")


# command line

def test_the_command_prints_every_figure(tmp_path, capsys):
    (tmp_path / "rc.spice").write_text(toy(cell="bank_rc"))
    (tmp_path / "c.spice").write_text(toy(CAPACITORS, cell="bank"))
    assert main([str(tmp_path / "rc.spice"), "--couplings", str(tmp_path / "c.spice")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "a_plates_ohm = 20.00", "x_switches_ohm = 4.815", "x_fixed_ohm = 30.00", "bit0_path_ohm = 8.000",
        "t0_x_ff = 3.000", "t0_coupling_ff = 3.000"]


def test_the_command_on_a_missing_file_exits_1(tmp_path, capsys):
    assert main([str(tmp_path / "nofile.spice")]) == 1
    assert "can't read" in capsys.readouterr().err


def test_the_command_on_a_garbled_couplings_netlist_exits_1(tmp_path, capsys):
    (tmp_path / "rc.spice").write_text(toy(cell="bank_rc"))
    (tmp_path / "c.spice").write_text(toy(CAPACITORS + ["C9 t0 x one"], cell="c_only"))
    assert main([str(tmp_path / "rc.spice"), "--couplings", str(tmp_path / "c.spice"), "--c-cell", "c_only"]) == 1
    assert "not a number" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [[], ["rc.spice", "--ohms"], ["rc.spice", "--c-cell", "bank"]],
                         ids=["no-netlist", "unknown-option", "c-cell-alone"])
def test_a_usage_error_exits_2(argv):
    with pytest.raises(SystemExit) as stop:
        main(argv)
    assert stop.value.code == 2
