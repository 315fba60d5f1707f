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


# what ngspice prints from a step of source stepping that it then retries: a singular matrix, or a behavioural
# source's power overflowing where a resistor's voltage coefficient met volts across one segment
RETRIED = re.compile(r"(?i)^\s*warning: singular matrix|^\s*error: \S+, \S+ out of range for \^")


def failures(text, retried=True):
    """The lines of an ngspice log that void its results; retried False leaves out those of a step it retried."""
    return [line.strip() for line in text.splitlines()
            if FAILURE.search(line) and (retried or not RETRIED.search(line))]


def batch(text, folder, name, minutes=60, strict=True):
    """ngspice's output for the deck text, run as folder/name, with its error stream after it; the log goes beside it.

    The two streams are read apart because ngspice can write a note from source stepping into the middle of a
    printed line when they share one pipe.

    strict False lets through the lines of a step that ngspice retried (RETRIED), for a caller that judges the result
    itself: a search for a starting point, or a session whose early analyses may fall back on source stepping.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # the timeout only guards against a hang
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice hung for {minutes} minutes") from None
    except OSError as error:
        raise SimulationError(f"can't start ngspice: {error.strerror}") from None
    output = "\n".join(stream for stream in (result.stdout, result.stderr) if stream)
    (folder / "ngspice.log").write_text(output)

    found = failures(output, retried=strict)
    if result.returncode != 0 or found:
        raise SimulationError(f"ngspice failed (exit {result.returncode}): {'; '.join(found[:3]) or output[-500:].strip()}")
    return output
