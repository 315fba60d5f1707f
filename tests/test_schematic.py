"""The OTA's schematic: drawn from its device table, netlisted by xschem into exactly the table's devices."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ustena import schematic
from ustena.spice import cards

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "xschem" / "ota.sym"
PORTS = ["inp", "inm", "outp", "outm", "vcm", "ibias", "vdd", "vss"]

# terminals in the order the kit's symbols netlist them; the resistor's M comes before its P
NETLIST_ORDER = {"mos": ("d", "g", "s", "b"), "resistor": ("m", "p", "b"), "mim": ("c0", "c1")}
SIZE_PARAMETERS = {"w": "W", "l": "L", "nf": "nf"}

# a missing xschem must fail these tests, never skip them
needs_xschem = pytest.mark.usefixtures("xschem")


@pytest.fixture(scope="module")
def xschem():
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH, and the OTA's netlist can't be made without it")


@pytest.fixture(scope="module")
def home(tmp_path_factory):
    """An empty HOME with only .xschem, as CI has it."""
    path = tmp_path_factory.mktemp("home")
    (path / ".xschem").mkdir()
    return path


def environment(home):
    variables = dict(os.environ, HOME=str(home))
    variables.pop("DISPLAY", None)
    return variables


@pytest.fixture(scope="module")
def table():
    return schematic.load()


def subcircuit(text):
    """(name, ports, {instance: (nets, model, parameters)}) of the one .subckt in a SPICE text."""
    lines = cards(text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    assert len(heads) == 1, f"{len(heads)} .subckt lines"
    head = lines[heads[0]].split()

    devices = {}
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        if not line.strip() or line.startswith("*"):
            continue
        name, rest = line.split(None, 1)
        assert name not in devices, f"{name} is netlisted twice"
        parameters = dict(re.findall(r"(\w+)=('[^']*'|\S+)", rest))
        words = re.sub(r"\w+=('[^']*'|\S+)", " ", rest).split()
        devices[name] = (words[:-1], words[-1], parameters)
    else:
        pytest.fail(".subckt has no .ends")
    return head[1], head[2:], devices


@pytest.fixture(scope="module")
def netlist(xschem, home, tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    result = subprocess.run(["make", "-s", "ota", f"OUT={out}"], cwd=ROOT, env=environment(home),
                            capture_output=True, text=True, timeout=300)
    log = out / "ota" / "xschem.log"
    assert result.returncode == 0, result.stdout + result.stderr + (log.read_text() if log.exists() else "")
    return subcircuit((out / "ota" / "ota.spice").read_text())


# generation

def test_committed_schematic_is_what_the_generator_writes(table):
    assert schematic.SCHEMATIC.read_text() == schematic.drawing(table)


def test_command_writes_the_committed_schematic(tmp_path):
    path = tmp_path / "ota.sch"
    result = subprocess.run([sys.executable, "-m", "ustena.schematic", "blocks/ota.toml", str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert path.read_text() == schematic.SCHEMATIC.read_text()


def test_drawing_names_its_generator_and_table():
    titles = [line for line in schematic.SCHEMATIC.read_text().splitlines() if line.startswith("T {")]
    assert any("python -m ustena.schematic" in line and "blocks/ota.toml" in line for line in titles)


def test_command_refuses_a_file_not_named_after_the_cell(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ustena.schematic", "blocks/ota.toml", str(tmp_path / "amp.sch")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "ota.sch" in result.stderr
    assert not (tmp_path / "amp.sch").exists()


# xschem's netlist

@needs_xschem
def test_netlist_is_the_ota_with_its_ports_in_order(netlist, table):
    name, ports, _ = netlist
    assert name == "ota"
    assert ports == PORTS == list(table.ports)


@needs_xschem
def test_netlist_holds_exactly_the_table_devices(netlist, table):
    _, _, devices = netlist
    assert sorted(devices) == sorted(f"X{item.name.upper()}" for item in table.devices)
    assert all(model.startswith("sky130_fd_pr__") for _, model, _ in devices.values())


@needs_xschem
def test_every_device_has_its_nets_model_and_sizes(netlist, table):
    _, _, devices = netlist
    for item in table.devices:
        nets, model, parameters = devices[f"X{item.name.upper()}"]
        assert nets == [item.pins[pin] for pin in NETLIST_ORDER[item.kind]], item.name
        assert model == f"sky130_fd_pr__{item.model}", item.name
        for key, value in item.sizes.items():
            assert float(parameters[SIZE_PARAMETERS[key]]) == pytest.approx(value), (item.name, key)
        assert parameters["m"] == "1", item.name
        if item.kind == "resistor":
            assert "W" not in parameters


# the symbol

def test_symbol_pins_are_the_port_order(table):
    pins = schematic.symbol_pins(SYMBOL)
    assert [name for name, _, _ in pins] == PORTS == list(table.ports)


@needs_xschem
def test_symbol_in_a_parent_netlists_in_port_order(home, tmp_path):
    # the parent's own ports drive its nets, because xschem exits 10 on an undriven one
    kinds = {"outp": "opin", "outm": "opin", "vdd": "iopin", "vss": "iopin"}
    places = []
    for index, (name, x, y) in enumerate(schematic.symbol_pins(SYMBOL), 1):
        places.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{index} lab=a_{name}}}")
        places.append(f"C {{{kinds.get(name, 'ipin')}.sym}} -400 {index * 40} 0 0 {{name=p{index} lab=a_{name}}}")
    (tmp_path / "parent.sch").write_text("\n".join(["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}",
                                                    "S {}", "E {}", f"C {{{SYMBOL}}} 0 0 0 0 {{name=Xamp}}", *places, ""]))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    result = subprocess.run(["xschem", "-q", "-x", "-n", "-s", "--rcfile", str(rcfile), "-o", str(tmp_path),
                             "-N", "parent.spice", "parent.sch"], cwd=tmp_path, env=environment(home),
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (tmp_path / "parent.spice").read_text()
    assert re.search(r"^Xamp " + " ".join(f"a_{port}" for port in PORTS) + r" ota$", text, re.M)
    assert subcircuit(text)[1] == PORTS


# the table's checks

GOOD = """\
cell = "ota"
ports = ["inp", "vss"]

[[device]]
name = "m1"
model = "nfet_01v8"
group = "pair"
pins = {d = "x", g = "inp", s = "vss", b = "vss"}
w = 2.0
l = 0.5
nf = 2

[[device]]
name = "r1"
model = "res_xhigh_po_0p35"
group = "load"
pins = {p = "x", m = "vss", b = "vss"}
l = 10.0

[[device]]
name = "c1"
model = "cap_mim_m3_1"
group = "load"
pins = {c0 = "x", c1 = "vss"}
w = 5.0
l = 5.0
about = "hold"
"""


def write(tmp_path, text):
    path = tmp_path / "ota.toml"
    path.write_text(text)
    return path


def test_small_table_loads(tmp_path):
    loaded = schematic.load(write(tmp_path, GOOD))
    assert [item.name for item in loaded.devices] == ["m1", "r1", "c1"]
    assert loaded.devices[1].sizes == {"l": 10.0}


def test_net_named_like_a_port_but_not_listed_is_internal(tmp_path):
    loaded = schematic.load(write(tmp_path, GOOD.replace('"x"', '"outp"')))
    assert "outp" not in loaded.ports


def test_missing_table_is_named(tmp_path):
    with pytest.raises(schematic.SchematicError, match="can't read the device table .*nowhere.toml"):
        schematic.load(tmp_path / "nowhere.toml")


@pytest.mark.parametrize("old, new, message", [
    ("nf = 2\n", "nf = \n", "is not TOML"),
    ("nf = 2\n", "nf = 2\nmultiplier = 2\n", "unknown keys multiplier"),
    ('cell = "ota"\n', 'cell = "ota"\nkit = "sky130"\n', "unknown keys kit"),
    ('"nfet_01v8"', '"nfet_01v8_hvt"', "unknown model 'nfet_01v8_hvt'"),
    (', b = "vss"}', "}", "nfet_01v8 takes pins d, g, s, b"),
    ('c1 = "vss"}', 'c1 = "vss", c2 = "x"}', "cap_mim_m3_1 takes pins c0, c1"),
    ("nf = 2\n", "", "needs nf"),
    ("l = 10.0\n", "l = 10.0\nw = 0.35\n", "takes no w"),
    ("w = 2.0\n", "w = 0.0\n", "w must be a positive number"),
    ("w = 5.0\nl = 5.0\n", "w = 5.0\nl = -5.0\n", "l must be a positive number"),
    ("nf = 2\n", "nf = 2.5\n", "nf must be a positive integer"),
    ('name = "r1"', 'name = "m1"', "device m1 is listed twice"),
    ('name = "r1"', 'name = "M1"', "device M1 is listed twice"),
    ('["inp", "vss"]', '["inp", "vss", "vcm"]', "no device touches the port vcm"),
])
def test_bad_table_is_refused_with_its_name(tmp_path, old, new, message):
    assert old in GOOD
    path = write(tmp_path, GOOD.replace(old, new, 1))
    with pytest.raises(schematic.SchematicError) as caught:
        schematic.load(path)
    assert message in str(caught.value)
    assert str(path) in str(caught.value)


def test_command_reports_a_bad_table(tmp_path):
    path = write(tmp_path, GOOD.replace('"nfet_01v8"', '"nfet_01v8_hvt"'))
    result = subprocess.run([sys.executable, "-m", "ustena.schematic", str(path), str(tmp_path / "ota.sch")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "unknown model" in result.stderr and str(path) in result.stderr
    assert not (tmp_path / "ota.sch").exists()
