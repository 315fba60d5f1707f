"""The filter's and the bank's drawings, regenerated and read back, and the checks of the filter's device table."""

import re
from pathlib import Path

import pytest

from ustena import design, filter_schematic, schematic
from ustena.filter_schematic import FilterSchematicError

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "blocks" / "filter.toml"
DRAWN = ("filter.sch", "bank.sch", "bank.sym", "filter.sym")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xschem")
    filter_schematic.write(folder=folder)
    return folder


@pytest.fixture(scope="module")
def table():
    return filter_schematic.load()


def edited(section, key, value):
    """The committed table's text with key of [section] set to value, written as TOML."""
    text = TABLE.read_text()
    head = text.index(f"\n[{section}]\n")
    found = re.compile(rf"^{key} = .*$", re.M).search(text, head)
    assert found and "[" not in text[head + 2:found.start()], f"[{section}] has no {key}"
    return text[:found.start()] + f"{key} = {value}" + text[found.end():]


def without_section(section):
    text = TABLE.read_text()
    head = text.index(f"\n[{section}]\n") + 1
    return text[:head] + text[text.index("\n\n", head) + 2:]


def saved(tmp_path, text):
    path = tmp_path / "filter.toml"
    path.write_text(text)
    return path


def refused(path):
    with pytest.raises(FilterSchematicError) as caught:
        filter_schematic.load(path)
    assert str(path) in str(caught.value)
    return str(caught.value)


# regeneration

@pytest.mark.parametrize("name", DRAWN)
def test_committed_file_is_what_the_generator_writes(written, name):
    assert (written / name).read_text() == (filter_schematic.FOLDER / name).read_text()


# the table's checks

@pytest.mark.parametrize("section", ["switch", "tie"])
def test_switch_length_at_the_floor_passes(tmp_path, section):
    loaded = filter_schematic.load(saved(tmp_path, edited(section, "l", "0.35")))
    assert getattr(loaded, section)["l"] == 0.35


@pytest.mark.parametrize("section, length", [("switch", "0.34"), ("tie", "0.3")])
def test_switch_length_under_the_floor_is_refused(tmp_path, section, length):
    message = refused(saved(tmp_path, edited(section, "l", length)))
    assert f"[{section}] L must be at least 0.35" in message


@pytest.mark.parametrize("section, model", [
    ("switch", '"pfet_01v8_lvt"'),
    ("switch", '"pfet_01v8"'),
    ("switch", '"nfet_01v8_xlvt"'),
    ("tie", '"pfet_01v8_lvt"'),
    ("tie", "1"),
])
def test_switch_model_other_than_the_nmos_is_refused(tmp_path, section, model):
    message = refused(saved(tmp_path, edited(section, "model", model)))
    assert f"[{section}] model must be one of nfet_01v8_lvt" in message


@pytest.mark.parametrize("unit_w", ["5.0", "1.0", "3"])
def test_unit_width_that_is_not_whole_fingers_is_refused(tmp_path, unit_w):
    assert "whole number of fingers" in refused(saved(tmp_path, edited("switch", "unit_w", unit_w)))


def test_unit_width_of_three_decimal_fingers_passes(tmp_path):
    text = edited("switch", "unit_w", "1.26").replace("finger_w = 2.0", "finger_w = 0.42")
    loaded = filter_schematic.load(saved(tmp_path, text))
    assert (loaded.switch["unit_w"], loaded.switch["finger_w"]) == (1.26, 0.42)


@pytest.mark.parametrize("section, key, value", [
    ("switch", "unit_w", "0.0"),
    ("switch", "unit_w", "-4.0"),
    ("switch", "finger_w", "0"),
    ("switch", "finger_w", "-2.0"),
    ("tie", "finger_w", "0.0"),
    ("tie", "finger_w", "-2.0"),
    ("switch", "unit_w", "true"),
    ("switch", "unit_w", '"4.0"'),
])
def test_size_that_is_not_a_positive_number_is_refused(tmp_path, section, key, value):
    assert f"[{section}] {key} must be a positive" in refused(saved(tmp_path, edited(section, key, value)))


@pytest.mark.parametrize("value", ["[0, 2, 3, 4, 6]", "[2, 2, 3, 4, -1]", "[2.0, 2, 3, 4, 6]", "[]", "2",
                                   '["2", 2, 3, 4, 6]', "[true, 2, 3, 4, 6]"])
def test_tie_fingers_that_are_not_positive_whole_numbers_are_refused(tmp_path, value):
    message = refused(saved(tmp_path, edited("tie", "fingers", value)))
    assert "[tie] fingers must be a list of positive whole numbers" in message


@pytest.mark.parametrize("value", ["[2, 2, 3, 4]", "[2, 2, 3, 4, 6, 8]"])
def test_a_tie_for_other_than_every_bit_is_refused_when_drawn(tmp_path, value):
    loaded = filter_schematic.load(saved(tmp_path, edited("tie", "fingers", value)))
    with pytest.raises(filter_schematic.FilterSchematicError, match="ties for a bank of 5 bits"):
        filter_schematic.bank_drawing(loaded, design.load())


@pytest.mark.parametrize("section", ["switch", "tie"])
def test_missing_switch_section_is_refused(tmp_path, section):
    assert f"[{section}] must be a table" in refused(saved(tmp_path, without_section(section)))


def test_switch_section_without_a_key_is_refused(tmp_path):
    text = TABLE.read_text().replace("finger_w = 2.0\n", "", 1)
    assert "[switch] takes model, l, unit_w, finger_w" in refused(saved(tmp_path, text))


def test_unknown_top_level_key_is_refused(tmp_path):
    text = TABLE.read_text().replace('cell = "filter"\n', 'cell = "filter"\nkit = "sky130"\n', 1)
    assert "unknown keys kit" in refused(saved(tmp_path, text))


def test_missing_table_is_refused(tmp_path):
    assert "can't read the device table" in refused(tmp_path / "nowhere.toml")


def test_garbled_table_is_refused(tmp_path):
    assert "is not TOML" in refused(saved(tmp_path, TABLE.read_text().replace("[tie]", "[tie", 1)))


def test_device_error_names_the_table(tmp_path):
    text = TABLE.read_text().replace('model = "pfet_01v8"', 'model = "pfet_01v8_hvt"', 1)
    assert "unknown model 'pfet_01v8_hvt'" in refused(saved(tmp_path, text))


# the bias mirror

def test_mirror_that_no_longer_feeds_an_amplifier_is_refused(tmp_path):
    old = 'pins = {d = "ib3", g = "pbias"'
    assert old in TABLE.read_text()
    path = saved(tmp_path, TABLE.read_text().replace(old, 'pins = {d = "ib3_open", g = "pbias"'))
    with pytest.raises(FilterSchematicError, match="bias ib3"):
        filter_schematic.write(path, folder=tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_mirror_with_the_bias_only_on_a_gate_is_refused(tmp_path):
    old = 'pins = {d = "ib3", g = "pbias"'
    path = saved(tmp_path, TABLE.read_text().replace(old, 'pins = {d = "pbias", g = "ib3"'))
    with pytest.raises(FilterSchematicError, match="ib3"):
        filter_schematic.write(path, folder=tmp_path / "out")


# the bank's drawing, read as xschem joins it: a pin is on the net of the wire end or label at its point

def instances(text):
    """{name: (symbol, x, y, {attribute: value})} of a drawing's instances other than labels and ports."""
    found = {}
    for symbol, x, y, attributes in re.findall(r"(?m)^C \{(\S+)\} (\S+) (\S+) 0 0 \{(.*)\}$", text):
        if not symbol.startswith("sky130_fd_pr/"):
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", attributes))
        found[values["name"]] = (symbol.removeprefix("sky130_fd_pr/").removesuffix(".sym"), float(x), float(y), values)
    return found


def points(text):
    """{(x, y): net} of every wire end and net label."""
    found = {}
    for x1, y1, x2, y2, net in re.findall(r"(?m)^N (\S+) (\S+) (\S+) (\S+) \{lab=(\S+)\}$", text):
        found[float(x1), float(y1)] = found[float(x2), float(y2)] = net
    for x, y, net in re.findall(r"(?m)^C \{lab_pin\.sym\} (\S+) (\S+) \S+ \S+ \{name=\S+ lab=(\S+)\}$", text):
        found[float(x), float(y)] = net
    return found


@pytest.fixture(scope="module")
def bank():
    text = (filter_schematic.FOLDER / "bank.sch").read_text()
    return instances(text), points(text)


def pins_of(bank, name):
    """(attributes, {pin: net}) of one instance of the bank's drawing."""
    drawn, nets = bank
    model, x, y, attributes = drawn[name]
    joined = {pin.lower(): nets.get((x + pin_x, y + pin_y))
              for pin, pin_x, pin_y in schematic.symbol_pins(schematic.kit_symbol(model))}
    return attributes, joined


@pytest.mark.parametrize("bit", range(5))
def test_series_switch_is_two_to_the_bit_units_wide(bank, table, bit):
    attributes, _ = pins_of(bank, f"MS{bit}")
    width = 2 ** bit * table.switch["unit_w"]
    assert float(attributes["W"]) == pytest.approx(width)
    assert int(attributes["nf"]) == pytest.approx(width / table.switch["finger_w"])
    assert float(attributes["L"]) == table.switch["l"]
    assert attributes["model"] == table.switch["model"]


@pytest.mark.parametrize("bit", range(5))
def test_series_switch_joins_the_plates_to_x_on_its_bit(bank, bit):
    _, joined = pins_of(bank, f"MS{bit}")
    assert joined == {"d": f"t{bit}", "g": f"b{bit}", "s": "x", "b": "vcm"}


@pytest.mark.parametrize("bit", range(5))
def test_tie_switch_holds_the_plates_at_vcm_on_the_inverted_bit(bank, table, bit):
    attributes, joined = pins_of(bank, f"MT{bit}")
    assert joined == {"d": f"t{bit}", "g": f"bn{bit}", "s": "vcm", "b": "vcm"}
    fingers = table.tie["fingers"][bit]
    assert (float(attributes["W"]), float(attributes["L"]), int(attributes["nf"])) == (
        table.tie["finger_w"] * fingers, table.tie["l"], fingers)


@pytest.mark.parametrize("bit", range(5))
def test_bit_holds_two_to_the_bit_units_on_its_plate(bank, bit):
    name = f"C{bit}[{2 ** bit - 1}:0]" if bit else "C0"
    _, joined = pins_of(bank, name)
    assert joined == {"c0": f"t{bit}", "c1": "a"}


def test_dummies_have_both_plates_on_vss(bank, table):
    filters = filter_schematic.design.load()
    count = filter_schematic.dummy_units(filters.bank)
    attributes, joined = pins_of(bank, f"CD[{count - 1}:0]")
    assert joined == {"c0": "vss", "c1": "vss"}
    assert (float(attributes["W"]), float(attributes["L"])) == (filters.bank["unit_w_um"], filters.bank["unit_l_um"])


# a 5 x 9 core in a ring of 32: 77 slots, less the 31 bit units and the fixed part
@pytest.mark.parametrize("fixed, dummies", [(14, 32), (12, 34), (10, 36)])
def test_dummies_fill_the_ring_and_the_core_spare_slots(fixed, dummies):
    assert filter_schematic.dummy_units({"bits": 5, "fixed_units": fixed}) == dummies


def test_fixed_part_past_the_core_takes_the_next_core_and_its_ring():
    # 47 units need a 7 x 7 core, 9 x 9 with its ring
    assert filter_schematic.dummy_units({"bits": 5, "fixed_units": 16}) == 81 - 47


def test_bank_symbol_lists_the_ports_in_the_subcircuit_order(written):
    text = (written / "bank.sym").read_text()
    assert tuple(re.findall(r"(?m)^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=\S+\}$", text)) == filter_schematic.BANK_PORTS
    assert filter_schematic.BANK_PORTS[-2:] == ("vdd", "vss")


def test_every_bank_takes_the_filter_supplies_and_code():
    text = (filter_schematic.FOLDER / "filter.sch").read_text()
    nets = points(text)
    pins = {name.lower(): (x, y) for name, x, y in schematic.symbol_pins(filter_schematic.FOLDER / "bank.sym")}
    banks = re.findall(r"(?m)^C \{bank\.sym\} (\S+) (\S+) 0 0 \{name=(\S+)\}$", text)
    assert len(banks) == 6
    for x, y, name in banks:
        joined = {pin: nets.get((float(x) + pin_x, float(y) + pin_y)) for pin, (pin_x, pin_y) in pins.items()}
        for port in filter_schematic.BANK_PORTS[2:]:
            assert joined[port] == port, name
