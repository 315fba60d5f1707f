"""A second simulation of the synthesis: the design table's filter, fully differential, in ngspice with ideal elements.

The test netlist is never the product: its amplifiers are voltage-controlled sources and its resistors and
capacitors ideal, so that it differs from the half-circuit solver in ustena.synth by everything but the topology.
"""

import re

import numpy as np
import pytest

from spice import batch
from ustena import design, synth

GAIN = 1e7
FREQUENCIES = (100e3, 8.75e6, 17.4e6, 27e6, 32e6, 60e6)
LINE = re.compile(r"^gain_(\d+) = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)$", re.M)


def netlist(table):
    """Both halves: a crossed resistor joins the p side of its source to the m side of its sink."""
    segment = table.segment["ohm"]
    capacitor = table.typical_farad * table.tuning["capacitor_factor"]
    lines = ["* filter from the design table, ideal elements", "Vinp in_p 0 dc 0 ac 0.5", "Vinm in_m 0 dc 0 ac -0.5"]
    for row in table.resistors:
        value = row["segments"] * segment
        far = ("m", "p") if row["crossed"] else ("p", "m")
        lines.append(f"R{row['name']}_p {row['source']}_p {row['sink']}_{far[0]} {value:.6g}")
        lines.append(f"R{row['name']}_m {row['source']}_m {row['sink']}_{far[1]} {value:.6g}")
    for row in table.capacitors:
        for side in "pm":
            lines.append(f"C{row['name']}_{side} {row['source']}_{side} {row['sink']}_{side} {capacitor:.6g}")
    for row in table.amplifiers:
        name, inverting, output = row["name"], row["input"], row["output"]
        lines.append(f"E{name}_p {output}_p 0 {inverting}_m {inverting}_p {GAIN / 2:g}")
        lines.append(f"E{name}_m {output}_m 0 {inverting}_p {inverting}_m {GAIN / 2:g}")
    lines += [".control", "set num_threads=1"]
    for frequency in FREQUENCIES:
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"let gain_{int(frequency)} = vdb(out_p, out_m)",
                  f"print gain_{int(frequency)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def solved(table, ideal=False):
    """The table's rounded filter for the half-circuit solver, its capacitors at the tuned typical value, with the
    amplifier it was predistorted for or an ideal one."""
    return synth.Filter({row["name"]: row["segments"] * table.segment["ohm"] for row in table.resistors},
                        {name: table.typical_farad * table.tuning["capacitor_factor"] for name in synth.CAPACITOR_NAMES},
                        synth.IDEAL if ideal else table.amplifier)


@pytest.fixture(scope="module")
def table():
    return design.load()


def test_ngspice_agrees_with_the_solver(table, tmp_path):
    found = {int(frequency): float(value) for frequency, value in LINE.findall(batch(netlist(table), tmp_path))}
    assert sorted(found) == [int(frequency) for frequency in FREQUENCIES]

    made = solved(table, ideal=True)
    solver = 20 * np.log10(np.abs(made.response(np.array(FREQUENCIES))))
    for frequency, expected in zip(FREQUENCIES, solver):
        assert found[int(frequency)] == pytest.approx(expected, abs=0.01)


def test_table_figures_are_the_solvers(table):
    made = solved(table)
    figures = synth.figures(made.response)
    assert table.figures["f3db_hz"] == pytest.approx(figures.f3db_hz, rel=1e-5)
    assert table.figures["gain_27m_db"] == pytest.approx(figures.gain_27m_db, abs=1e-3)
    assert table.figures["f3db_hz"] == pytest.approx(synth.f3db(synth.TARGET.response), rel=1e-4)
