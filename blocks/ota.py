"""The OTA laid out from the primitives: `python blocks/ota.py [--out build]` writes build/ota/ota.gds and ota.json.

The cells stand in two columns either side of one wiring channel, the bias at the bottom, then the CMFB1
amplifier, the first stage, the second stage with its loads, the CMFB2 divider and amplifier, and the
compensation capacitors at both ends."""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustena import Device, Mirror, Pair, ResArray  # noqa: E402
from ustena.mim import Mim  # noqa: E402
from ustena.place import Block, Placed, build  # noqa: E402

NAME = "ota"

# the channel's columns from left to right, twins side by side with an empty place between them,
# because two neighbouring columns of opposite signals count their coupling twice in the differential load
CHANNEL = ["vss", "ibias", "pb", "t4", "vbp", "t1", "t2a", "t2b", "t3", "fa", "fr", "f1p", None, "f1m", "a1d", "cz1",
           "cmc1", "o1p", None, "o1m", "inp", None, "inm", "vcm", "outp", None, "outm", "c2s", "cmc2", "a2d", "cz2",
           "vdd"]


def nmos_pair(w, l, nf, units, ga, da, gb, db, s, device="nfet_01v8_lvt"):
    request = Pair(device, w, l, nf, units, "ABBA", 1, "psub")
    return request, {"ga": ga, "da": da, "gb": gb, "db": db, "s": s, "vss": "vss"}


def pmos_pair(w, l, nf, units, pattern, ga, da, gb, db, s, device="pfet_01v8_lvt"):
    request = Pair(device, w, l, nf, units, pattern, 1, "nwell")
    return request, {"ga": ga, "da": da, "gb": gb, "db": db, "s": s, "vdd": "vdd"}


def placed(name, pair):
    request, nets = pair
    return Placed(name, request, nets)


def cells():
    """The rows of the floorplan from the bottom, each (left cell, right cell)."""
    bias_n = Placed("bias_n", Mirror("nfet_01v8", 4, 1, 1, "2:4:12:16:4:1:2:2:1", False, 1, "psub", rows=2),
                    {"ref": "ibias", "db": "t1", "dc": "t2a", "de": "t2b", "df": "t3", "dg": "pb", "dh": "vbp",
                     "di": "fa", "dj": "fr", "s": "vss", "vss": "vss"})
    bias_p = Placed("bias_p", Mirror("pfet_01v8", 4, 1, 1, "4:1", False, 1, "nwell"),
                    {"ref": "pb", "db": "t4", "s": "vdd", "vdd": "vdd"})
    mirror1 = Placed("mirror1", Mirror("nfet_01v8", 2, 1, 1, "1:1", False, 1, "psub"),
                     {"ref": "a1d", "db": "cmc1", "s": "vss", "vss": "vss"})
    amp1 = placed("amp1", pmos_pair(4, 0.5, 2, 4, "ABBA", "fa", "a1d", "fr", "cmc1", "t4", device="pfet_01v8"))
    followers = placed("followers", nmos_pair(5, 0.5, 1, 4, "o1p", "f1p", "o1m", "f1m", "vdd"))
    replica = Placed("replica", Device("nfet_01v8_lvt", 5, 0.5, 2, ring="psub"),
                     {"d": "vdd", "g": "vcm", "s": "fr", "b": "vss"})
    average = Placed("average", ResArray("res_high_po", 2, 3.4, "series", True, 1),
                     {"a": "f1p", "t1": "fa", "b": "f1m", "vss": "vss"})
    first = placed("input", nmos_pair(2, 0.3, 2, 4, "inp", "o1m", "inm", "o1p", "t1"))
    loads1 = placed("loads1", pmos_pair(1.2, 1, 1, 2, "ABAB", "cmc1", "o1m", "cmc1", "o1p", "vdd"))
    second = placed("second", nmos_pair(3, 0.3, 4, 4, "o1p", "outm", "o1m", "outp", "t2a"))
    forward = placed("forward", nmos_pair(3, 0.3, 4, 4, "inm", "outp", "inp", "outm", "t2b"))
    loads2 = placed("loads2", pmos_pair(4.2, 1, 1, 10, "ABAB", "cmc2", "outp", "cmc2", "outm", "vdd"))
    fixed = Placed("fixed", Mirror("pfet_01v8_lvt", 4, 1, 2, "1:4:4", True, 1, "nwell"),
                   {"ref": "vbp", "db": "outp", "dc": "outm", "s": "vdd", "vdd": "vdd"})
    divider = Placed("divider", ResArray("res_xhigh_po", 2, 30, "series", True, 1),
                     {"a": "outp", "t1": "c2s", "b": "outm", "vss": "vss"})
    amp2 = placed("amp2", nmos_pair(4, 0.5, 1, 4, "c2s", "a2d", "vcm", "cmc2", "t3"))
    loads3 = placed("loads3", pmos_pair(4, 1, 1, 4, "ABBA", "a2d", "a2d", "cmc2", "cmc2", "vdd"))
    zero1 = Placed("zero1", ResArray("res_high_po", 1, 7.6, "series", False, 1), {"a": "cz1", "b": "vss", "vss": "vss"})
    zero2 = Placed("zero2", ResArray("res_high_po", 1, 7.6, "series", False, 1), {"a": "cz2", "b": "vss", "vss": "vss"})

    # a MiM's top plate is the schematic's c0
    c1 = Placed("c1", Mim(25, 25, "left"), {"top": "cmc1", "bottom": "cz1"})
    c2 = Placed("c2", Mim(20, 20, "left"), {"top": "cmc2", "bottom": "cz2"})
    cd2p = Placed("cd2p", Mim(3, 3, "right"), {"top": "c2s", "bottom": "outp"})
    cd2m = Placed("cd2m", Mim(3, 3, "left"), {"top": "c2s", "bottom": "outm"})

    return [(bias_n, c1), (zero1, mirror1), (amp1, bias_p), (followers, replica), (average, first),
            (loads1, second), (forward, loads2), (fixed, divider), (cd2p, cd2m), (loads3, amp2), (zero2, c2)]


TWINS = [("o1p", "o1m"), ("outp", "outm"), ("inp", "inm"), ("f1p", "f1m")]


def ota_ports():
    """The schematic's ports, from the device table that xschem/ota.sch is generated from."""
    return tomllib.loads((ROOT / "blocks" / "ota.toml").read_text())["ports"]


def block():
    missing = [port for port in ota_ports() if port not in CHANNEL]
    if missing:
        raise ValueError(f"the channel holds no column for the ports {', '.join(missing)}")
    return Block(NAME, cells(), CHANNEL, TWINS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the OTA into OUT/ota")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    target = build(block(), args.out)
    print(f"wrote {target / (NAME + '.gds')}")


if __name__ == "__main__":
    main()
