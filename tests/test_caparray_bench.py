import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_mirror_bench import FIGURE, models
from ustena.measure import read_listing

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "caparray.py"
CASES = ROOT / "tests" / "cases"
MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT = 10e-15
FREQUENCY = 1e6


def bank(unit, fixed=14, bits=5, dummies=32, large=None):
    """caparray5's subcircuit, one unit a line; large = (plate, factor) for one unit of that plate."""
    lines = [".subckt caparray5 com fix b0 b1 b2 b3 b4 vss sh"]
    plates = ["fix"] * fixed + [f"b{bit}" for bit in range(bits) for _ in range(2 ** bit)] + ["vss"] * dummies
    enlarged = False
    for number, plate in enumerate(plates, 1):
        factor = 1
        if large and plate == large[0] and not enlarged:
            factor, enlarged = large[1], True
        lines.append(unit(number, plate, "vss" if plate == "vss" else "com", factor))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def ideal(number, top, bottom, factor):
    return f"C{number} {top} {bottom} {UNIT * factor:.6e}"


def kit(number, top, bottom, factor):
    assert factor == 1
    return f"X{number} {top} {bottom} {MIM} w=2 l=2"


def run_bench(folder, netlist, header=None, script=BENCH):
    """The bench's figures and its listing, or (None, the run) when it exits non-zero."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text(models() + "\n" if header is None else header)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")

    # the timeout only guards against a hang
    result = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    if result.returncode != 0:
        return None, result
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"the bench printed a line that is no figure: {line!r}"
        figures[match[1]] = float(match[2])
    return figures, read_listing(folder / "capacitances.txt")


def measured(run):
    figures, found = run
    assert figures is not None, found.stdout[-2000:] + found.stderr[-2000:]
    return figures, found


def steps(capacitances):
    lsb = (capacitances[-1] - capacitances[0]) / 31
    return {code: (capacitances[code] - capacitances[code - 1]) / lsb - 1 for code in range(1, 32)}


@pytest.fixture(scope="module")
def large_bit0(tmp_path_factory):
    return measured(run_bench(tmp_path_factory.mktemp("large_bit0"), bank(ideal, large=("b0", 1.1))))


@pytest.fixture(scope="module")
def large_bit4(tmp_path_factory):
    return measured(run_bench(tmp_path_factory.mktemp("large_bit4"), bank(ideal, large=("b4", 1.1))))


@pytest.fixture(scope="module")
def kit_bank(tmp_path_factory):
    return measured(run_bench(tmp_path_factory.mktemp("kit_bank"), bank(kit)))


# ideal banks against hand figures

def test_figures_printed(large_bit0):
    figures, _ = large_bit0
    assert set(figures) == {"dnl_lsb", "worst_code", "lsb_ff", "c0_ff", "c31_ff"}


def test_large_bit0_unit(large_bit0):
    figures, capacitances = large_bit0
    assert capacitances[0] == pytest.approx(14 * UNIT, rel=1e-6, abs=0)
    assert capacitances[31] == pytest.approx(45.1 * UNIT, rel=1e-6, abs=0)
    for code, step in steps(capacitances).items():
        expected = 0.9 * 31 / 31.1 - 1 if code % 2 == 0 else 1.1 * 31 / 31.1 - 1
        assert step == pytest.approx(expected, abs=1e-6), code

    assert figures["dnl_lsb"] == pytest.approx(-0.1029, abs=1e-4)
    assert int(figures["worst_code"]) % 2 == 0
    assert figures["lsb_ff"] == pytest.approx(31.1 / 31 * UNIT * 1e15, rel=1e-5)
    assert figures["c0_ff"] == pytest.approx(140, rel=1e-5)
    assert figures["c31_ff"] == pytest.approx(451, rel=1e-5)


def test_large_bit4_unit(large_bit4):
    figures, capacitances = large_bit4
    for code, step in steps(capacitances).items():
        expected = 1.1 * 31 / 31.1 - 1 if code == 16 else 31 / 31.1 - 1
        assert step == pytest.approx(expected, abs=1e-6), code

    assert figures["dnl_lsb"] == pytest.approx(0.0965, abs=1e-4)
    assert figures["worst_code"] == 16


# kit units against the model card

def card_unit(width=2, length=2):
    """One MiM unit from the combined library's own card: sw_cap_mim_ca * (w + dw) * (l + dw)."""
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    model = (combined / "continuous" / "models_capacitors.spice").read_text()
    body = re.search(rf"(?ms)^\.subckt\s+{MIM}\b(.*?)^\.ends", model)[1]
    assert re.search(r"wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}", body) and re.search(r"carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc\*", body)

    parameters = (combined / "continuous" / "parameters_cap_nom.spice").read_text()

    def nominal(name):
        return float(re.search(rf"\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+", parameters)[1])

    grown = nominal("sw_cap_mim_dw") * 1e6
    return nominal("sw_cap_mim_ca") * (width + grown) * (length + grown)


def area_and_perimeter_unit(width=2, length=2):
    """One unit from the kit's area and perimeter figures, camimc and cpmimc, with no edge growth."""
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    text = (combined / "rescap" / "res_typical__cap_typical__lin.spice").read_text()
    area = float(re.search(r"camimc\s*=\s*([-+0-9.eE]+)", text)[1])
    perimeter = float(re.search(r"cpmimc\s*=\s*([-+0-9.eE]+)", text)[1])
    return area * width * length + perimeter * 2 * (width + length)


def test_kit_bank_is_linear(kit_bank):
    figures, capacitances = kit_bank
    assert abs(figures["dnl_lsb"]) < 0.01
    assert all(abs(step) < 0.01 for step in steps(capacitances).values())


def test_kit_bank_against_the_card(kit_bank):
    figures, capacitances = kit_bank
    unit = card_unit()
    assert unit == pytest.approx(9.245e-15, rel=1e-6, abs=0)
    assert capacitances[31] - capacitances[0] == pytest.approx(31 * unit, rel=0.01, abs=0)
    assert capacitances[0] == pytest.approx(14 * unit, rel=0.01, abs=0)
    assert figures["lsb_ff"] == pytest.approx(unit * 1e15, rel=0.01)

    # the area and perimeter figures give 3 % more, because the card grows each edge by 0.15 um instead
    assert capacitances[31] - capacitances[0] == pytest.approx(31 * area_and_perimeter_unit(), rel=0.05, abs=0)


def test_kit_bank_by_superposition(kit_bank, tmp_path):
    _, capacitances = kit_bank
    plates = ["fix"] + [f"b{bit}" for bit in range(5)]
    netlist = tmp_path / "cells.spice"
    netlist.write_text(bank(kit))
    deck = [
        "* every plate on its own sense source",
        models(),
        f'.include "{netlist}"',
        "Vdrive com 0 dc 0 ac 1",
        "Vdummies vss 0 dc 0",
        "Vshield sh 0 dc 0",
        "Xdut com " + " ".join(plates) + " vss sh caparray5",
        *(f"Vsense_{plate} {plate} 0 dc 0" for plate in plates),
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        *(f"let c_{plate} = imag(i(vsense_{plate})) / (2 * pi * {FREQUENCY:g})" for plate in plates),
        *(f"print c_{plate}" for plate in plates),
        ".endc",
        ".end",
        "",
    ]
    (tmp_path / "plates.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "plates.sp"], cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    plate = dict(re.findall(r"(?m)^c_(\w+) = (\S+)$", result.stdout))
    assert set(plate) == set(plates)

    # code 21 is b4, b2 and b0
    code = 0b10101
    summed = float(plate["fix"]) + sum(float(plate[f"b{bit}"]) for bit in range(5) if code >> bit & 1)
    assert summed == pytest.approx(capacitances[code], rel=1e-9, abs=0)
    assert float(plate["b4"]) == pytest.approx(16 * card_unit(), rel=0.01, abs=0)


# runs that must fail

def test_unknown_model_fails(tmp_path):
    figures, result = run_bench(tmp_path, bank(kit).replace(MIM, "sky130_fd_pr__cap_mim_nokit"))
    assert figures is None and result.returncode != 0
    assert "ngspice failed" in result.stderr and "unknown subckt" in result.stderr
    assert "dnl_lsb" not in result.stdout


def test_missing_model_file_fails(tmp_path):
    figures, result = run_bench(tmp_path, bank(ideal), header=f".include {tmp_path / 'absent.spice'}\n")
    assert figures is None and "could not find include file" in result.stderr.lower()


def test_netlist_without_the_cell_fails(tmp_path):
    figures, result = run_bench(tmp_path, bank(ideal).replace("caparray5", "caparray4"))
    assert figures is None and "holds no subcircuit caparray5" in result.stderr


@pytest.mark.parametrize("card", [".subckt caparray5 com fix b0 b1 b2 b3 b4 sh", ".subckt caparray5 com fix b0 b1 b3 b4 vss sh",
                                  ".subckt caparray5 com fix b0 b1 b2 b3 b4 vss sh vsub",
                                  ".subckt caparray5 com fix b0 b1 b2 b3 b4 vss"])
def test_wrong_ports_fail(tmp_path, card):
    figures, result = run_bench(tmp_path, bank(ideal).replace(".subckt caparray5 com fix b0 b1 b2 b3 b4 vss sh", card))
    assert figures is None and "caparray bench:" in result.stderr


def test_bank_that_does_not_grow_fails(tmp_path):
    # every bit's units on vss, so no code adds capacitance
    netlist = "\n".join(re.sub(r"^(C\d+ b\d) com", r"\1 vss", line) for line in bank(ideal).splitlines())
    figures, result = run_bench(tmp_path, netlist)
    assert figures is None and "does not increase" in result.stderr


def run_patched(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(BENCH, copy / "benches")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(CASES / patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return run_bench(tmp_path / "run", bank(ideal), script=copy / "benches" / "caparray.py")


def test_code_left_unprinted_fails(tmp_path):
    figures, result = run_patched(tmp_path, "caparray_code_dropped.patch")
    assert figures is None and "lacks codes 13" in result.stderr


def test_current_read_out_of_the_sense_source_fails(tmp_path):
    figures, result = run_patched(tmp_path, "caparray_sense_reversed.patch")
    assert figures is None and "must be positive and finite" in result.stderr
