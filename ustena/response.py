"""The ac bench's figures from the filter's AC listing, every gain relative to the gain at 100 kHz."""

import math

import numpy as np

from . import loopgain, synth

# fewest listing points from 100 kHz to 15 MHz for the comparison with H(s)
PASSBAND_POINTS = 20


class ResponseError(ValueError):
    pass


def read(path, name):
    """The frequencies and the complex vector name of an ngspice wrdata listing (wr_singlescale, wr_vecnames)."""
    try:
        frequency, vectors = loopgain.read_ac(path, [name])
    except loopgain.LoopError as error:
        raise ResponseError(str(error)) from None
    return frequency, vectors[name]


def figures(frequency, response, target=synth.TARGET):
    """Droop, attenuation at 27 and 32 MHz, the -3 dB frequency and its error, and the largest error against H(s).

    Gains between listing points are interpolated linearly in dB against log frequency.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)

    # the listing
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise ResponseError("the frequencies and the response must be 1-D arrays of one length, at least 2")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ResponseError("a frequency or a response value is not finite")
    if not np.all(np.diff(frequency) > 0):
        raise ResponseError("the frequencies must be strictly increasing")
    if not math.isclose(frequency[0], synth.REFERENCE_HZ, rel_tol=1e-6):
        raise ResponseError(f"the listing starts at {frequency[0]:.6g} Hz, not at {synth.REFERENCE_HZ:g} Hz")
    low_stop, high_stop = synth.STOP_HZ
    if frequency[-1] < high_stop:
        raise ResponseError(f"the listing ends at {frequency[-1]:.4g} Hz, short of {high_stop:.4g} Hz")
    passband = frequency <= synth.PASSBAND_HZ[1]
    if np.count_nonzero(passband) < PASSBAND_POINTS:
        raise ResponseError(f"{np.count_nonzero(passband)} listing points up to {synth.PASSBAND_HZ[1]:.4g} Hz, "
                            f"fewer than {PASSBAND_POINTS}")
    if np.any(response == 0):
        raise ResponseError(f"the gain is zero at {frequency[np.argmax(response == 0)]:.6g} Hz")

    # gains
    log_frequency = np.log10(frequency)
    db = 20 * np.log10(np.abs(response / response[0]))

    def gain_at(hertz):
        return float(np.interp(math.log10(hertz), log_frequency, db))

    # first fall below -3 dB, between the two points that straddle it
    below = np.flatnonzero(db < -3.0)
    if not below.size:
        raise ResponseError(f"the gain stays within 3 dB of its value at 100 kHz up to the sweep's end at "
                            f"{frequency[-1]:.4g} Hz")
    index = below[0]
    fraction = (db[index - 1] + 3.0) / (db[index - 1] - db[index])
    f3db = 10 ** (log_frequency[index - 1] + fraction * (log_frequency[index] - log_frequency[index - 1]))

    # against H(s), at the listing's own points
    error = db[passband] - synth.gain_db(target.response, frequency[passband])

    return {"gain_8m75_db": gain_at(synth.DROOP_HZ), "atten_27m_db": -gain_at(low_stop),
            "atten_32m_db": -gain_at(high_stop), "f3db_mhz": float(f3db / 1e6),
            "f3db_err_pct": float(100 * (f3db / synth.f3db(target.response) - 1)),
            "hs_err_db": float(np.max(np.abs(error)))}
