"""The OTA's single-pole model for synthesis, from the loop bench's loaded unity-gain frequency and gain."""

import math
import re
import subprocess
import tomllib
from pathlib import Path

from .synth import Amplifier

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "blocks" / "ota_model.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
CONFIG = "signoff/ota.toml"
GENERATOR = "python -m ustena.ota_model"
FIGURES = ("ugf_mhz", "dc_gain_db")
TYPICAL = "tt"


class ModelError(ValueError):
    pass


def corner_names(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"can't read the corners in {path}: {error}") from None
    names = [entry.get("name") for entry in table.get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise ModelError(f"{path} names no corner")
    return names


def parse(output, corner, bench="loop", figures=FIGURES):
    """{figure: value} of the line 'BENCH CORNER: name=value, ...' that `signoff sim` prints, for the figures named."""
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise ModelError(f"signoff sim printed {len(lines)} lines of {bench} figures at {corner}, not one")
    found = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item.strip())
        if not match:
            raise ModelError(f"can't read {item!r} among the {bench} figures at {corner}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ModelError(f"{match.group(1)} at {corner} is {match.group(2)}, not a number") from None
    for name in figures:
        if name not in found:
            raise ModelError(f"the {bench} bench printed no {name} at {corner}")
        if not (math.isfinite(found[name]) and found[name] > 0):
            raise ModelError(f"{name} at {corner} is {found[name]}, not a positive number")
    return {name: found[name] for name in figures}


def simulate(corner):
    result = subprocess.run(["signoff", "sim", CONFIG, "loop", "--corner", corner, "--schematic"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"signoff sim failed at {corner}: {(result.stdout + result.stderr)[-500:]}")
    return parse(result.stdout, corner)


def generate(figures):
    """The table's text for {corner: {figure: value}}."""
    lines = [f"# OTA single-pole model for synthesis, written by `{GENERATOR}` from `signoff sim {CONFIG} loop` "
             "at each corner; edit neither.",
             "# The amplifier sits in the first-order section's lossy integrator at the typical code, so both figures "
             "are loaded.",
             "format = 1", ""]
    for corner, values in figures.items():
        lines += ["[[corner]]", f'name = "{corner}"', f"ugf_hz = {values['ugf_mhz'] * 1e6:.6g}",
                  f"dc_gain_db = {values['dc_gain_db']:.4g}", ""]
    return "\n".join(lines)


def load(path=PATH):
    """{corner: Amplifier} of the committed table."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ModelError(f"can't read the OTA model {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"the OTA model {path} is not TOML: {error}") from None
    if table.get("format") != 1:
        raise ModelError(f"{path}: format {table.get('format')!r} is not 1")
    amplifiers = {}
    for number, entry in enumerate(table.get("corner", []), 1):
        if set(entry) != {"name", "ugf_hz", "dc_gain_db"}:
            raise ModelError(f"{path}: corner {number} must hold name, ugf_hz and dc_gain_db")
        ugf, gain = entry["ugf_hz"], entry["dc_gain_db"]
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0
                   for value in (ugf, gain)):
            raise ModelError(f"{path}: corner {entry['name']} needs a positive ugf_hz and dc_gain_db")
        amplifiers[entry["name"]] = Amplifier(float(ugf), 10 ** (gain / 20))
    if TYPICAL not in amplifiers:
        raise ModelError(f"{path} has no {TYPICAL} corner")
    return amplifiers


def typical(path=PATH):
    return load(path)[TYPICAL]


def main():
    try:
        text = generate({corner: simulate(corner) for corner in corner_names()})
    except ModelError as error:
        raise SystemExit(f"OTA model: {error}")
    PATH.write_text(text)
    print(PATH.relative_to(ROOT))


if __name__ == "__main__":
    main()
