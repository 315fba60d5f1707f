"""From a request to a cell folder holding CELL.gds, CELL.spice and CELL.json, or to nothing at all."""

import re
import shutil
import tempfile
from pathlib import Path

from . import record as records
from .device import MosSize, build_device
from .guardring import build_ring, check_kind
from .netlist import netlist
from .pair import Pair

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def check_name(name):
    if not NAME.match(name or ""):
        raise ValueError(f"cell name {name!r} must start with a letter and hold only letters, digits and _")


def finish(drawing, record, cell, outdir):
    """Write the three files into a scratch folder, then move it into place whole."""
    outdir = Path(outdir)
    target = outdir / cell
    scratch = Path(drawing.scratch)
    drawing.write(scratch / f"{cell}.gds")
    written = records.write(record, scratch / f"{cell}.json")
    (scratch / f"{cell}.spice").write_text(netlist(written))
    if target.exists():
        shutil.rmtree(target)
    shutil.move(str(scratch), str(target))
    return target


def scratch_dir(outdir):
    Path(outdir).mkdir(parents=True, exist_ok=True)
    return tempfile.mkdtemp(prefix=".ustena-", dir=outdir)


def run(draw, outdir):
    scratch = scratch_dir(outdir)
    try:
        drawing, record, cell = draw(scratch)
        drawing.scratch = scratch
        return finish(drawing, record, cell, outdir)
    finally:
        if Path(scratch).exists():
            shutil.rmtree(scratch)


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
    check_kind(kind)
    if not (width > 0 and height > 0):
        raise ValueError(f"the ring's box must have a positive size (got {width} x {height})")
    check_name(net)
    cell = name or f"ring_{kind}_{width:g}x{height:g}".replace(".", "p")
    check_name(cell)

    def draw(scratch):
        drawing = build_ring(kind, width, height, net, cell)
        record = {"primitive": "guardring", "cell": cell, "kind": kind,
                  "width": width, "height": height, "net": net}
        return drawing, record, cell

    return run(draw, outdir)
