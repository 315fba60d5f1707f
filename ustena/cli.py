"""ustena dev|pair|mirror|caparray|resarray|switch|ring: draw a primitive into build/CELL; ustena check: audit it and sign it off."""

import argparse
import dataclasses
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from . import build, kit
from .audit import AuditError, GeometryError, audit
from .caparray import CapArray
from .device import Device
from .guardring import GuardRing
from .mirror import Mirror
from .pair import Pair
from .record import RecordError
from .resarray import ResArray
from .switch import Switch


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

    mirror = commands.add_parser("mirror", help="current mirror")
    mos(mirror, Mirror)
    ratio, dummies = default(Mirror, "ratio"), default(Mirror, "dummies")
    mirror.add_argument("--ratio", default=ratio,
                        help=f"units of the reference, then of each output (default: {ratio})")
    mirror.add_argument("--centroid", action="store_true",
                        help="place every branch point-symmetric about the row's centre")
    mirror.add_argument("--dummies", type=whole, nargs="?", const=1, default=dummies,
                        help=f"dummies at each row end; bare --dummies means 1 (default: {dummies})")
    mirror.add_argument("--ring", default=None,
                        help="psub or nwell (default: the device's own well, psub for NMOS, nwell for PMOS)")
    common(mirror)

    bank = commands.add_parser("caparray", help="binary-weighted MiM capacitor bank")
    bank.add_argument("device", help="kit capacitor: cap_mim_m3_1")
    for key, text in (("w", "unit width, um"), ("l", "unit length, um")):
        value = default(CapArray, key)
        bank.add_argument(f"--{key}", type=positive_float, default=value, help=f"{text} (default: {value:g})")
    bits = default(CapArray, "bits")
    bank.add_argument("--bits", type=whole, default=bits, help=f"bits of the code (default: {bits})")
    bank.add_argument("--fixed", type=whole, default=None,
                      help="units of the fixed part, an even number; core slots left spare hold dummy units "
                           "tied to the ring, in point-symmetric pairs from the corners inwards "
                           "(default: the units that fill the core)")
    bank.add_argument("--dummies", type=whole, nargs="?", const=1, default=default(CapArray, "dummies"),
                      help="rings of dummy units round the core, 0 or 1; bare --dummies means 1 (default: 1)")
    common(bank)

    switch = commands.add_parser("switch", help="bank switch: one NMOS in an isolated p-well")
    mos(switch, Switch)
    for key, text in (("body", "net of the p-well and its p-tap ring"), ("well", "net of the n-well ring")):
        value = default(Switch, key)
        switch.add_argument(f"--{key}", default=value, help=f"{text} (default: {value})")
    common(switch)

    ring = commands.add_parser("ring", help="guard ring alone around a box")
    ring.add_argument("kind", help="psub, nwell or pwell_iso")
    ring.add_argument("--width", type=positive_float, required=True, help="box width, um")
    ring.add_argument("--height", type=positive_float, required=True, help="box height, um")
    ring.add_argument("--net", default=None,
                      help="net of the ring, or of a pwell_iso ring's p-well (default: vss for psub, "
                           "vdd for nwell, vcm for pwell_iso)")
    ring.add_argument("--well", default=None, help="net of a pwell_iso ring's n-well ring (default: vdd)")
    common(ring)

    resarray = commands.add_parser("resarray", help="resistor string")
    resarray.add_argument("device", help=f"kit resistor: {', '.join(sorted(kit.RESISTORS))}")
    segments, length, dummies = (default(ResArray, key) for key in ("segments", "l", "dummies"))
    resarray.add_argument("--segments", type=whole, default=segments,
                          help=f"segments of the string (default: {segments})")
    resarray.add_argument("--l", type=positive_float, default=length,
                          help=f"body length of a segment, um (default: {length:g})")
    resarray.add_argument("--parallel", action="store_true",
                          help="tie every segment from a to b, instead of a series string")
    resarray.add_argument("--taps", action="store_true", help="make every joint of a series string a port")
    resarray.add_argument("--dummies", type=whole, nargs="?", const=1, default=dummies,
                          help=f"dummies at each end; bare --dummies means 1 (default: {dummies})")
    common(resarray)

    check = commands.add_parser("check", help="audit a built cell, then DRC and LVS through signoff")
    check.add_argument("folder", help="the cell's folder, build/CELL")
    check.add_argument("--audit-only", action="store_true", help="run the ring, dummy and pattern audit alone")
    return top


def configuration(folder, root=Path(".")):
    """The signoff configuration under root/signoff/ whose layout for the cell is folder/CELL.gds."""
    name = Path(folder).name
    gds = (Path(folder) / f"{name}.gds").resolve()
    found = []
    for path in sorted((root / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        try:
            config = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path} cannot be read: {error}") from None
        library = config.get("library", {})
        layouts = {cell: library.get("layout", "") for cell in library.get("cells", [])}
        for entry in config.get("cell", []):
            layouts[entry.get("name")] = entry.get("layout", library.get("layout", ""))
        if name in layouts and layouts[name] and \
                (root / layouts[name].format(cell=name)).resolve() == gds:
            found.append(path)
    if not found:
        raise ValueError(f"no configuration under {root / 'signoff'} takes its layout of {name} from {gds}; "
                         "list the cell in one, or run --audit-only")
    if len(found) > 1:
        raise ValueError(f"{name} is listed by {len(found)} configurations ({', '.join(map(str, found))})")
    return found[0]


def check(args):
    folder = Path(args.folder)
    verdicts = audit(folder)
    for verdict in verdicts:
        for line in verdict.lines():
            print(line)
    passed = all(verdict.passed for verdict in verdicts)
    print(f"AUDIT {'PASS' if passed else 'FAIL'} {folder.name}", flush=True)
    if args.audit_only:
        return 0 if passed else 1

    config = configuration(folder)
    if shutil.which("signoff") is None:
        raise ValueError("signoff is not on PATH")
    command = ["signoff", "run", str(config), "--only", "drc,lvs", "-v"]
    print(" ".join(command), flush=True)
    status = subprocess.run(command).returncode
    return status if passed else 1


def main(argv=None):
    args = parser().parse_args(argv)
    if args.command == "check":
        try:
            return check(args)
        except (AuditError, GeometryError, RecordError, ValueError) as error:
            print(f"ustena check: {error}", file=sys.stderr)
            return 2
    if args.command == "dev":
        request = Device(args.device, args.w, args.l, args.nf)
    elif args.command == "pair":
        request = Pair(args.device, args.w, args.l, args.nf, args.units, args.pattern,
                       args.dummies, args.ring)
    elif args.command == "mirror":
        request = Mirror(args.device, args.w, args.l, args.nf, args.ratio, args.centroid,
                         args.dummies, args.ring)
    elif args.command == "caparray":
        request = CapArray(args.device, args.bits, args.w, args.l, args.fixed, args.dummies)
    elif args.command == "resarray":
        request = ResArray(args.device, args.segments, args.l, "parallel" if args.parallel else "series",
                           args.taps, args.dummies)
    elif args.command == "switch":
        request = Switch(args.device, args.w, args.l, args.nf, args.body, args.well)
    else:
        request = GuardRing(args.kind, args.width, args.height, args.net, args.well)
    try:
        folder = build.cell(request, args.name, args.out)
    except (ValueError, RuntimeError) as error:
        print(f"ustena {args.command}: {error}", file=sys.stderr)
        return 2
    print(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
