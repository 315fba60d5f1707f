"""From a request to a cell folder holding CELL.gds, CELL.spice and CELL.json, or to nothing at all."""

import shutil
import tempfile
from pathlib import Path

from . import kit, record as records
from .netlist import netlist

def cell(request, name=None, outdir="build"):
    """Check the request, draw it, and move the finished folder into outdir/CELL."""
    request.check()
    name = name or request.name
    kit.check_name(name)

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
