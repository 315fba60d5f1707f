"""From a request to a cell folder holding CELL.gds, CELL.spice and CELL.json, or to nothing at all."""

import re
import shutil
import tempfile
from pathlib import Path

from . import record as records
from .device import MosSize, build_device
from .guardring import build_ring, check_ring_box
from .netlist import netlist
from .pair import Pair

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def check_name(name):
    if not NAME.match(name or ""):
        raise ValueError(f"cell name {name!r} must start with a letter and hold only letters, digits and _")


def finish(drawing, record, cell, scratch, outdir):
    """Write the three files into a folder of the scratch area, then move that folder into place."""
    target = Path(outdir) / cell
    staged = Path(scratch) / "cell"
    staged.mkdir()
    drawing.write(staged / f"{cell}.gds")
    written = records.write(record, staged / f"{cell}.json")
    (staged / f"{cell}.spice").write_text(netlist(written))
    if target.exists():
        shutil.rmtree(target)
    shutil.move(str(staged), str(target))
    return target


def run(draw, outdir):
    """Magic's work and the staged files live in one scratch folder, removed whatever happens."""
    Path(outdir).mkdir(parents=True, exist_ok=True)
    scratch = tempfile.mkdtemp(prefix=".ustena-", dir=outdir)
    try:
        drawing, record, cell = draw(scratch)
        return finish(drawing, record, cell, scratch, outdir)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def dev(device, w, l, nf, name=None, outdir="build"):
    size = MosSize(device, w, l, nf)
    size.check()
    cell = name or f"dev_{device}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")
    check_name(cell)

    def draw(scratch):
        drawing = build_device(size, cell, scratch)
        record = {"primitive": "dev", "cell": cell, "device": device, "w": w, "l": l, "nf": nf}
        return drawing, record, cell

    return run(draw, outdir)


def pair(request, name=None, outdir="build"):
    request.check()
    cell = name or request.name
    check_name(cell)

    def draw(scratch):
        return request.draw(cell, scratch), request.record(cell), cell

    return run(draw, outdir)


def ring(kind, width, height, net, name=None, outdir="build"):
    check_ring_box(kind, width, height)
    check_name(net)
    cell = name or f"ring_{kind}_{width:g}x{height:g}".replace(".", "p")
    check_name(cell)

    def draw(scratch):
        drawing = build_ring(kind, width, height, net, cell)
        record = {"primitive": "guardring", "cell": cell, "kind": kind,
                  "width": width, "height": height, "net": net}
        return drawing, record, cell

    return run(draw, outdir)
