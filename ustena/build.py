"""From a request to a cell folder holding CELL.gds, CELL.spice and CELL.json, or to nothing at all."""

import re
import shutil
import tempfile
from pathlib import Path

from . import record as records
from .netlist import netlist

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def check_name(name):
    if not NAME.match(name or ""):
        raise ValueError(f"name {name!r} must start with a letter and hold only letters, digits and _")


def cell(request, name=None, outdir="build"):
    """Check the request, draw it, and move the finished folder into outdir/CELL."""
    request.check()
    name = name or request.name
    check_name(name)
    if getattr(request, "net", None) is not None:
        check_name(request.net)

    Path(outdir).mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".ustena-", dir=outdir))
    try:
        drawing = request.draw(name, scratch)
        staged = scratch / "cell"
        staged.mkdir()
        drawing.write(staged / f"{name}.gds")
        written = records.write(request.record(name), staged / f"{name}.json")
        (staged / f"{name}.spice").write_text(netlist(written))
        target = Path(outdir) / name
        if target.exists():
            shutil.rmtree(target)
        shutil.move(str(staged), str(target))
        return target
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
