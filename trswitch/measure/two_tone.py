import math

import numpy as np

from .error import MeasureError, series
from .tones import resample, waveform

# samples per period of the highest tone on the uniform grid
POINTS = 32

# products below the tones by more than this share (-140 dBc) are numerical noise
FLOOR = 1e-7


def base_frequency(frequencies):
    """Largest frequency of which every tone is a whole multiple, to 1 Hz."""
    whole = [round(float(f)) for f in frequencies]
    if any(f <= 0 for f in whole):
        raise MeasureError(f"tone frequencies {frequencies} must be positive")
    base = 0
    for f in whole:
        base = math.gcd(base, f)
    return float(base)


def amplitudes(time, values, frequencies, periods=1):
    """Complex amplitude of each tone over the last whole periods of their common base."""
    time, values = waveform(time, values)
    frequencies = series("frequencies", frequencies)
    base = base_frequency(frequencies)
    if periods < 1:
        raise MeasureError(f"periods {periods} must be at least 1")
    span = periods / base
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"{time[-1] - time[0]:.6g} s of data is shorter than {periods} base periods "
                           f"of {base:.6g} Hz ({span:.6g} s)")
    points = int(math.ceil(span * frequencies.max() * POINTS))
    grid = time[-1] - span + np.arange(points) * span / points
    samples = resample(time, values, grid)
    kernel = np.exp(-2j * np.pi * np.outer(frequencies, grid))
    return 2 / points * kernel @ samples


def products(f1, f2):
    """The two third-order products next to the tones, the lower first."""
    low, high = sorted((float(f1), float(f2)))
    if not 0 < low < high:
        raise MeasureError(f"tones {f1} and {f2} must be positive and unequal")
    if 2 * low - high <= 0:
        raise MeasureError(f"tones {f1} and {f2} are too far apart for a third-order product below them")
    return 2 * low - high, 2 * high - low


def iip3_dbm(time, output, f1, f2, tone_dbm, periods=1):
    """Input IP3 in dBm from the output's tones and third-order products, for a given input power per tone.

    The products' power is averaged over both sidebands and the tones' over both tones."""
    tone_dbm = float(tone_dbm)
    if not math.isfinite(tone_dbm):
        raise MeasureError(f"tone power {tone_dbm} is not finite")
    lower, upper = products(f1, f2)
    levels = np.abs(amplitudes(time, output, [f1, f2, lower, upper], periods))
    tones, intermod = levels[:2], levels[2:]
    if not np.all(tones > 1e-3 * tones.max()) or not tones.max() > 0:
        raise MeasureError(f"a tone is missing from the output (tone amplitudes {tones[0]:.3g} and {tones[1]:.3g})")
    if not np.all(intermod > FLOOR * tones.max()):
        raise MeasureError("the output holds no third-order product above the numerical floor, so its IP3 is unbounded")
    ratio_db = 10 * math.log10(np.mean(tones ** 2) / np.mean(intermod ** 2))
    return tone_dbm + ratio_db / 2
