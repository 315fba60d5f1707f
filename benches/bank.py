"""Capacitor bank benches for signoff: `dnl CELL` (capacitance at every code) and `phase CELL` (each bit's w R C)."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustena import bank_bench, design  # noqa: E402
from ustena.bench import BenchError, environment, report  # noqa: E402
from ustena.spice import SimulationError  # noqa: E402

USAGE = "usage: benches/bank.py dnl|phase CELL"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] not in ("dnl", "phase") or not re.fullmatch(r"[A-Za-z_]\w*", argv[1]):
        raise SystemExit(USAGE)
    kind, cell = argv
    try:
        folder, header, netlist, vdd, vcm = environment()
        run = bank_bench.dnl if kind == "dnl" else bank_bench.phase
        figures = run(folder, header, netlist, vdd, vcm, cell)
    except (BenchError, SimulationError, design.DesignError, OSError) as error:
        raise SystemExit(f"bank {kind} bench: {error}")
    report(figures, f"bank {kind}")


if __name__ == "__main__":
    sys.exit(main())
