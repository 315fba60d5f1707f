"""The filter's design table: one TOML file that the schematic, the layout and the benches read."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import bank_rc, cards, filter_rc, ota_model, synth
from .synth import AMPLIFIERS, CAPACITORS, RESISTORS

FORMAT = 1
PATH = Path(__file__).resolve().parent.parent / "blocks" / "filter_design.toml"

SECTIONS = {
    "response": {"wz_rad_s": float, "wp1_rad_s": float, "wp2_rad_s": float, "q": float,
                 "wp2_design_rad_s": float, "q_design": float, "amplifier_ugf_hz": float,
                 "amplifier_dc_gain_db": float},
    "bank": {"device": str, "unit_w_um": float, "unit_l_um": float, "unit_f": float, "wiring_f": float,
             "wiring_source": str, "fixed_units": int, "bits": int, "typical_code": int},
    "segment": {"device": str, "w_um": float, "l_um": float, "ohm": float},
    "tuning": {"replica_segments": int, "tau_s": float, "capacitor_factor": float, "source": str},
}
RESISTOR_KEYS = {"name": str, "stage": str, "source": str, "sink": str, "crossed": bool, "segments": int,
                 "ideal_ohm": float}
CAPACITOR_KEYS = {"name": str, "stage": str, "source": str, "sink": str, "banks": int}
AMPLIFIER_KEYS = {"name": str, "stage": str, "input": str, "output": str}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Design:
    response: dict
    bank: dict
    segment: dict
    tuning: dict
    resistors: tuple
    capacitors: tuple
    amplifiers: tuple
    figures: dict

    @property
    def typical_farad(self):
        return (self.bank["fixed_units"] + self.bank["typical_code"]) * self.bank["unit_f"]

    @property
    def amplifier(self):
        """The single-pole amplifier the table was predistorted for; 0 stands for no limit."""
        ugf, gain_db = self.response["amplifier_ugf_hz"], self.response["amplifier_dc_gain_db"]
        return synth.Amplifier(ugf or math.inf, 10 ** (gain_db / 20) if gain_db else math.inf)

    def segments(self):
        """{resistor: segment count}."""
        return {row["name"]: row["segments"] for row in self.resistors}


def typed(table, keys, where):
    """The table's entries, checked against {key: type}; a float may be written as an integer."""
    if not isinstance(table, dict):
        raise DesignError(f"{where} must be a table")
    missing = [key for key in keys if key not in table]
    if missing:
        raise DesignError(f"{where} lacks {', '.join(missing)}")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise DesignError(f"{where} holds unknown keys {', '.join(unknown)}")
    for key, kind in keys.items():
        value = table[key]
        accepted = (int, float) if kind is float else kind
        if isinstance(value, bool) != (kind is bool) or not isinstance(value, accepted):
            raise DesignError(f"{where}: {key} must be {kind.__name__}, not {value!r}")
        if kind in (int, float) and not (math.isfinite(value) and value >= 0):
            raise DesignError(f"{where}: {key} must be finite and not negative, not {value!r}")
    return dict(table)


def rows(table, name, keys, expected):
    """The array of tables [[name]], checked row by row and against the topology's (name, stage, nodes...)."""
    found = table.get(name)
    if not isinstance(found, list) or not found:
        raise DesignError(f"the design table has no [[{name}]] rows")
    checked = tuple(typed(row, keys, f"[[{name}]] row {number}") for number, row in enumerate(found, 1))
    fields = [key for key in keys if key not in ("segments", "ideal_ohm", "banks")]
    got = [tuple(row[key] for key in fields) for row in checked]
    if got != [tuple(entry) for entry in expected]:
        raise DesignError(f"the [[{name}]] rows do not follow the filter's topology: {', '.join(row[0] for row in got)}")
    return checked


def load(path=PATH):
    """The design table at path, whole and checked; DesignError names what is wrong."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"can't read the design table {path}: {error.strerror}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"the design table {path} is not TOML: {error}") from None

    if table.get("format") != FORMAT:
        raise DesignError(f"{path}: format {table.get('format')!r} is not {FORMAT}")
    try:
        sections = {name: typed(table.get(name), keys, f"[{name}]") for name, keys in SECTIONS.items()}
        resistors = rows(table, "resistor", RESISTOR_KEYS, RESISTORS)
        capacitors = rows(table, "capacitor", CAPACITOR_KEYS, CAPACITORS)
        amplifiers = rows(table, "amplifier", AMPLIFIER_KEYS, AMPLIFIERS)
        figures = table.get("figures")
        if not isinstance(figures, dict) or not figures:
            raise DesignError("[figures] is missing")
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None

    for row in resistors:
        if row["segments"] < 1:
            raise DesignError(f"{path}: {row['name']} has no segment")
    for row in capacitors:
        if row["banks"] < 1:
            raise DesignError(f"{path}: {row['name']} has no bank")
    for section, key in (("bank", "bits"), ("bank", "fixed_units"), ("segment", "l_um"), ("segment", "ohm"),
                         ("bank", "unit_f"), ("bank", "wiring_f"), ("tuning", "replica_segments"), ("tuning", "tau_s")):
        if not sections[section][key] > 0:
            raise DesignError(f"{path}: [{section}] {key} must be positive")
    if not 0 < sections["bank"]["typical_code"] < 2 ** sections["bank"]["bits"]:
        raise DesignError(f"{path}: the typical code is outside the bank")
    return Design(**sections, resistors=resistors, capacitors=capacitors, amplifiers=amplifiers, figures=figures)


# 12 fixed units; the typical code keeps 26 model units, the synthesis' capacitance of the 14-unit bank
BANK = {"device": cards.MIM_DEVICE, "unit_w_um": 2.0, "unit_l_um": 2.0, "fixed_units": 12, "bits": 5, "typical_code": 14}

# the bank's sizing in its units with their wiring: the card's spread with half a step to spare at each end of
# codes 1 to 30, and the simulated corners, which span less, further in
STUDY_BAND = (1.5, 29.5)
CORNER_BAND = (3.0, 28.0)
STUDY_CELSIUS = (-40.0, 85.0)

# the ac bench prints the replica's unit to 5 digits
REPLICA_UNIT_TOLERANCE = 1e-3

# one segment's mismatch is about 11 %, so the tuner's replica is a string that averages it to about 1.4 %
REPLICA_SEGMENTS = 64
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "filter.limits.toml"
GENERATOR = "python -m ustena.design"


def corners(path=LIMITS):
    """{name: cards.Passives} of the filter's locked corners."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"can't read the corners in {path}: {error}") from None
    found = {}
    for number, entry in enumerate(table.get("corner", []), 1):
        try:
            found[entry["name"]] = cards.Passives(entry["process"], entry.get("res", "typ"), entry.get("cap", "typ"),
                                                  float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise DesignError(f"{path}: corner {number} can't be read: {error}") from None
    if not found:
        raise DesignError(f"{path} names no corner")
    return found


def needed_code(passives, l_um, tau_s, bank, segments=REPLICA_SEGMENTS, body_tc=True):
    """The code n, not rounded, at which the replica's string times (fixed + n) units, each with its wiring, equals
    tau_s at these passives."""
    resistor = segments * cards.segment_ohm(l_um, passives, body_tc)
    unit = cards.mim_farad(bank["unit_w_um"], bank["unit_l_um"], passives) + bank["wiring_f"]
    return tau_s / (resistor * unit) - bank["fixed_units"]


def card_codes(l_um, tau_s, bank, limits=LIMITS):
    """The code each locked corner needs with the card's body coefficient at its temperature."""
    return {name: needed_code(passives, l_um, tau_s, bank) for name, passives in corners(limits).items()}


def simulated_codes(l_um, tau_s, bank, limits=LIMITS):
    """The code each locked corner needs in ngspice, which gives the resistor's body no temperature coefficient."""
    return {name: needed_code(passives, l_um, tau_s, bank, body_tc=False) for name, passives in corners(limits).items()}


def study_cases(limits=LIMITS):
    """{(res, cap, celsius): the corners with those passives}: every set of passives at both ends of the range."""
    sets = {}
    for name, passives in corners(limits).items():
        sets.setdefault((passives.res, passives.cap), []).append(name)
    return {(res, cap, celsius): names for (res, cap), names in sets.items() for celsius in STUDY_CELSIUS}


def study_name(res, cap, celsius):
    return f"{res}_{cap}_{'cold' if celsius < cards.TNOM else 'hot'}"


def study_codes(l_um, tau_s, bank, limits=LIMITS):
    """The code each case of the card study needs, with the card's body coefficient, the process at tt."""
    return {study_name(res, cap, celsius): needed_code(cards.Passives("tt", res, cap, celsius), l_um, tau_s, bank)
            for res, cap, celsius in study_cases(limits)}


def sizing_problems(study, simulated):
    """Each case whose code falls outside its band; an empty or missing set of cases is a problem too."""
    found = []
    for what, codes, (low, high) in (("card study", study, STUDY_BAND), ("simulated corner", simulated, CORNER_BAND)):
        if not codes:
            found.append(f"no {what} case")
            continue
        found += [f"{what} {name} needs code {code:.2f}, outside {low:g} to {high:g}"
                  for name, code in codes.items() if not low <= code <= high]
    return found


def check_sizing(study, simulated):
    problems = sizing_problems(study, simulated)
    if problems:
        raise DesignError("the bank's sizing fails: " + "; ".join(problems))


def generate(amplifier=synth.IDEAL, bank=BANK, limits=LIMITS, rc=filter_rc.PATH, wiring=bank_rc.PATH):
    """The design table's text, from the synthesis at the bank's typical capacitance; the design RC is the one measured
    on the filter (rc) where that measurement was made on the same resistors, else the card's. The wiring per unit
    comes from wiring, the bank's own file."""
    wiring_f, wiring_source = bank_rc.load(wiring)
    bank = dict(bank, wiring_f=wiring_f)
    unit = cards.mim_farad(bank["unit_w_um"], bank["unit_l_um"])
    typical = (bank["fixed_units"] + bank["typical_code"]) * unit
    capacitors = {name: typical for name in synth.CAPACITOR_NAMES}
    wp2, q = synth.design_point(capacitors, amplifier)
    ideal = synth.node_scaled(capacitors, wp2, q, amplifier)
    chosen = synth.choose_segment(ideal)
    # the replica's units carry the wiring that the schematic's bank lacks
    replica_unit = unit + wiring_f
    units = bank["fixed_units"] + bank["typical_code"]
    tau = REPLICA_SEGMENTS * chosen.segment_ohm * units * replica_unit * chosen.capacitor_factor
    source = ("card formulas at tt and 27 C: the replica's segments without the body coefficient, as ngspice has them, "
              "times the typical bank's units with their wiring, times the factor that puts the rounded filter's f3db "
              "on that of H(s)")
    # a design RC measured on the filter holds only for the resistors it was measured with
    measured = filter_rc.load(rc) if rc is not None else None
    if measured is not None and measured["segments"] == [chosen.segments[name] for name in synth.RESISTOR_NAMES]:
        tau = measured["tau_s"]
        source = (f"the filter's schematic at {measured['corner']}, by `{filter_rc.GENERATOR}`: code {measured['code']} "
                  f"gave f3db {measured['f3db_mhz']:.4g} MHz, so {measured['units']:.4g} units put it on that of H(s), "
                  "times the replica's R and unit there")
        # the filter's units still hold for a replica whose unit has changed since, such as by its wiring, so tau
        # follows the unit until the RC is measured again
        if abs(measured["replica_unit_f"] / replica_unit - 1) > REPLICA_UNIT_TOLERANCE:
            tau = measured["replica_r_ohm"] * replica_unit * measured["units"]
            source += (f", rescaled from the measured unit of {measured['replica_unit_f'] * 1e15:.4g} fF to "
                       f"{replica_unit * 1e15:.4g} fF: measure it again (make filter-rc)")

    codes = card_codes(chosen.l_um, tau, bank, limits)
    study = study_codes(chosen.l_um, tau, bank, limits)
    simulated = simulated_codes(chosen.l_um, tau, bank, limits)
    check_sizing(study, simulated)

    made = chosen.filter
    figures = synth.figures(made.response)
    w, quality = made.pole_pair(synth.TARGET.wp2)
    peaks = made.peaks()
    lines = [f"# Filter design table, written by `{GENERATOR}` (ustena/design.py from ustena/synth.py); edit those, not this file.",
             "# Resistors are whole res_xhigh_po_0p35 segments; each integrating capacitor is banks x (fixed_units + code units).",
             f"format = {FORMAT}", "",
             "[response]",
             f"wz_rad_s = {synth.TARGET.wz!r}", f"wp1_rad_s = {synth.TARGET.wp1!r}", f"wp2_rad_s = {synth.TARGET.wp2!r}",
             f"q = {synth.TARGET.q!r}", f"wp2_design_rad_s = {wp2:.6g}", f"q_design = {q:.6g}",
             "# the single-pole amplifier predistorted for, by default the OTA model's typical corner; 0 stands for no limit",
             f"amplifier_ugf_hz = {0.0 if math.isinf(amplifier.ugf_hz) else amplifier.ugf_hz:.6g}",
             f"amplifier_dc_gain_db = {0.0 if math.isinf(amplifier.dc_gain) else 20 * math.log10(amplifier.dc_gain):.4g}", "",
             "[bank]", f'device = "{bank["device"]}"', f'unit_w_um = {bank["unit_w_um"]!r}', f'unit_l_um = {bank["unit_l_um"]!r}',
             f"unit_f = {unit:.6g}",
             f"# the wiring that the extracted bank adds to every unit, from {bank_rc.PATH.name}",
             f"wiring_f = {wiring_f:.6g}", f"wiring_source = {toml_string(wiring_source)}",
             f'fixed_units = {bank["fixed_units"]}', f'bits = {bank["bits"]}',
             f'typical_code = {bank["typical_code"]}', "",
             "[segment]", f'device = "{cards.SEGMENT_DEVICE}"', f"w_um = {cards.SEGMENT_W!r}", f"l_um = {chosen.l_um!r}",
             f"ohm = {chosen.segment_ohm:.6g}", "",
             "[tuning]", f"replica_segments = {REPLICA_SEGMENTS}", f"tau_s = {tau:.6g}",
             f"capacitor_factor = {chosen.capacitor_factor:.6g}",
             f'source = "{source}"', ""]
    for name, stage, source, sink, crossed in synth.RESISTORS:
        lines += ["[[resistor]]", f'name = "{name}"', f'stage = "{stage}"', f'source = "{source}"', f'sink = "{sink}"',
                  f"crossed = {'true' if crossed else 'false'}", f"segments = {chosen.segments[name]}",
                  f"ideal_ohm = {ideal.resistors[name]:.6g}", ""]
    for name, stage, source, sink in synth.CAPACITORS:
        lines += ["[[capacitor]]", f'name = "{name}"', f'stage = "{stage}"', f'source = "{source}"', f'sink = "{sink}"',
                  "banks = 1", ""]
    for name, stage, inverting, output in synth.AMPLIFIERS:
        lines += ["[[amplifier]]", f'name = "{name}"', f'stage = "{stage}"', f'input = "{inverting}"', f'output = "{output}"', ""]
    lines += ["# the rounded filter with the amplifier above, its capacitors at the tuned typical value",
              "[figures]", f"f3db_hz = {figures.f3db_hz:.6g}", f"gain_8m75_db = {figures.gain_8m75_db:.4f}",
              f"gain_27m_db = {figures.gain_27m_db:.4f}", f"gain_32m_db = {figures.gain_32m_db:.4f}",
              f"passband_error_db = {chosen.passband_error_db:.4f}",
              f"wp1_rad_s = {made.real_pole(synth.TARGET.wp1):.6g}", f"wp2_rad_s = {w:.6g}", f"q = {quality:.5f}",
              f"notch_rad_s = {made.notch():.6g}",
              *(f"peak_{node} = {value:.5f}" for node, value in peaks.items()),
              f"segments_a_side = {sum(chosen.segments.values())}", "",
              "# the code each case needs, before rounding, in units with their wiring: each locked corner with the card's",
              "# body coefficient at its temperature, then without it as ngspice has it, then the card study's passives at",
              "# -40 C (cold) and 85 C (hot)",
              "[figures.card_codes]", *(f"{name} = {code:.3f}" for name, code in codes.items()), "",
              "[figures.simulated_codes]", *(f"{name} = {code:.3f}" for name, code in simulated.items()), "",
              "[figures.study_codes]", *(f"{name} = {code:.3f}" for name, code in study.items()), ""]
    return "\n".join(lines)


def toml_string(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the filter's design table.")
    parser.add_argument("path", nargs="?", default=str(PATH), help="where to write it (default: %(default)s)")
    parser.add_argument("--ugf", type=float, help="a single-pole amplifier of this unity-gain frequency in Hz and no gain "
                        "limit (default: the OTA model's typical corner, blocks/ota_model.toml)")
    parser.add_argument("--ideal", action="store_true", help="an ideal amplifier")
    arguments = parser.parse_args(argv)
    try:
        if arguments.ideal:
            amplifier = synth.IDEAL
        elif arguments.ugf is not None:
            amplifier = synth.Amplifier(arguments.ugf)
        else:
            amplifier = ota_model.typical()
        text = generate(amplifier)
    except (DesignError, synth.SynthesisError, ota_model.ModelError, filter_rc.RcError, bank_rc.BankRcError) as error:
        raise SystemExit(f"design table: {error}")
    Path(arguments.path).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.path).write_text(text)
    print(arguments.path)


if __name__ == "__main__":
    main()
