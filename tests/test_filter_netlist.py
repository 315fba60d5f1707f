"""The filter's netlist from the committed schematics against the design table, and edits of it that must be caught."""

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ustena import design, filter_netlist
from ustena.filter_netlist import NetlistError, differences
from ustena.filter_schematic import BANK_PORTS, dummy_units

ROOT = Path(__file__).resolve().parent.parent
BANKS = [f"XC{number}_{side}" for number in (1, 2, 3) for side in ("P", "M")]
OWN_NAME = "each bank port other than a and x belongs on the net of its own name"


@pytest.fixture(scope="module")
def table():
    return design.load()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """xschem's netlist of the committed schematics, made as make filter makes it, with an empty HOME as in CI."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH, and the filter's netlist can't be made without it")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    variables = dict(os.environ, HOME=str(home))
    variables.pop("DISPLAY", None)
    out = tmp_path_factory.mktemp("build")
    result = subprocess.run(["make", "-s", "filter", f"OUT={out}"], cwd=ROOT, env=variables,
                            capture_output=True, text=True, timeout=300)
    log = out / "filter" / "xschem.log"
    assert result.returncode == 0, result.stdout + result.stderr + (log.read_text() if log.exists() else "")
    return out / "filter" / "filter.spice"


@pytest.fixture
def text(built):
    return built.read_text()


def card(text, name):
    lines = [line for line in text.splitlines() if line.split(" ", 1)[0] == name]
    assert len(lines) == 1, name
    return lines[0]


def rewired(text, name, pin, net):
    """The text with the instance's pin-th net (from 0) moved to net."""
    words = card(text, name).split(" ")
    words[pin + 1] = net
    return text.replace(card(text, name), " ".join(words))


def dropped(text, name):
    """The text without one segment, its two neighbours joined on the joint it leaves."""
    _, kept, gone = card(text, name).split(" ")[:3]
    text = text.replace(card(text, name) + "\n", "")
    return re.sub(rf"(?<![\w\[]){re.escape(gone)}(?!\w)", kept, text)


def split(text, name):
    """The text with one segment made two, in series through a new joint."""
    words = card(text, name).split(" ")
    joint = f"{name.lower()}_extra"
    first = [name, words[1], joint, *words[3:]]
    second = [f"{name}X", joint, words[2], *words[3:]]
    return text.replace(card(text, name), " ".join(first) + "\n" + " ".join(second))


def bank_nets(text, name):
    """{port: net} of a bank instance, read in the order of BANK_PORTS."""
    words = card(text, name).split(" ")
    assert len(words) == len(BANK_PORTS) + 2 and words[-1] == "bank", name
    return dict(zip(BANK_PORTS, words[1:-1]))


def bank_rewired(text, name, changes, left_out=()):
    """The text with the bank instance's ports moved to other nets ({port: net}) and the ports left_out dropped."""
    nets = dict(bank_nets(text, name), **changes)
    words = [name, *(nets[port] for port in BANK_PORTS if port not in left_out), "bank"]
    return text.replace(card(text, name), " ".join(words))


def bank_ports_line(ports):
    return ".subckt bank " + " ".join(ports)


def bank_ports_changed(text, ports):
    """The text with the bank's .subckt listing ports in place of BANK_PORTS, and every bank instance listing the
    nets of those ports (a port not in BANK_PORTS on the net of its own name)."""
    assert text.count(bank_ports_line(BANK_PORTS) + "\n") == 1
    text = text.replace(bank_ports_line(BANK_PORTS) + "\n", bank_ports_line(ports) + "\n")
    for name in BANKS:
        nets = bank_nets(text, name)
        text = text.replace(card(text, name), " ".join([name, *(nets.get(port, port) for port in ports), "bank"]))
    return text


def with_banks(table, name, banks):
    rows = tuple(dict(row, banks=banks) if row["name"] == name else row for row in table.capacitors)
    return dataclasses.replace(table, capacitors=rows)


def second_banks(text):
    for side in ("P", "M"):
        first = card(text, f"XC1_{side}")
        text = text.replace(first, first + "\n" + first.replace(f"XC1_{side} ", f"XC1_{side}_2 ", 1))
    return text


def test_built_netlist_agrees_with_the_design_table(built, table):
    assert differences(built.read_text(), table) == []
    filter_netlist.check(built, table)


def test_command_passes_the_built_netlist_and_refuses_an_edited_one(built, tmp_path, capsys):
    filter_netlist.main([str(built)])
    assert "agrees" in capsys.readouterr().out
    path = tmp_path / "filter.spice"
    path.write_text(dropped(built.read_text(), "XRQ_M[4]"))
    with pytest.raises(SystemExit, match="rq m side"):
        filter_netlist.main([str(path)])


def test_segment_removed_names_the_resistor_and_side(text, table):
    found = differences(dropped(text, "XR1IN_P[7]"), table)
    assert found == ["r1in p side: 15 segments from inp to x1_p, the table has 16"]


def test_segment_added_names_the_resistor_and_side(text, table):
    found = differences(split(text, "XRQ_M[3]"), table)
    assert found == ["rq m side: 21 segments from bp_m to x2_m, the table has 20"]


def test_crossed_resistor_wired_straight_is_caught(text, table):
    text = rewired(rewired(text, "XRA_P[0]", 0, "x2_p"), "XRA_M[0]", 0, "x2_m")
    found = differences(text, table)
    assert "ra p side: 0 strings from lp_p to x2_m, the table has one of 7 segments" in found
    assert "ra m side: 0 strings from lp_m to x2_p, the table has one of 7 segments" in found
    assert any(line.startswith("14 res_xhigh_po segments in no resistor") for line in found)


def test_straight_resistor_wired_crossed_is_caught(text, table):
    text = rewired(rewired(text, "XRB_P[0]", 0, "x3_m"), "XRB_M[0]", 0, "x3_p")
    found = differences(text, table)
    assert "rb p side: 0 strings from bp_p to x3_p, the table has one of 7 segments" in found
    assert "rb m side: 0 strings from bp_m to x3_m, the table has one of 7 segments" in found


def test_joint_tapped_by_another_device_breaks_the_string(text, table):
    found = differences(rewired(text, "XC2_P", 0, "rq_p_j5"), table)
    assert "rq p side: 0 strings from bp_p to x2_p, the table has one of 20 segments" in found
    assert "c2 p side: 0 banks from bp_p to x2_p, the table has 1" in found


def test_bank_unit_removed_from_bit_3_is_caught(text, table):
    found = differences(text.replace(card(text, "XC3[5]") + "\n", ""), table)
    assert found == ["bank: 7 bit 3 units between t3 and a, the table has 8"]


def test_fixed_unit_added_is_caught(text, table):
    count = table.bank["fixed_units"]
    fixed = card(text, f"XCF[{count - 1}]")
    found = differences(text.replace(fixed, fixed + "\n" + fixed.replace(f"XCF[{count - 1}]", f"XCF[{count}]")), table)
    assert found == [f"bank: {count + 1} fixed units between x and a, the table has {count}"]


def test_dummy_unit_removed_is_caught(text, table):
    wanted = dummy_units(table.bank)
    found = differences(text.replace(card(text, "XCD[0]") + "\n", ""), table)
    assert found == [f"bank: {wanted - 1} dummy units between vss and vss, the table has {wanted}"]


def test_dummy_unit_on_a_bit_plate_is_caught(text, table):
    found = differences(rewired(text, "XCD[0]", 0, "t2"), table)
    assert "bank: MiM units in no place of the table: XCD[0] (t2 vss)" in found


def test_unit_with_its_plates_swapped_is_caught(text, table):
    found = differences(rewired(rewired(text, "XC4[9]", 0, "a"), "XC4[9]", 1, "t4"), table)
    assert "bank: MiM units in no place of the table: XC4[9] (a t4)" in found


@pytest.mark.parametrize("name, expected", [("XC2[1]", "bank: XC2[1] has L=3, the table has 2"),
                                            ("XRX_M[12]", "rx m side: XRX_M[12] has L=3, the table has 0.8")])
def test_unit_of_the_wrong_length_is_caught(text, table, name, expected):
    found = differences(text.replace(card(text, name), re.sub(r" L=\S+", " L=3", card(text, name))), table)
    assert found == [expected]


def test_table_with_two_banks_refuses_a_netlist_with_one(text, table):
    found = differences(text, with_banks(table, "c1", 2))
    assert found == ["c1 p side: 1 bank from v1_p to x1_p, the table has 2",
                     "c1 m side: 1 bank from v1_m to x1_m, the table has 2"]


def test_second_bank_agrees_only_with_a_table_of_two(text, table):
    text = second_banks(text)
    assert differences(text, with_banks(table, "c1", 2)) == []
    assert "c1 p side: 2 banks from v1_p to x1_p, the table has 1" in differences(text, table)


def test_built_banks_have_every_port_on_its_own_net(text):
    assert bank_ports_line(BANK_PORTS) + "\n" in text
    for name in BANKS:
        nets = bank_nets(text, name)
        assert {port: net for port, net in nets.items() if port not in ("a", "x")} == {
            port: port for port in BANK_PORTS if port not in ("a", "x")}


@pytest.mark.parametrize("name", ["XC1_P", "XC3_M"])
def test_bank_with_b1_and_b2_swapped_is_caught(text, table, name):
    found = differences(bank_rewired(text, name, {"b1": "b2", "b2": "b1"}), table)
    assert found == [f"{name} has b1 on b2, b2 on b1, but {OWN_NAME}"]


@pytest.mark.parametrize("port, wrong", [("bn2", "bn3"), ("bn4", "b4"), ("bn0", "vcm"), ("vcm", "bn0")])
def test_bank_port_on_the_wrong_net_is_caught(text, table, port, wrong):
    found = differences(bank_rewired(text, "XC2_M", {port: wrong}), table)
    assert found == [f"XC2_M has {port} on {wrong}, but {OWN_NAME}"]


@pytest.mark.parametrize("port", ["a", "vcm", "b3", "bn4"])
def test_bank_instance_with_a_port_missing_raises(text, table, port):
    with pytest.raises(NetlistError, match=rf"XC2_P has {len(BANK_PORTS) - 1} nets, the bank has {len(BANK_PORTS)} "):
        differences(bank_rewired(text, "XC2_P", {}, left_out=[port]), table)


def test_bank_instance_with_a_net_too_many_raises(text, table):
    with pytest.raises(NetlistError, match=rf"XC1_M has {len(BANK_PORTS) + 1} nets, the bank has {len(BANK_PORTS)} "):
        differences(bank_rewired(text, "XC1_M", {"b4": "b4 vcm"}), table)


def ports_line(ports):
    return f"bank: the .subckt's ports are {' '.join(ports)}, the schematic's are {' '.join(BANK_PORTS)}"


def test_bank_subcircuit_ports_out_of_order_are_caught(text, table):
    # the instances follow the .subckt, so both lists name b1 and b2 in the other order
    ports = list(BANK_PORTS)
    first, second = ports.index("b1"), ports.index("b2")
    ports[first], ports[second] = ports[second], ports[first]
    assert differences(bank_ports_changed(text, ports), table) == [ports_line(ports)]


@pytest.mark.parametrize("ports", [[port for port in BANK_PORTS if port != "bn4"], [*BANK_PORTS, "extra"],
                                   [*BANK_PORTS[1:], BANK_PORTS[0]]])
def test_bank_subcircuit_with_other_ports_is_caught(text, table, ports):
    assert differences(bank_ports_changed(text, ports), table) == [ports_line(ports)]


def test_bank_subcircuit_ports_changed_alone_are_caught(text, table):
    ports = [port for port in BANK_PORTS if port != "vcm"]
    with pytest.raises(NetlistError, match=rf"XC1_P has {len(BANK_PORTS)} nets, the bank has {len(ports)} "):
        differences(text.replace(bank_ports_line(BANK_PORTS) + "\n", bank_ports_line(ports) + "\n"), table)


def test_amplifier_with_its_inputs_swapped_is_caught(text, table):
    text = rewired(rewired(text, "XOTA3", 0, "x3_p"), "XOTA3", 1, "x3_m")
    found = differences(text, table)
    assert found[0].startswith("ota3: 0 amplifiers with inm on x3_p, inp on x3_m")
    assert found[-1] == "amplifiers in no row of the table: XOTA3"


def test_amplifier_pins_follow_the_ota_port_order(text, table):
    found = differences(text.replace(".subckt ota inp inm ", ".subckt ota inm inp ", 1), table)
    assert [line.split(":")[0] for line in found] == ["ota1", "ota2", "ota3", "ota4", "amplifiers in no row of the table"]


def test_missing_netlist_raises(tmp_path, table):
    with pytest.raises(NetlistError, match="can't read the netlist"):
        filter_netlist.check(tmp_path / "filter.spice", table)


def test_netlist_without_the_bank_raises(tmp_path, text, table):
    path = tmp_path / "filter.spice"
    path.write_text(re.sub(r"(?ms)^\.subckt bank .*?^\.ends\n", "", text))
    with pytest.raises(NetlistError, match=r"no \.subckt bank"):
        filter_netlist.check(path, table)


@pytest.mark.parametrize("name, garbled", [("XMS0", lambda line: line.replace("0.29' as=", "0.29 as=", 1)),
                                           ("XRIN_P[3]", lambda line: line.split(" ")[0] + " rin_p_j6"),
                                           ("XC2_M", lambda line: line.replace(" vcm ", " W= vcm ", 1))])
def test_garbled_card_raises(tmp_path, text, table, name, garbled):
    path = tmp_path / "filter.spice"
    path.write_text(text.replace(card(text, name), garbled(card(text, name))))
    with pytest.raises(NetlistError, match=f"can't read the card of {re.escape(name)}[: ]"):
        filter_netlist.check(path, table)
