"""ngspice in batch for the bench tests: one thread, the output kept, a failed run raised; and a block's netlist."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationFailed(RuntimeError):
    pass


def batch(deck, folder):
    """The standard output of ngspice run on deck in folder."""
    path = folder / "deck.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # the timeout only guards against a hang
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise SimulationFailed(result.stdout[-2000:] + result.stderr[-2000:])
    return result.stdout


def built(folder, target):
    """(netlist, header): make target's netlist from the committed schematic, built into folder with an empty HOME,
    and a model header of the typical corner."""
    home = folder / "home"
    home.mkdir()
    subprocess.run(["make", "-s", target, f"OUT={folder}"], cwd=ROOT, check=True, capture_output=True,
                   env=dict(os.environ, HOME=str(home)))
    header = folder / "header.spice"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    header.write_text(f'.lib "{library}" tt\n.temp 27\n')
    return folder / target / f"{target}.spice", header
