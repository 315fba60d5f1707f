import os
import re
from pathlib import Path

import pytest

from spice import SimulationFailed, batch

BENCH = Path(__file__).resolve().parent.parent / "benches" / "mirror.sp"
FIGURE = re.compile(r"\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*")
DEVICE = "sky130_fd_pr__pfet_01v8"


# the kit's combined library at tt, as signoff loads it, and far quicker to read than sky130.lib.spice
LIBRARY = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
           "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
           "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
           "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
           "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
           "rescap/res_typical__cap_typical__lin.spice"]


def models():
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    switches = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    return "\n".join([switches] + [f".include {combined / name}" for name in LIBRARY] + [".temp 27"])


def run(deck, folder):
    """Figures printed by an ngspice batch run, as floats by name."""
    stdout = batch(deck, folder)
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def cell(width_b1=2, width_c1=2, more=""):
    units = [("D1", "vdd", "vdd", 2), ("C1", "dc", "ref", width_c1), ("B1", "db", "ref", width_b1),
             ("R1", "ref", "ref", 2), ("B2", "db", "ref", 2), ("C2", "dc", "ref", 2),
             ("D2", "vdd", "vdd", 2)]
    lines = [".subckt mirror122_p ref db dc s vdd"]
    for name, drain, gate, width in units:
        source = "vdd" if drain == "vdd" else "s"
        lines.append(f"X{name} {drain} {gate} {source} vdd {DEVICE} w={width} l=0.5 m=2")
    if more:
        lines.append(more)
    lines.append(".ends")
    return "\n".join(lines)


def bench(subcircuit, deck_lines=None):
    if deck_lines is None:
        deck_lines = BENCH.read_text().splitlines()[1:]
    return "\n".join(["* mirror bench wrapper", models(), ".param vdd=1.8", subcircuit,
                      *deck_lines, ""])


def fails(deck, folder):
    try:
        figures = run(deck, folder)
    except SimulationFailed:
        return True
    return "ratio_err_pct" not in figures


@pytest.fixture(scope="module")
def equal(tmp_path_factory):
    return run(bench(cell()), tmp_path_factory.mktemp("equal"))


@pytest.fixture(scope="module")
def wide_b(tmp_path_factory):
    return run(bench(cell(width_b1=2.5, width_c1=2.2)), tmp_path_factory.mktemp("wide_b"))


@pytest.fixture(scope="module")
def wide_c(tmp_path_factory):
    return run(bench(cell(width_b1=2.2, width_c1=2.5)), tmp_path_factory.mktemp("wide_c"))


# equal units

def test_equal_units_match(equal):
    assert abs(equal["ratio_err_pct"]) < 0.01
    assert {"err_b_pct", "err_c_pct", "vref"} <= equal.keys()


# worst output picked in either order

def test_worst_is_b(wide_b):
    assert wide_b["ratio_err_pct"] == wide_b["err_b_pct"]
    assert wide_b["err_b_pct"] > wide_b["err_c_pct"] > 0


def test_worst_is_c(wide_c):
    assert wide_c["ratio_err_pct"] == wide_c["err_c_pct"]
    assert wide_c["err_c_pct"] > wide_c["err_b_pct"] > 0


# against the devices' own currents

def test_matches_hand_calculation(wide_b, tmp_path):
    deck = "\n".join([
        "* single units at the bench's vref",
        models(),
        "Vsupply s 0 1.8",
        f"Vgate g 0 {wide_b['vref']}",
        f"Vdrain_narrow d_narrow 0 {wide_b['vref']}",
        f"Vdrain_wide d_wide 0 {wide_b['vref']}",
        f"Xnarrow d_narrow g s s {DEVICE} w=2 l=0.5 m=2",
        f"Xwide d_wide g s s {DEVICE} w=2.5 l=0.5 m=2",
        ".control",
        "set num_threads=1",
        "op",
        "let narrow = i(vdrain_narrow)",
        "let wide = i(vdrain_wide)",
        'echo "narrow = $&narrow"',
        'echo "wide = $&wide"',
        ".endc",
        ".end",
        "",
    ])
    currents = run(deck, tmp_path)
    narrow, wide = currents["narrow"], currents["wide"]
    assert narrow > 0 and wide > narrow

    expected = 100 * ((narrow + wide) / (2 * narrow) - 1)
    assert wide_b["ratio_err_pct"] == pytest.approx(expected, abs=0.05)


def test_three_units_read_fifty_percent(tmp_path):
    extra = f"XC3 dc ref s vdd {DEVICE} w=2 l=0.5 m=2"
    figures = run(bench(cell(more=extra)), tmp_path)
    assert figures["ratio_err_pct"] == pytest.approx(50, abs=0.05)
    assert figures["err_c_pct"] == figures["ratio_err_pct"]


# broken runs print no figure

def test_missing_cell_fails(tmp_path):
    assert fails(bench(""), tmp_path)


def test_truncated_deck_fails(tmp_path):
    # Cut after the last echo, so every print survives but the blocks are left open.
    lines = BENCH.read_text().splitlines()[1:]
    last = max(index for index, line in enumerate(lines) if line.strip().startswith("echo"))
    assert fails(bench(cell(), lines[:last + 1]), tmp_path)
