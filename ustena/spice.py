"""ngspice in batch for the project's own benches: one thread, the log kept, a failed run raised."""

import os
import re
import subprocess
from pathlib import Path

# lines of an ngspice log that void its results; ngspice exits 0 when a control line fails, hence "not available"
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|unable to open|no such (vector|device|command)"
                     r"|too (few|many) parameters|unknown subckt|could not find|singular matrix|not available")


LINE_BUFFERED = ["stdbuf", "-oL", "-eL"]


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


# a value's scale suffixes as SPICE reads them, case aside
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def value_of(word):
    """A card's value with its scale suffix, or None for a word that is not one."""
    found = VALUE.fullmatch(word)
    if not found:
        return None
    return float(found[1]) * SCALE[(found[2] or "").lower()]


def keyword(card):
    words = card.split()
    return words[0].lower() if words else ""


def subcircuit(text, cell):
    """(ports, cards) of subcircuit cell in a netlist's text, in lower case; comments and a nested subcircuit's cards
    are left out. ValueError for a cell that is missing, repeated or has no .ends."""
    every = [card for card in cards(text) if card.strip() and not card.lstrip().startswith("*")]
    starts = [index for index, card in enumerate(every)
              if keyword(card) == ".subckt" and [word.lower() for word in card.split()[1:2]] == [cell.lower()]]
    if not starts:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    if len(starts) > 1:
        raise ValueError(f"the netlist holds subcircuit {cell} {len(starts)} times")

    ports = []
    for word in every[starts[0]].split()[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word.lower())

    inside, depth = [], 1
    for card in every[starts[0] + 1:]:
        if keyword(card) == ".subckt":
            depth += 1
        elif keyword(card) == ".ends":
            depth -= 1
            if depth == 0:
                return ports, inside
        elif depth == 1:
            inside.append(card)
    raise ValueError(f"subcircuit {cell} has no .ends")


# what ngspice prints from a step of source stepping that it then retries: a singular matrix, or a behavioural
# source's power overflowing where a resistor's voltage coefficient met volts across one segment
RETRIED = re.compile(r"(?i)^\s*warning: singular matrix|^\s*error: \S+, \S+ out of range for \^")


def settled(text):
    """The log without the retried steps of every source stepping that ngspice went on to complete.

    A stepping that never completed keeps all its lines, so its warnings still count."""
    kept, stepping = [], None
    for line in text.splitlines():
        if "Starting source stepping" in line:
            kept += stepping or []
            stepping = [line]
        elif stepping is not None and "Source stepping completed" in line:
            kept += [entry for entry in stepping if not RETRIED.search(entry)] + [line]
            stepping = None
        elif stepping is not None:
            stepping.append(line)
        else:
            kept.append(line)
    return "\n".join(kept + (stepping or []))


def failures(text, retried=True):
    """The lines of an ngspice log that void its results; retried False leaves out those of a step it retried."""
    return [line.strip() for line in text.splitlines()
            if FAILURE.search(line) and (retried or not RETRIED.search(line))]


def batch(text, folder, name, minutes=60, strict=True):
    """ngspice's output for the deck text, run as folder/name, its error lines in their place; the log goes beside it.

    ngspice runs under stdbuf with line-buffered output: into a pipe its printout is otherwise written in 4 kB
    blocks, and a note from source stepping on the error stream then lands in the middle of a printed value.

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
        result = subprocess.run([*LINE_BUFFERED, "ngspice", "-b", path.name], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice hung for {minutes} minutes") from None
    except OSError as error:
        raise SimulationError(f"can't start ngspice: {error.strerror}") from None
    output = result.stdout
    (folder / "ngspice.log").write_text(output)

    found = failures(output, retried=strict)
    if result.returncode != 0 or found:
        raise SimulationError(f"ngspice failed (exit {result.returncode}): {'; '.join(found[:3]) or output[-500:].strip()}")
    return output
