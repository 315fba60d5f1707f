"""ngspice in batch for the project's own benches: one thread, the log kept, a failed run raised."""

import os
import re
import subprocess
from pathlib import Path

# lines of an ngspice log that void its results; ngspice exits 0 when a control line fails, hence "not available"
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|unable to open|no such (vector|device|command)"
                     r"|too (few|many) parameters|unknown subckt|could not find|singular matrix|not available")


class SimulationError(RuntimeError):
    pass


def cards(text):
    """A netlist's cards, each + continuation joined to the card before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def batch(text, folder, name, minutes=60):
    """ngspice's output for the deck text, run as folder/name; the log goes beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # the timeout only guards against a hang
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice hung for {minutes} minutes") from None
    except OSError as error:
        raise SimulationError(f"can't start ngspice: {error.strerror}") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)

    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        raise SimulationError(f"ngspice failed (exit {result.returncode}): {'; '.join(failures[:3]) or output[-500:].strip()}")
    return output
