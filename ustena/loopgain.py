"""Loop gain, crossover and phase margin from the two AC runs of a Tian probe in ngspice."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Margins:
    gain_db: float
    crossover_hz: float
    pm_deg: float


def read_ac(path, names):
    """The frequencies and the complex vectors names of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"can't read {path}: {error.strerror}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines or lines[0][1][0].casefold() != "frequency":
        raise LoopError(f"{path} has no header line of vector names starting with frequency")
    header = lines[0][1]

    # wrdata heads both columns of a complex vector with its name and a real vector's single column once
    columns = {}
    index = 1
    while index < len(header):
        pair = index + 1 < len(header) and header[index + 1] == header[index]
        columns.setdefault(header[index].casefold(), index if pair else None)
        index += 2 if pair else 1
    for name in names:
        if name.casefold() not in columns:
            raise LoopError(f"{path} lacks the vector {name}")
        if columns[name.casefold()] is None:
            raise LoopError(f"{path} holds {name} as a real vector, not a complex one")
    chosen = {name: columns[name.casefold()] for name in names}

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise LoopError(f"{path}:{number}: {len(fields)} fields under a header of {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number among {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise LoopError(f"{path} has fewer than 2 rows of data")

    data = np.array(rows)
    frequency = data[:, 0]
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise LoopError(f"{path}: the frequencies must be positive and strictly increasing")
    return frequency, {name: data[:, column] + 1j * data[:, column + 1] for name, column in chosen.items()}


def tian(voltage_run, current_run):
    """The loop gain T, positive and real at low frequency in a negative-feedback loop."""
    # The probe cuts the loop in one wire, and x is either end of the cut. The voltage source has its + terminal
    # on x and its - terminal on the other end, and the current source drives current from ground into x. Each
    # run gives v(x) and the source's i(), the current from + to - through it. The formula depends on both
    # orientations, and a reversed source gives a wrong T with no warning.
    a, b = np.asarray(voltage_run["v"], complex), np.asarray(voltage_run["i"], complex)
    c, d = np.asarray(current_run["v"], complex), np.asarray(current_run["i"], complex)
    return -1 / (1 - 1 / (2 * (b * c - a * d) + a + d))


def differential(run_p, run_m):
    """The differential-mode run of a probe pair injected at +1 on the p side and -1 on the m side."""
    return {key: (np.asarray(run_p[key], complex) - np.asarray(run_m[key], complex)) / 2 for key in ("v", "i")}


def _curve(frequency, response):
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise LoopError("the frequencies and the response must be 1-D arrays of one length, at least 2")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response)) and np.all(response != 0)):
        raise LoopError("the frequencies and the response must be finite and the response non-zero")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise LoopError("the frequencies must be positive and strictly increasing")
    return np.log10(frequency), 20 * np.log10(np.abs(response))


def _last_fall(log_frequency, db, what):
    """The index and fraction of the interval where db last falls through 0, linear in log frequency."""
    if db[0] < 0:
        raise LoopError(f"{what} is already below 0 dB at the lowest frequency ({db[0]:.3g} dB)")
    if db[-1] >= 0:
        raise LoopError(f"{what} does not fall through 0 dB by {10 ** log_frequency[-1]:.4g} Hz")
    above = db >= 0
    index = np.flatnonzero(above[:-1] & ~above[1:])[-1]
    return index, db[index] / (db[index] - db[index + 1])


def unity_crossing(frequency, gain):
    """The last frequency where |gain| falls through 1."""
    log_frequency, db = _curve(frequency, gain)
    index, fraction = _last_fall(log_frequency, db, "|gain|")
    return float(10 ** (log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index])))


def margins(frequency, t, at=100e3):
    """|T| in dB at the frequency at, and the last 0 dB crossover with its phase margin."""
    log_frequency, db = _curve(frequency, t)
    if not log_frequency[0] <= math.log10(at) <= log_frequency[-1]:
        low, high = 10 ** log_frequency[0], 10 ** log_frequency[-1]
        raise LoopError(f"{at:g} Hz is outside the sweep, {low:.4g} to {high:.4g} Hz")

    phase = np.degrees(np.unwrap(np.angle(np.asarray(t, complex))))
    if abs(phase[0]) > 90:
        raise LoopError(f"the phase of T at the lowest frequency is {phase[0]:.1f} deg, not within 90 deg of 0, "
                        "so the loop is not negative feedback")

    index, fraction = _last_fall(log_frequency, db, "|T|")
    crossover = 10 ** (log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
    pm = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    return Margins(gain_db=float(np.interp(math.log10(at), log_frequency, db)), crossover_hz=float(crossover),
                   pm_deg=float(pm))
