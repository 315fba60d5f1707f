"""ustena dev|pair|ring: draw a primitive into build/CELL."""

import argparse
import dataclasses
import sys

from . import build, kit
from .device import Device
from .guardring import GuardRing
from .pair import Pair


def positive_float(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None


def default(request, key):
    """The command's defaults are the Python class's own."""
    return {field.name: field.default for field in dataclasses.fields(request)}[key]


def parser():
    top = argparse.ArgumentParser(prog="ustena", description="Matched SKY130 layout primitives.")
    commands = top.add_subparsers(dest="command", required=True)

    def common(sub):
        sub.add_argument("--name", help="cell name (default: from the parameters)")
        sub.add_argument("--out", default="build", help="folder that receives CELL/ (default: build)")

    def mos(sub, request):
        devices = ", ".join(sorted(kit.MOS))
        sub.add_argument("device", help=f"kit MOS: {devices}")
        for key, text, kind in (("w", "finger width, um", positive_float),
                                ("l", "length, um", positive_float),
                                ("nf", "fingers", whole)):
            value = default(request, key)
            sub.add_argument(f"--{key}", type=kind, default=value, help=f"{text} (default: {value:g})")

    dev = commands.add_parser("dev", help="one device with its own tap ring")
    mos(dev, Device)
    common(dev)

    pair = commands.add_parser("pair", help="differential pair")
    mos(pair, Pair)
    units, pattern, dummies = (default(Pair, key) for key in ("units", "pattern", "dummies"))
    pair.add_argument("--units", type=whole, default=units,
                      help=f"units, A and B together (default: {units})")
    pair.add_argument("--pattern", default=pattern,
                      help=f"ABBA, ABAB or ABBA/BAAB (default: {pattern})")
    pair.add_argument("--dummies", type=whole, nargs="?", const=1, default=dummies,
                      help=f"dummies at each row end; bare --dummies means 1 (default: {dummies})")
    pair.add_argument("--ring", default=None,
                      help="psub or nwell (default: the device's own well, psub for NMOS, nwell for PMOS)")
    common(pair)

    ring = commands.add_parser("ring", help="guard ring alone around a box")
    ring.add_argument("kind", help="psub or nwell")
    ring.add_argument("--width", type=positive_float, required=True, help="box width, um")
    ring.add_argument("--height", type=positive_float, required=True, help="box height, um")
    ring.add_argument("--net", default=None, help="net of the ring (default: vss for psub, vdd for nwell)")
    common(ring)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    if args.command == "dev":
        request = Device(args.device, args.w, args.l, args.nf)
    elif args.command == "pair":
        request = Pair(args.device, args.w, args.l, args.nf, args.units, args.pattern,
                       args.dummies, args.ring)
    else:
        net = args.net or ("vss" if args.kind == "psub" else "vdd")
        request = GuardRing(args.kind, args.width, args.height, net)
    try:
        folder = build.cell(request, args.name, args.out)
    except (ValueError, RuntimeError) as error:
        print(f"ustena {args.command}: {error}", file=sys.stderr)
        return 2
    print(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
