"""The filter's capacitor bank laid out from the primitives: `python blocks/bank.py [--out build]` writes
build/bank/bank.gds and bank.json.

The ten switches stand in one column left of the wiring channel, widest at the bottom, each series switch
under its bit's tie switch; the CapArray stands right of the channel, its bit buses facing it."""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustena import CapArray, kit  # noqa: E402
from ustena.layout import Box  # noqa: E402
from ustena.place import Block, Placed, build, flat_boxes  # noqa: E402
from ustena.switch import Switch  # noqa: E402

NAME = "bank"
BITS = 5

# the channel from left to right: the tie switches' gates, then x, and vcm between x and the top plates. An off
# bit's plate sits on vcm only through its tie switch, so any coupling from it into x or into another bit's plate
# becomes a lossy path; each top plate's column therefore stands between two gate columns, which hold still.
CHANNEL = ["vdd", "bn4", "bn3", "bn2", "bn1", "bn0", "x", "vcm", "t4", "b4", "t3", "b3", "t2", "b2", "t1", "b1", "t0",
           "b0", "a", "vss"]


def tables():
    devices = tomllib.loads((ROOT / "blocks" / "filter.toml").read_text())
    design = tomllib.loads((ROOT / "blocks" / "filter_design.toml").read_text())
    return devices, design["bank"]


def series(devices, bit):
    """Bit k's series switch: 2^k times the unit width, in fingers of finger_w. Its drain is on x, so that x, which
    every bit shares, leaves on the side facing the channel and the plate comes round under the cell."""
    table = devices["switch"]
    fingers = round(table["unit_w"] * 2 ** bit / table["finger_w"])
    return Placed(f"ms{bit}", Switch(table["model"], table["finger_w"], table["l"], fingers),
                  {"d": "x", "g": f"b{bit}", "s": f"t{bit}", "vcm": "vcm", "vdd": "vdd"})


def tie(devices, bit):
    """Bit k's tie switch, in its own count of fingers of finger_w."""
    table = devices["tie"]
    return Placed(f"mt{bit}", Switch(table["model"], table["finger_w"], table["l"], table["fingers"][bit]),
                  {"d": f"t{bit}", "g": f"bn{bit}", "s": "vcm", "vcm": "vcm", "vdd": "vdd"})


def array(bank):
    request = CapArray(bank["device"].removeprefix("sky130_fd_pr__"), BITS, bank["unit_w_um"], bank["unit_l_um"],
                       bank["fixed_units"], 1)
    nets = {"com": "a", "fix": "x", "vss": "vss", "sh": "vcm", **{f"b{bit}": f"t{bit}" for bit in range(BITS)}}
    return Placed("array", request, nets)


def cells():
    """The left column from the bottom, the array as the right column's only cell. The smallest bits' switches
    stand lowest, beside the array's buses, because a plate's column and lead load a small bit the most."""
    devices, bank = tables()
    switches = []
    for bit in range(BITS):
        switches += [series(devices, bit), tie(devices, bit)]
    return [(switches[0], array(bank))] + [(switch, None) for switch in switches[1:]]


class Bank(Block):
    """The block, with one deep n-well under the whole switch column: each switch's own deep n-well would have to
    keep 6.3 um from its neighbour's, so the gaps between them are filled with deep n-well under n-well."""

    def wire(self):
        super().wire()
        column = [row[0] for row in self.rows]
        for lower, upper in zip(column, column[1:]):
            self.bridge(lower, upper)

    def well_box(self, placed, spec):
        boxes = flat_boxes(self.layout, self.layout.cell(placed.index), spec)
        if len(boxes) != 1:
            raise ValueError(f"{placed.name}: expected one {spec} shape, found {len(boxes)}")
        return boxes[0].moved(placed.x, placed.y)

    def bridge(self, lower, upper):
        below, above = self.well_box(lower, kit.DNWELL), self.well_box(upper, kit.DNWELL)
        x0, x1 = max(below.x0, above.x0), min(below.x1, above.x1)
        # into each deep n-well by as much as the n-well ring reaches over it, so the join stays under n-well
        reach = kit.NWELL_OUTSIDE_DNWELL
        self.drawing.rect(kit.DNWELL, Box(x0, below.y1 - reach, x1, above.y0 + reach))
        self.drawing.rect(kit.NWELL, Box(x0 - reach, below.y1, x1 + reach, above.y0))


def block():
    return Bank(NAME, cells(), CHANNEL, stacked=True, centred=("a", "x"))


def twin(gds, name):
    """The same layout with its top cell renamed, beside it, for an extraction in a second mode."""
    layout = db.Layout()
    layout.read(str(gds))
    kit.check_name(name)
    layout.top_cell().name = name
    path = gds.with_name(f"{name}.gds")
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the capacitor bank into OUT/bank")
    parser.add_argument("--out", default="build")
    parser.add_argument("--twin", help="also write the GDS again with its top cell under this name")
    args = parser.parse_args(argv)
    target = build(block(), args.out)
    print(f"wrote {target / (NAME + '.gds')}")
    if args.twin:
        print(f"wrote {twin(target / (NAME + '.gds'), args.twin)}")


if __name__ == "__main__":
    main()
