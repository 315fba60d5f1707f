"""Stand-in for the filter's SAR tuner: a string of the filter's segments and one bank, searched in a single ngspice run."""

import argparse
import re
import sys
import tempfile
from pathlib import Path

from . import cards, kit
from .design import PATH, corners, load, needed_code, study_cases
from .spice import SimulationError, batch

PROGRAM = "python -m ustena.tune"
FREQUENCY = 1e6
FORCE = 0.1
ON, OFF = 1e-3, 1e12
CODE = re.compile(r"(?m)^code = (.*)$")

# kit corner names of the passives, and the combined library's files the replica loads
PARAMETERS = {"typ": "nom", "low": "low", "high": "high"}
RESCAP = {"typ": "typical", "low": "low", "high": "high"}
MODELS = ["continuous/models_global.spice", "continuous/models_resistors.spice", "continuous/models_capacitors.spice"]


class TuneError(RuntimeError):
    pass


def header(passives, seed=None):
    """Model lines for the replica at a corner of the passives; a seed draws one mismatch sample."""
    combined = kit.pdk_root() / "libs.tech" / "combined"
    rescap = f"rescap/res_{RESCAP[passives.res]}__cap_{RESCAP[passives.cap]}"
    files = [f"continuous/parameters_fet_{passives.process}.spice",
             f"continuous/parameters_res_{PARAMETERS[passives.res]}.spice",
             f"continuous/parameters_cap_{PARAMETERS[passives.cap]}.spice",
             *MODELS, f"{rescap}.spice", f"{rescap}__lin.spice"]
    missing = [name for name in files if not (combined / name).is_file()]
    if missing:
        raise TuneError(f"the kit has no {', '.join(missing)} under {combined}")

    mismatch = 0 if seed is None else 1
    lines = [f".param MC_MM_SWITCH={mismatch} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f'.include "{combined / name}"' for name in files]
    lines.append(f".temp {passives.celsius:g}")
    return lines


def replica(design):
    """A string of segments and one bank, every segment and unit its own instance so that each draws its own mismatch.

    Every unit has the bank's wiring per unit beside it, which the extracted bank shows and the MiM model lacks.
    """
    segment, bank = design.segment, design.bank
    model = f"{bank['device']} w={bank['unit_w_um']:g} l={bank['unit_l_um']:g}"

    def unit(name, top, bottom):
        return [f"X{name} {top} {bottom} {model}", f"C{name}_wiring {top} {bottom} {bank['wiring_f']:g}"]

    count = design.tuning["replica_segments"]
    joints = ["tune_force", *(f"tune_joint{number}" for number in range(1, count)), "0"]
    lines = ["* tuning replica: the string",
             f"Vtune_force tune_force 0 {FORCE:g}",
             *(f"Xtune_segment{number} {joints[number - 1]} {joints[number]} 0 {segment['device']} l={segment['l_um']:g}"
               for number in range(1, count + 1)),
             "",
             "* tuning replica: the bank, its fixed part half a unit short",
             "Vtune_drive tune_drive 0 dc 0 ac 1",
             "Vtune_sense tune_sense 0 dc 0"]
    for number in range(1, bank["fixed_units"]):
        lines += unit(f"tune_fixed{number}", "tune_sense", "tune_drive")
    lines += [*unit("tune_half1", "tune_sense", "tune_half"), *unit("tune_half2", "tune_half", "tune_drive"),
              f"Rtune_half tune_half 0 {OFF:g}"]
    for bit in range(bank["bits"]):
        for number in range(1, 2 ** bit + 1):
            lines += unit(f"tune_bit{bit}_{number}", f"tune_bit{bit}", "tune_drive")
        lines += [f"Rtune_on{bit} tune_bit{bit} tune_sense {OFF:g}", f"Rtune_off{bit} tune_bit{bit} 0 {ON:g}"]
    return lines


def search(design, scale=1.0, accepted=None):
    """The .control block: R by op, then one ac point per bit, MSB first; the code stays in const.tune_code.

    accepted(bit) gives more lines to run where the search keeps a bit, such as setting the filter's bit source.
    """
    tau = float(design.tuning["tau_s"])
    lines = [".control",
             "set num_threads=1",
             "setplot const",
             *(f"let tune_{name} = 0" for name in ("r_ohm", "code", "trial", "c", "rc")),
             "op",
             f"let tune_r_ohm = {FORCE:g} / (-i(vtune_force))",
             'echo "r_ohm = $&tune_r_ohm"']
    for bit in reversed(range(design.bank["bits"])):
        lines += [f"* bit {bit}",
                  f"let tune_trial = tune_code + {2 ** bit}",
                  f"alter rtune_on{bit} = {ON:g}",
                  f"alter rtune_off{bit} = {OFF:g}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let tune_c = imag(i(vtune_sense)) / (2 * pi * {FREQUENCY:g})",
                  f"let tune_rc = tune_r_ohm * {float(scale)!r} * tune_c",
                  f'echo "trial{bit} = $&tune_trial"',
                  f'echo "c{bit} = $&tune_c"',
                  f'echo "rc{bit} = $&tune_rc"',
                  f"if tune_rc <= {tau!r}",
                  "  let tune_code = tune_trial",
                  *(f"  {line}" for line in (accepted(bit) if accepted else [])),
                  "else",
                  f"  alter rtune_on{bit} = {OFF:g}",
                  f"  alter rtune_off{bit} = {ON:g}",
                  "end"]
    lines += ['echo "code = $&tune_code"', ".endc"]
    return lines


def deck(design, header, scale=1.0):
    title = (f"* tuning search: {design.tuning['replica_segments']} segments against one bank, "
             f"tau {design.tuning['tau_s']:g} s, R scaled by {scale:g}")
    return "\n".join([title, *header, "", *replica(design), "", *search(design, scale), "", ".end", ""])


def run(text, folder):
    """The code that a deck prints, run in batch in folder; raises TuneError if the run failed."""
    folder = Path(folder)
    try:
        output = batch(text, folder, "tune.sp", minutes=10)
    except SimulationError as error:
        raise TuneError(str(error)) from None
    found = CODE.findall(output)
    if len(found) != 1:
        raise TuneError(f"ngspice printed {len(found)} code lines, not one (see {folder / 'ngspice.log'})")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise TuneError(f"ngspice printed a garbled code: {found[0].strip()!r}")
    return int(found[0])


STUDY = Path(__file__).resolve().parent.parent / "doc" / "tuning_study.rst"
README = Path(__file__).resolve().parent.parent / "README.md"
CODE_TABLE = re.compile(r"(?m)^\| Corner \|.*\n\|[-|]+\n\| code \|.*\n\| code with `--card-tc` \|.*\n")


def study(design, folder):
    """[(passives, their corners, celsius, code, the card's code)] for each set of passives at both ends of the range."""
    found = []
    for (res, cap, celsius), names in study_cases().items():
        case = cards.Passives("tt", res, cap, celsius)
        scale = cards.body_tc_factor(design.segment["l_um"], case)
        code = run(deck(design, header(case), scale), Path(folder) / f"{res}_{cap}_{celsius:+.0f}")
        predicted = needed_code(case, design.segment["l_um"], design.tuning["tau_s"], design.bank,
                                design.tuning["replica_segments"])
        found.append((f"{res} R, {cap} C", ", ".join(names), celsius, code, predicted))
    return found


def study_report(cases):
    """The study's text; it ends by saying whether every case landed on a code from 1 to 30."""
    outside = [f"{passives} at {celsius:g} °C" for passives, _, celsius, code, _ in cases if not 1 <= code <= 30]
    lines = [f".. Generated by `{PROGRAM} --study` (ustena/tune.py); edit the generator, not this file.", "",
             "Tuning study with the card's temperature coefficient", "=" * 52, "",
             "ngspice gives the body of res_xhigh_po no temperature coefficient, so no corner shows how the tuner "
             "follows the resistor's drift with temperature.",
             "The study takes the passives of every locked corner of the filter to both ends of the temperature range, "
             "runs the tuning search on the replica with the kit's models, and multiplies the simulated resistance by what "
             "the card's body coefficient would add there.",
             "The transistors' process moves no resistor or capacitor, so each set of passives is run once.",
             "Every unit of the replica carries the wiring that the extracted bank adds to it, which no MiM corner moves, "
             "so the bank at code n is (fixed + n) times the unit at the corner plus that wiring.",
             "The last column is the code that the card's formulas ask for, before rounding.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Passives", "     - Corners", "     - Temperature",
             "     - Code", "     - Card"]
    for passives, names, celsius, code, predicted in cases:
        lines += [f"   * - {passives}", f"     - {names}", f"     - {celsius:g} °C", f"     - {code}", f"     - {predicted:.2f}"]
    lines.append("")
    if outside:
        lines.append(f"These cases need a code outside 1 to 30: {', '.join(outside)}.")
    else:
        lines.append(f"Every case lands on a code from 1 to 30, from {min(case[3] for case in cases)} "
                     f"to {max(case[3] for case in cases)}.")
    return "\n".join(lines) + "\n", not outside


def corner_codes(design, folder):
    """{corner: (code, code with the card's body coefficient at its temperature)} at every locked corner."""
    found = {}
    for name, passives in corners().items():
        scale = cards.body_tc_factor(design.segment["l_um"], passives)
        found[name] = (run(deck(design, header(passives)), Path(folder) / name),
                       run(deck(design, header(passives), scale), Path(folder) / f"{name}_card_tc"))
    return found


def code_table(codes):
    """The README's table of the corners' codes, without and with --card-tc."""
    names = list(codes)
    return "\n".join([f"| Corner | {' | '.join(names)} |", "|---" * (len(names) + 1) + "|",
                      f"| code | {' | '.join(str(codes[name][0]) for name in names)} |",
                      f"| code with `--card-tc` | {' | '.join(str(codes[name][1]) for name in names)} |"]) + "\n"


def with_code_table(text, table):
    """text with its one code table replaced; TuneError if it holds none or more than one."""
    found = len(CODE_TABLE.findall(text))
    if found != 1:
        raise TuneError(f"the README holds {found} code tables, not one")
    return CODE_TABLE.sub(lambda _: table, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Run the tuning search on a replica of the filter's segments and one bank.")
    parser.add_argument("--design", default=str(PATH), help="the design table (default: %(default)s)")
    models = parser.add_mutually_exclusive_group(required=True)
    models.add_argument("--corner", help="a corner of the filter's limits")
    models.add_argument("--header", help="a model header to include instead")
    parser.add_argument("--seed", type=int, help="draw one mismatch sample with this seed (with --corner)")
    parser.add_argument("--card-tc", action="store_true",
                        help="scale R by what the card's body coefficient adds at the corner's temperature (with --corner)")
    models.add_argument("--study", nargs="?", const=str(STUDY),
                        help="run the temperature study and write its report (default: %(const)s); exit 1 if a case is out of range")
    models.add_argument("--readme", nargs="?", const=str(README),
                        help="run the search at every corner, with and without --card-tc, and rewrite the code table "
                             "of the README (default: %(const)s)")
    parser.add_argument("--folder", help="where to run ngspice (default: a fresh temporary folder)")
    arguments = parser.parse_args(argv)

    try:
        design = load(arguments.design)
        scale = 1.0
        if arguments.study:
            with tempfile.TemporaryDirectory(prefix="tune_") as folder:
                text, covered = study_report(study(design, arguments.folder or folder))
            Path(arguments.study).write_text(text)
            print(arguments.study)
            return 0 if covered else 1
        if arguments.readme:
            readme = Path(arguments.readme)
            text = readme.read_text()
            with tempfile.TemporaryDirectory(prefix="tune_") as folder:
                table = code_table(corner_codes(design, arguments.folder or folder))
            readme.write_text(with_code_table(text, table))
            print(readme)
            return 0
        if arguments.header:
            if arguments.seed is not None or arguments.card_tc:
                raise TuneError("--seed and --card-tc need --corner, not --header")
            header_path = Path(arguments.header).resolve()
            if not header_path.is_file():
                raise TuneError(f"no model header {header_path}")
            models_lines = [f'.include "{header_path}"']
        else:
            known = corners()
            if arguments.corner not in known:
                raise TuneError(f"unknown corner {arguments.corner!r}: use {', '.join(known)}")
            if arguments.seed is not None and arguments.seed < 0:
                raise TuneError(f"the seed must not be negative, not {arguments.seed}")
            passives = known[arguments.corner]
            models_lines = header(passives, arguments.seed)
            if arguments.card_tc:
                scale = cards.body_tc_factor(design.segment["l_um"], passives)

        text = deck(design, models_lines, scale)
        if arguments.folder:
            code = run(text, arguments.folder)
        else:
            with tempfile.TemporaryDirectory(prefix="tune_") as folder:
                code = run(text, folder)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"tune: {error}", file=sys.stderr)
        return 2
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
