"""The elliptic filter's response, and its active-RC synthesis with node scaling, predistortion and whole segments.

We build the filter as a cascade: a lossy integrator (pole wp1), a two-integrator loop with band-pass and low-pass
outputs (wp2, Q), and a summing stage that adds the loop's input and both outputs so that the numerator's s term
cancels and the zero lands at wz. Everything is fully differential, so a sign change is a crossed pair of wires;
the code works on one half, where a crossed resistor feeds the negated voltage of its source.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import linalg, optimize

from . import cards


class SynthesisError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    """H(s) = (s²/wz² + 1) / ((s/wp1 + 1)(s²/wp2² + s/(Q wp2) + 1)), in rad/s."""

    wz: float = 186.24e6
    wp1: float = 45.653e6
    wp2: float = 102.69e6
    q: float = 3.214

    def response(self, hertz):
        s = 2j * np.pi * np.asarray(hertz, dtype=float)
        return (s ** 2 / self.wz ** 2 + 1) / ((s / self.wp1 + 1) * (s ** 2 / self.wp2 ** 2 + s / (self.q * self.wp2) + 1))


TARGET = Target()

# frequencies of the specification's rows, and the reference point of every gain
REFERENCE_HZ = 100e3
DROOP_HZ = 8.75e6
STOP_HZ = (27e6, 32e6)
PASSBAND_HZ = (100e3, 15e6)
SEARCH_TOP_HZ = 1e9


@dataclass(frozen=True)
class Figures:
    f3db_hz: float
    gain_8m75_db: float
    gain_27m_db: float
    gain_32m_db: float


def gain_db(response, hertz):
    """The gain at each frequency relative to the gain at 100 kHz."""
    return 20 * np.log10(np.abs(response(np.atleast_1d(hertz))) / abs(response(np.array([REFERENCE_HZ]))[0]))


def f3db(response, top=SEARCH_TOP_HZ):
    """The first frequency above 100 kHz where the gain falls 3 dB below its value at 100 kHz."""
    grid = np.logspace(math.log10(REFERENCE_HZ), math.log10(top), 801)
    below = np.nonzero(gain_db(response, grid) < -3.0)[0]
    if not below.size:
        raise SynthesisError(f"the gain stays within 3 dB up to {top:.3g} Hz")
    upper = grid[below[0]]
    lower = grid[below[0] - 1]
    return optimize.brentq(lambda hertz: gain_db(response, hertz)[0] + 3.0, lower, upper, xtol=1e-3)


def figures(response):
    gains = gain_db(response, np.array([DROOP_HZ, *STOP_HZ]))
    return Figures(f3db(response), *(float(value) for value in gains))


def passband_error_db(response, target=TARGET):
    """The largest gain error against H(s) from 100 kHz to 15 MHz, both relative to 100 kHz."""
    grid = np.logspace(math.log10(PASSBAND_HZ[0]), math.log10(PASSBAND_HZ[1]), 301)
    return float(np.max(np.abs(gain_db(response, grid) - gain_db(target.response, grid))))


# topology: (name, stage, source, sink, crossed); an amplifier drives its output and holds its input at ground
AMPLIFIERS = (("ota1", "first", "x1", "v1"), ("ota2", "bandpass", "x2", "bp"),
              ("ota3", "lowpass", "x3", "lp"), ("ota4", "summing", "x4", "out"))
RESISTORS = (("r1in", "first", "in", "x1", False), ("r1f", "first", "v1", "x1", False),
             ("rin", "bandpass", "v1", "x2", False), ("rq", "bandpass", "bp", "x2", False),
             ("ra", "bandpass", "lp", "x2", True), ("rb", "lowpass", "bp", "x3", False),
             ("rx", "summing", "v1", "x4", False), ("ry", "summing", "bp", "x4", False),
             ("rz", "summing", "lp", "x4", False), ("rf", "summing", "out", "x4", False))
CAPACITORS = (("c1", "first", "v1", "x1"), ("c2", "bandpass", "bp", "x2"), ("c3", "lowpass", "lp", "x3"))
RESISTOR_NAMES = tuple(row[0] for row in RESISTORS)
CAPACITOR_NAMES = tuple(row[0] for row in CAPACITORS)
SCALED_NODES = ("v1", "bp", "lp")
NODES = ("x1", "v1", "x2", "bp", "x3", "lp", "x4", "out")


@dataclass(frozen=True)
class Amplifier:
    """A single-pole amplifier: unity-gain frequency and DC gain; an ideal one has neither limit."""

    ugf_hz: float = math.inf
    dc_gain: float = math.inf

    @property
    def ideal(self):
        return math.isinf(self.ugf_hz) and math.isinf(self.dc_gain)


IDEAL = Amplifier()


@dataclass(frozen=True)
class Filter:
    """Element values of the topology above: resistors in ohms, capacitors in farads."""

    resistors: dict
    capacitors: dict
    amplifier: Amplifier = field(default=IDEAL)

    def __post_init__(self):
        for names, values, kind in ((RESISTOR_NAMES, self.resistors, "resistor"),
                                    (CAPACITOR_NAMES, self.capacitors, "capacitor")):
            if set(values) != set(names):
                raise SynthesisError(f"the {kind}s must be {', '.join(names)}, not {', '.join(sorted(values))}")
            for name, value in values.items():
                if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                    raise SynthesisError(f"{name} must be positive and finite, not {value!r}")

    def matrices(self):
        """G, C and the source's columns g and c of (G + sC) v = -(g + sc) for a 1 V input."""
        index = {node: number for number, node in enumerate(NODES)}
        outputs = {output for _, _, _, output in AMPLIFIERS}
        size = len(NODES)
        g, c = np.zeros((size, size)), np.zeros((size, size))
        g_in, c_in = np.zeros(size), np.zeros(size)

        def branch(matrix, column, source, sink, value, sign):
            # current into each end: (sign * v(other end) - v(this end)) * value
            for here, there in ((sink, source), (source, sink)):
                if here == "in" or here in outputs:
                    continue
                row = index[here]
                matrix[row, row] -= value
                if there == "in":
                    column[row] += sign * value
                else:
                    matrix[row, index[there]] += sign * value

        for name, _, source, sink, crossed in RESISTORS:
            branch(g, g_in, source, sink, 1 / self.resistors[name], -1.0 if crossed else 1.0)
        for name, _, source, sink in CAPACITORS:
            branch(c, c_in, source, sink, self.capacitors[name], 1.0)

        # v(out) (s/ugf + 1/A0) + v(in-) = 0
        for _, _, inverting, output in AMPLIFIERS:
            row = index[output]
            g[row, index[inverting]] = 1.0
            if not math.isinf(self.amplifier.ugf_hz):
                c[row, row] = 1 / (2 * math.pi * self.amplifier.ugf_hz)
            if not math.isinf(self.amplifier.dc_gain):
                g[row, row] = 1 / self.amplifier.dc_gain
        return g, c, g_in, c_in

    def nodes(self, hertz):
        """{node: complex voltage per frequency} for a 1 V input."""
        g, c, g_in, c_in = self.matrices()
        s = 2j * np.pi * np.atleast_1d(np.asarray(hertz, dtype=float))
        systems = g[None, :, :] + s[:, None, None] * c[None, :, :]
        sources = -(g_in[None, :] + s[:, None] * c_in[None, :])
        voltages = np.linalg.solve(systems, sources[:, :, None])[:, :, 0]
        return {node: voltages[:, number] for number, node in enumerate(NODES)}

    def response(self, hertz):
        return self.nodes(hertz)["out"]

    def poles(self):
        """The natural frequencies in rad/s, the finite ones."""
        g, c, _, _ = self.matrices()
        values = linalg.eigvals(g, -c)
        return values[np.isfinite(values)]

    def pole_pair(self, near):
        """(w, Q) of the complex pole nearest to the frequency near."""
        complex_poles = [pole for pole in self.poles() if pole.imag > 1e-6 * abs(pole)]
        if not complex_poles:
            raise SynthesisError("the filter has no complex pole pair")
        pole = min(complex_poles, key=lambda pole: abs(math.log(abs(pole) / near)))
        return abs(pole), abs(pole) / (-2 * pole.real)

    def real_pole(self, near):
        real_poles = [pole for pole in self.poles() if abs(pole.imag) <= 1e-6 * abs(pole)]
        if not real_poles:
            raise SynthesisError("the filter has no real pole")
        return abs(min(real_poles, key=lambda pole: abs(math.log(abs(pole) / near))))

    def notch(self, target=TARGET):
        """The frequency in rad/s where the gain is least, within a factor of two of wz."""
        found = optimize.minimize_scalar(lambda hertz: abs(self.response(hertz)[0]),
                                         bounds=(target.wz / 4 / math.pi, target.wz / math.pi), method="bounded",
                                         options={"xatol": 1.0})
        return 2 * math.pi * found.x

    def peaks(self):
        """{node: largest |v| over frequency} for a 1 V input, the amplifiers' outputs only."""
        grid = np.logspace(3, 9, 601)
        voltages = self.nodes(grid)
        found = {}
        for _, _, _, node in AMPLIFIERS:
            magnitude = np.abs(voltages[node])
            top = int(np.argmax(magnitude))
            low, high = grid[max(top - 1, 0)], grid[min(top + 1, len(grid) - 1)]
            best = optimize.minimize_scalar(lambda hertz: -abs(self.nodes(hertz)[node][0]), bounds=(low, high),
                                            method="bounded", options={"xatol": low * 1e-6})
            found[node] = max(float(magnitude[top]), -float(best.fun))
        return found

    def scaled(self, factor):
        """Every capacitor times factor, which moves the response down in frequency by that factor."""
        return replace(self, capacitors={name: value * factor for name, value in self.capacitors.items()})


# the summing stage's feedback resistor against the first-order resistor; the reference has 54 kOhm against 92 kOhm
SUMMING_LEVEL = 0.6


def prototype(capacitors, wp2, q, target=TARGET, summing_level=SUMMING_LEVEL):
    """Element values before node scaling: unity gain in the first stage and equal loop resistors."""
    first, bandpass, lowpass = (capacitors[name] for name in CAPACITOR_NAMES)
    loop = 1 / (wp2 * math.sqrt(bandpass * lowpass))
    r1f = 1 / (target.wp1 * first)
    rin = 1 / (wp2 * bandpass)
    rq = q / (wp2 * bandpass)
    rf = summing_level * r1f
    ratio = (target.wz / wp2) ** 2
    rx = rf * ratio
    resistors = {"r1in": r1f, "r1f": r1f, "rin": rin, "rq": rq, "ra": loop, "rb": loop,
                 "rx": rx, "ry": rq * rx / rin, "rz": loop * rx / (rin * (ratio - 1)), "rf": rf}
    return resistors


def scale_node(resistors, node, factor):
    """Resistors that make the node's voltage factor times larger and leave every other node as it was."""
    inverting = next(inverting for _, _, inverting, output in AMPLIFIERS if output == node)
    scaled = dict(resistors)
    for name, _, source, sink, _ in RESISTORS:
        if sink == inverting and source != node:
            scaled[name] /= factor
        elif source == node and sink != inverting:
            scaled[name] *= factor
    return scaled


def node_scaled(capacitors, wp2, q, amplifier=IDEAL, target=TARGET, summing_level=SUMMING_LEVEL):
    """Every amplifier's output as large at its peak as the filter's output, and the summing stage at its level."""
    resistors = prototype(capacitors, wp2, q, target, summing_level)
    peaks = Filter(resistors, capacitors, amplifier).peaks()
    for node in SCALED_NODES:
        resistors = scale_node(resistors, node, peaks["out"] / peaks[node])

    # the three input resistors and the feedback resistor of the summing stage move together
    level = summing_level * resistors["r1f"] / resistors["rf"]
    for name in ("rx", "ry", "rz", "rf"):
        resistors[name] *= level
    return Filter(resistors, dict(capacitors), amplifier)


def predistort(capacitors, amplifier, target=TARGET, summing_level=SUMMING_LEVEL, rounds=60, tolerance=1e-9):
    """The design wp2 and Q whose filter, with this amplifier, has its pole pair at the target's."""
    wp2, q = target.wp2, target.q
    for _ in range(rounds):
        made = node_scaled(capacitors, wp2, q, amplifier, target, summing_level)
        w, quality = made.pole_pair(target.wp2)
        if abs(w / target.wp2 - 1) < tolerance and abs(quality / target.q - 1) < tolerance:
            return wp2, q
        wp2 *= target.wp2 / w
        q *= target.q / quality
        if not (0 < q < 100 and 0 < wp2 < 100 * target.wp2):
            raise SynthesisError(f"predistortion for a {amplifier.ugf_hz:.3g} Hz amplifier runs away (wp2 {wp2:.4g}, Q {q:.4g})")
    raise SynthesisError(f"predistortion for a {amplifier.ugf_hz:.3g} Hz amplifier does not settle in {rounds} rounds")


def design_point(capacitors, amplifier=IDEAL, target=TARGET, summing_level=SUMMING_LEVEL):
    """The wp2 and Q to synthesise for: the target's, predistorted unless the amplifier is ideal."""
    if amplifier.ideal:
        return target.wp2, target.q
    return predistort(capacitors, amplifier, target, summing_level)


def synthesize(capacitors, amplifier=IDEAL, target=TARGET, summing_level=SUMMING_LEVEL):
    """The node-scaled filter for these capacitors, predistorted for the amplifier."""
    wp2, q = design_point(capacitors, amplifier, target, summing_level)
    return node_scaled(capacitors, wp2, q, amplifier, target, summing_level)


# segment lengths the string's generator draws: 0.01 um steps from its least
SEGMENT_L = (0.51, 4.0, 0.01)


@dataclass(frozen=True)
class Rounded:
    """Resistors as whole segments of one length, and the capacitor factor that puts f3db back on the target."""

    l_um: float
    segment_ohm: float
    segments: dict
    filter: Filter
    capacitor_factor: float
    passband_error_db: float


def rounded(ideal, l_um, target=TARGET):
    """The filter with each resistor made of whole segments of length l_um, tuned back to the target's f3db."""
    segment = cards.segment_ohm(l_um, body_tc=False)
    segments = {name: max(1, round(value / segment)) for name, value in ideal.resistors.items()}
    made = replace(ideal, resistors={name: count * segment for name, count in segments.items()})
    factor = f3db(made.response) / f3db(target.response)
    tuned = made.scaled(factor)
    return Rounded(l_um, segment, segments, tuned, factor, passband_error_db(tuned.response, target))


def choose_segment(ideal, target=TARGET, lengths=SEGMENT_L):
    """The segment length whose rounded filter strays least from H(s) in the passband; the shorter one on a tie."""
    start, stop, step = lengths
    best = None
    for number in range(int(round((stop - start) / step)) + 1):
        candidate = rounded(ideal, round(start + number * step, 2), target)
        if best is None or candidate.passband_error_db < best.passband_error_db:
            best = candidate
    return best
