import re
import subprocess

import pytest

from ustena import kit
from ustena.layout import Box, Drawing
from ustena.magic import RUN_LIMIT_S
from ustena.match import capacitances

CELL = "sidewall"
LENGTH = 20.0
SPACE = kit.MET2_PITCH - kit.MET2_WIDTH

# extract section, style ngspice(), "#metal2": defaultsidewall allm2 metal2 50 0.3 (aF/um, um)
TECH_CAP, TECH_OFFSET = 50.0, 0.3
SIDEWALL = re.compile(r"^\s*defaultsidewall\s+allm2\s+metal2\s+(\S+)\s+(\S+)\s*$")


def tech_sidewall():
    """(cap, offset) of met2 to met2 in the extract section's first style, ngspice, and its default variant ()."""
    path = kit.pdk_root() / "libs.tech" / "magic" / "sky130A.tech"
    inside = False
    styles = 0
    variants = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["extract"]:
            inside = True
        elif inside and words[:1] == ["style"]:
            styles += 1
            if styles > 1:
                break
        elif inside and words[:1] == ["end"]:
            break
        elif inside and words[:1] == ["variants"]:
            variants = "".join(words[1:]).split(",")
        elif inside and ("()" in variants or "*" in variants) and SIDEWALL.match(line):
            found = SIDEWALL.match(line)
            return float(found[1]), float(found[2])
    pytest.fail(f"no met2 defaultsidewall line for style ngspice() in the extract section of {path}")


def extracted(folder):
    """The extracted netlist of two parallel met2 wires a and b, LENGTH long at the kit's met2 pitch."""
    drawing = Drawing(CELL)
    for index, net in enumerate(["a", "b"]):
        y = index * kit.MET2_PITCH
        drawing.label(kit.MET2, net, Box(0, y - kit.MET2_WIDTH / 2, LENGTH, y + kit.MET2_WIDTH / 2))
    drawing.write(folder / f"{CELL}.gds")

    script = folder / "extract.tcl"
    script.write_text("\n".join(["crashbackups stop", "drc off", f"gds read {CELL}.gds", f"load {CELL}", "extract all",
                                 "ext2spice subcircuit top on", "ext2spice cthresh 0", "ext2spice", "quit -noprompt", ""]))

    # the timeout only guards against a hang
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name], cwd=folder,
                            capture_output=True, text=True, timeout=RUN_LIMIT_S, stdin=subprocess.DEVNULL)
    netlist = folder / f"{CELL}.spice"
    assert result.returncode == 0 and netlist.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    assert "style ngspice()" in (folder / f"{CELL}.ext").read_text()
    return netlist.read_text()


def test_tech_file_holds_the_figures_written_here():
    assert tech_sidewall() == (TECH_CAP, TECH_OFFSET)


def test_sidewall_against_hand(tmp_path):
    cap, offset = tech_sidewall()
    # C = cap * length / (separation + offset) = 50 * 20 / (0.16 + 0.3) = 2174 aF
    hand = cap * LENGTH / (SPACE + offset)
    assert hand == pytest.approx(2174, rel=1e-3)

    # the fringe and area terms go to the substrate, so the coupling is the sidewall term alone
    coupling = capacitances(extracted(tmp_path), CELL).coupling("a", "b")
    assert coupling * 1e18 == pytest.approx(hand, rel=0.1)
