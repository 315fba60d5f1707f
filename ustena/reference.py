"""The reference design's element values placed on our topology, the place of each found by matching values.

The reference (Design of Low-pass Anti-aliasing Filter with Variable Bandwidth, figure 2.4) lists R1 to R8 and
C1 to C3 but its schematic was lost, so we try every way of putting its elements on our ten resistor places and
three capacitor places. A way is kept when the reference's values there give wp1, wp2, Q and wz within 3 % of H(s),
and the kept ways are ranked by how far each element lies from our own node-scaled value at the reference's level.
"""

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import synth

RESISTORS = {"R1": 92e3, "R2": 74e3, "R3": 179e3, "R4": 64e3, "R5": 54e3, "R6": 55.7e3, "R7": 470e3, "R8": 195e3}
CAPACITORS = {"C1": 236e-15, "C2": 161.97e-15, "C3": 159.5e-15}
TOLERANCE = 0.03
SUMMING = ("rx", "ry", "rz", "rf")
REPORT = Path(__file__).resolve().parent.parent / "doc" / "reference.rst"
GENERATOR = "python -m ustena.reference"


class MappingError(ValueError):
    pass


@dataclass(frozen=True)
class Mapping:
    """{our place: the reference's element} for the resistors and the capacitors."""

    resistors: dict
    capacitors: dict

    def filter(self, resistors=RESISTORS, capacitors=CAPACITORS):
        try:
            return synth.Filter({place: resistors[name] for place, name in self.resistors.items()},
                                {place: capacitors[name] for place, name in self.capacitors.items()})
        except KeyError as missing:
            raise MappingError(f"the reference has no element {missing}") from None


@dataclass(frozen=True)
class Placed:
    mapping: Mapping
    errors: dict
    ours: dict
    score: float
    figure_errors: dict


def figure_errors(values, target=synth.TARGET):
    """Relative errors of wp1, wp2, Q and wz, in closed form, for {place: value} of resistors and capacitors."""
    wp1 = 1 / (values["r1f"] * values["c1"])
    wp2 = 1 / math.sqrt(values["ra"] * values["rb"] * values["c2"] * values["c3"])
    q = wp2 * values["rq"] * values["c2"]
    wz = wp2 * math.sqrt(1 + values["ra"] * values["rx"] / (values["rin"] * values["rz"]))
    return {"wp1": wp1 / target.wp1 - 1, "wp2": wp2 / target.wp2 - 1, "q": q / target.q - 1, "wz": wz / target.wz - 1}


def simulated_errors(mapping, resistors=RESISTORS, capacitors=CAPACITORS, target=synth.TARGET):
    """The same four errors read from the circuit's poles and notch, with ideal amplifiers."""
    made = mapping.filter(resistors, capacitors)
    wp2, q = made.pole_pair(target.wp2)
    return {"wp1": made.real_pole(target.wp1) / target.wp1 - 1, "wp2": wp2 / target.wp2 - 1,
            "q": q / target.q - 1, "wz": made.notch(target) / target.wz - 1}


def ours(capacitor_places, capacitors=CAPACITORS, target=synth.TARGET):
    """Our node-scaled resistors for the reference's capacitors on these places, the summing stage at level 1."""
    values = {place: capacitors[name] for place, name in capacitor_places.items()}
    return synth.node_scaled(values, target.wp2, target.q, target=target).resistors


def compare(mapping, our_values, resistors=RESISTORS):
    """(each place's error of the reference against ours, ours at the reference's level, the RMS log error)."""
    logs = {place: math.log(resistors[name] / our_values[place]) for place, name in mapping.resistors.items()}
    level = math.exp(np.mean([logs[place] for place in SUMMING]))
    scaled = {place: value * (level if place in SUMMING else 1) for place, value in our_values.items()}
    errors = {place: resistors[name] / scaled[place] - 1 for place, name in mapping.resistors.items()}
    score = math.sqrt(np.mean([math.log(1 + error) ** 2 for error in errors.values()]))
    return errors, scaled, score


def search(resistors=RESISTORS, capacitors=CAPACITORS, target=synth.TARGET, tolerance=TOLERANCE):
    """Every placement within tolerance on all four figures that uses each element, best first."""
    if len(capacitors) != len(synth.CAPACITOR_NAMES):
        raise MappingError(f"the reference must list {len(synth.CAPACITOR_NAMES)} capacitors, not {len(capacitors)}")
    for name, value in {**resistors, **capacitors}.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MappingError(f"{name} must be positive and finite, not {value!r}")

    names = list(resistors)
    found = []
    for order in itertools.permutations(capacitors):
        capacitor_places = dict(zip(synth.CAPACITOR_NAMES, order))
        our_values = ours(capacitor_places, capacitors, target)
        c = {place: capacitors[name] for place, name in capacitor_places.items()}

        def within(values, figure):
            return abs(figure_errors({**c, **values}, target)[figure]) <= tolerance

        # each figure depends on a few places only, so the search is pruned figure by figure
        base = {"rin": 1.0, "rx": 1.0, "rz": 1.0, "ra": 1.0, "rb": 1.0, "rq": 1.0}
        for r1f in names:
            if not within({**base, "r1f": resistors[r1f]}, "wp1"):
                continue
            for ra, rb in itertools.product(names, repeat=2):
                loop = {**base, "r1f": 1.0, "ra": resistors[ra], "rb": resistors[rb]}
                if not within(loop, "wp2"):
                    continue
                for rq in names:
                    if not within({**loop, "rq": resistors[rq]}, "q"):
                        continue
                    for rin, rx, rz in itertools.product(names, repeat=3):
                        if not within({**loop, "rq": resistors[rq], "rin": resistors[rin], "rx": resistors[rx],
                                       "rz": resistors[rz]}, "wz"):
                            continue
                        for r1in, ry, rf in itertools.product(names, repeat=3):
                            places = dict(zip(synth.RESISTOR_NAMES, (r1in, r1f, rin, rq, ra, rb, rx, ry, rz, rf)))
                            if set(places.values()) != set(names):
                                continue
                            mapping = Mapping(places, capacitor_places)
                            errors, scaled, score = compare(mapping, our_values, resistors)
                            values = {**c, **{place: resistors[name] for place, name in places.items()}}
                            found.append(Placed(mapping, errors, scaled, score, figure_errors(values, target)))
    if not found:
        raise MappingError(f"no placement of the reference's elements holds all four figures within {tolerance * 100:g} %")
    return sorted(found, key=lambda placed: placed.score)


def runner_up(ranked):
    """The best placement whose resistors sit elsewhere than the best one's."""
    best = ranked[0].mapping.resistors
    return next((placed for placed in ranked[1:] if placed.mapping.resistors != best), None)


def swapped(mapping, first, second):
    """The mapping with two of the reference's elements exchanged wherever they stand."""
    exchange = {first: second, second: first}
    return Mapping({place: exchange.get(name, name) for place, name in mapping.resistors.items()},
                   {place: exchange.get(name, name) for place, name in mapping.capacitors.items()})


PLACES = {"r1in": "first stage, input", "r1f": "first stage, feedback", "rin": "loop, input",
          "rq": "loop, damping (Q)", "ra": "loop, low-pass back to the band-pass integrator (crossed)",
          "rb": "loop, band-pass into the low-pass integrator", "rx": "summing, from the loop's input",
          "ry": "summing, from the band-pass output", "rz": "summing, from the low-pass output",
          "rf": "summing, feedback", "c1": "first stage", "c2": "band-pass integrator", "c3": "low-pass integrator"}


def table(header, rows):
    """A reStructuredText list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def report(ranked):
    """The comparison report's text."""
    best, second = ranked[0], runner_up(ranked)
    simulated = simulated_errors(best.mapping)
    capacitor_alternatives = [placed for placed in ranked[1:] if placed.mapping.resistors == best.mapping.resistors]
    trial = swapped(best.mapping, "R4", "R8")
    trial_errors = simulated_errors(trial)

    rows = []
    for place in synth.RESISTOR_NAMES:
        name = best.mapping.resistors[place]
        rows.append([name, f"{RESISTORS[name] / 1e3:g} kΩ", f"``{place}``, {PLACES[place]}",
                     f"{best.ours[place] / 1e3:.1f} kΩ", f"{best.errors[place] * 100:+.1f} %"])
    for place in synth.CAPACITOR_NAMES:
        name = best.mapping.capacitors[place]
        rows.append([name, f"{CAPACITORS[name] * 1e15:g} fF", f"``{place}``, {PLACES[place]}", "the reference's", ""])

    lines = [f".. Generated by `{GENERATOR}` (ustena/reference.py); edit the generator, not this file.", "",
             "Comparison with the reference values", "====================================", "",
             "*Design of Low-pass Anti-aliasing Filter with Variable Bandwidth*, figure 2.4, lists R1 to R8 and C1 to C3 "
             "for the 17 MHz mode, but its schematic did not survive, so where each element sits has to be found from the values.",
             "We try every way of putting the eight resistors on the ten resistor places of our topology (each element used "
             "at least once, so two places share a value) and the three capacitors on its three integrators.",
             f"A way is kept when the reference's values there give ωp1, ωp2, Q and ωz within {TOLERANCE * 100:g} % of H(s) "
             "(review finding 2), and the kept ways are ranked by the RMS of the log error between each reference element and "
             "our own value for that place.",
             "Our values are compared at the reference's impedance level: they are synthesised for the reference's own "
             "capacitors with our node scaling, and the summing stage, whose level is free, is set to the geometric mean "
             "of the four ratios of the reference's summing resistors to ours.", "",
             f"Of {len(ranked)} kept ways, this one fits best, with an RMS error of {best.score * 100:.1f} %.", "",
             *table(["Reference", "Value", "Place in our topology", "Ours", "Error"], rows), "",
             "Placed there with ideal amplifiers, the reference's values give the figures below, read from the circuit's "
             "poles and notch.", "",
             *table(["Figure", "H(s)", "Reference values", "Error"],
                    [["ωp1", f"{synth.TARGET.wp1 / 1e6:g} Mrad/s", f"{synth.TARGET.wp1 * (1 + simulated['wp1']) / 1e6:.2f} Mrad/s",
                      f"{simulated['wp1'] * 100:+.2f} %"],
                     ["ωp2", f"{synth.TARGET.wp2 / 1e6:g} Mrad/s", f"{synth.TARGET.wp2 * (1 + simulated['wp2']) / 1e6:.2f} Mrad/s",
                      f"{simulated['wp2'] * 100:+.2f} %"],
                     ["Q", f"{synth.TARGET.q:g}", f"{synth.TARGET.q * (1 + simulated['q']):.3f}", f"{simulated['q'] * 100:+.2f} %"],
                     ["ωz", f"{synth.TARGET.wz / 1e6:g} Mrad/s", f"{synth.TARGET.wz * (1 + simulated['wz']) / 1e6:.2f} Mrad/s",
                      f"{simulated['wz'] * 100:+.2f} %"]]), ""]
    if second is not None:
        moved = [f"{second.mapping.resistors[place]} on ``{place}``" for place in synth.RESISTOR_NAMES
                 if second.mapping.resistors[place] != best.mapping.resistors[place]]
        lines += [f"The next best way that puts the resistors elsewhere ({', '.join(moved)}) has an RMS error of "
                  f"{second.score * 100:.1f} %, {second.score / best.score:.1f} times the best one's.", ""]
    if capacitor_alternatives:
        other = capacitor_alternatives[0]
        lines += ["C2 and C3 differ by only 1.5 %, so their places are not told apart by value: with the two exchanged "
                  f"the RMS error is {other.score * 100:.1f} % and Q moves to "
                  f"{synth.TARGET.q * (1 + other.figure_errors['q']):.3f}. "
                  "We keep C2 on the band-pass integrator, which also follows the reference's numbering.", ""]
    lines += [f"With R4 and R8 exchanged, the damping resistor becomes 64 kΩ and Q falls to "
              f"{synth.TARGET.q * (1 + trial_errors['q']):.2f} ({trial_errors['q'] * 100:+.0f} %), so that placement "
              "fails the 3 % test, as review finding 2 asks.", ""]
    return "\n".join(lines)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the comparison with the reference values.")
    parser.add_argument("path", nargs="?", default=str(REPORT), help="where to write it (default: %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        text = report(search())
    except (MappingError, synth.SynthesisError) as error:
        raise SystemExit(f"reference comparison: {error}")
    Path(arguments.path).write_text(text)
    print(arguments.path)


if __name__ == "__main__":
    main()
