"""Kit devices drawn by Magic's sky130 generators, run in batch from generated Tcl."""

import shutil
import subprocess
from pathlib import Path

from . import kit

RUN_LIMIT_S = 300


def tcl_dict(params):
    return " ".join(f"{key} {value}" for key, value in params.items())


def draw(requests, workdir):
    """Draw each (key, generator, params) request; return {key: GDS path} with the device as top cell."""
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    lines = ["drc off", "crashbackups stop"]
    for key, generator, params in requests:
        gds = workdir / f"{key}.gds"
        lines += [
            f"set p [dict merge [sky130::{generator}_defaults] {{{tcl_dict(params)}}}]",
            f"set name [magic::gencell_makecell sky130::{generator} {{*}}$p]",
            "load $name -silent",
            f"gds write {gds}",
            f"puts \"USTENA_DEVICE {key} $name\"",
        ]
    lines.append("quit -noprompt")
    script = workdir / "devices.tcl"
    script.write_text("\n".join(lines) + "\n")

    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script)],
        cwd=workdir, capture_output=True, text=True, timeout=RUN_LIMIT_S, stdin=subprocess.DEVNULL)
    (workdir / "magic.log").write_text(result.stdout + result.stderr)

    drawn = {}
    for line in result.stdout.splitlines():
        if line.startswith("USTENA_DEVICE "):
            _, key, _name = line.split()
            drawn[key] = workdir / f"{key}.gds"
    missing = [key for key, _, _ in requests if key not in drawn or not drawn[key].is_file()]
    if result.returncode != 0 or missing:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        raise RuntimeError(f"Magic did not draw {missing or 'every device'}:\n{tail}")
    return drawn
