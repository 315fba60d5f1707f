"""Filter benches for signoff: `op` (supply current, output CM) and `ac` (tuning search, then the AC figures)."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ustena import design, filter_bench  # noqa: E402
from ustena.bench import BenchError, environment, parameter, report  # noqa: E402
from ustena.spice import SimulationError  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["op"], ["ac"]):
        raise SystemExit("usage: benches/filter.py op|ac")
    try:
        folder, header, netlist, vdd, vcm = environment()
        rload = parameter("rload")
        if not rload > 0:
            raise BenchError(f"SIGNOFF_RLOAD must be a positive resistance, not {rload:g} ohm")
        run = filter_bench.op if argv[0] == "op" else filter_bench.ac
        figures = run(folder, header, netlist, vdd, vcm, rload)
    except (BenchError, SimulationError, design.DesignError, OSError) as error:
        raise SystemExit(f"filter {argv[0]} bench: {error}")
    report(figures, f"filter {argv[0]}")


if __name__ == "__main__":
    sys.exit(main())
