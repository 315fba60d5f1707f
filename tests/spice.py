"""ngspice in batch for the bench tests: one thread, the output kept, a failed run raised."""

import os
import subprocess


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
