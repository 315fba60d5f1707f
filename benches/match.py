"""Match bench: the worst wiring-capacitance asymmetry between a matched cell's twin nets after extraction."""

import os
import sys
from pathlib import Path

from ustena.bench import report
from ustena.kit import NAME
from ustena.match import MatchError, capacitances, compare

USAGE = "usage: match.py CELL NET:NET [NET:NET ...]"


def twins(arguments):
    found = []
    for argument in arguments:
        nets = argument.split(":")
        if len(nets) != 2 or not all(NAME.match(net) for net in nets):
            raise SystemExit(f"match bench: twin {argument!r} is not NET:NET")
        found.append(tuple(nets))
    return found


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit(f"match bench: {USAGE}")
    cell, pairs = arguments[0], twins(arguments[1:])
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as missing:
        raise SystemExit(f"match bench: {missing} is not set")

    try:
        text = netlist.read_text()
    except OSError as error:
        raise SystemExit(f"match bench: can't read {netlist}: {error.strerror}")
    except UnicodeDecodeError:
        raise SystemExit(f"match bench: {netlist} is not text")

    try:
        match = compare(capacitances(text, cell), pairs)
        listing = [f"{comparison.label}: {comparison.values[0] * 1e15:.4g} fF, {comparison.values[1] * 1e15:.4g} fF, "
                   f"{comparison.percent:+.3f} %" for comparison in match.comparisons]
        (folder / "match.txt").write_text("\n".join(listing) + "\n")
    except (MatchError, OSError) as error:
        raise SystemExit(f"match bench: {error}")

    # the worst comparison, kept out of the form 'name = number' so that signoff does not read it
    worst = match.worst
    print(f"worst: {worst.sides[0]} {worst.values[0] * 1e15:.3g} fF against {worst.sides[1]} "
          f"{worst.values[1] * 1e15:.3g} fF")
    report({"cap_asym_pct": worst.percent, **{f"total_{net}_ff": farads * 1e15 for net, farads in match.totals.items()}},
           "match")


if __name__ == "__main__":
    main(sys.argv[1:])
