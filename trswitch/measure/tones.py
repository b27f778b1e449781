import math

import numpy as np
from scipy.interpolate import CubicSpline

from .error import MeasureError, series

# slack for whole-period counting, in periods
SLACK = 1e-9


def waveform(time, values, minus=None):
    time = series("time", time)
    values = series("values", values)
    if values.size != time.size:
        raise MeasureError(f"{values.size} values against {time.size} time points")
    if minus is not None:
        minus = series("minus", minus)
        if minus.size != time.size:
            raise MeasureError(f"{minus.size} minus values against {time.size} time points")
        values = values - minus
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time must not decrease")

    # a repeated time point keeps its last sample, because the spline needs distinct knots
    if np.any(step == 0):
        keep = np.append(step > 0, True)
        time, values = time[keep], values[keep]
    if time.size < 4:
        raise MeasureError(f"{time.size} distinct time points are too few")
    return time, values


def resample(time, values, grid):
    """Cubic spline through the samples, which ngspice places at uneven steps."""
    return CubicSpline(time, values)(grid)


def whole_periods(time, f0):
    """Indices of the whole periods of 1/f0 inside the time span."""
    if not f0 > 0:
        raise MeasureError(f"tone frequency {f0} must be positive")
    first = math.ceil(time[0] * f0 - SLACK)
    last = math.floor(time[-1] * f0 + SLACK)
    if last - first < 1:
        raise MeasureError(f"{time[0]:.6g} s to {time[-1]:.6g} s holds no whole period of {f0:.6g} Hz")
    return np.arange(first, last)


def tone(time, values, f0, minus=None, points_per_period=64):
    """Cycle centre times and complex f0 amplitudes, one per whole period."""
    time, values = waveform(time, values, minus)
    if points_per_period < 64:
        raise MeasureError(f"{points_per_period} points per period is too few; at least 64 are needed")
    index = whole_periods(time, f0)

    # periods start on multiples of 1/f0, so the phase refers to time zero
    offsets = np.arange(points_per_period) / points_per_period
    grid = (index[:, None] + offsets[None, :]) / f0
    samples = resample(time, values, np.clip(grid, time[0], time[-1]))
    kernel = np.exp(-2j * np.pi * offsets)
    amplitudes = 2 / points_per_period * samples @ kernel
    return (index + 0.5) / f0, amplitudes


def amplitude(time, values, f0, minus=None, cycles=1, points_per_period=64):
    """Magnitude of the f0 component over the last whole cycles, of values - minus if given."""
    if cycles < 1:
        raise MeasureError(f"cycles {cycles} must be at least 1")
    centres, amplitudes = tone(time, values, f0, minus, points_per_period)
    if amplitudes.size < cycles:
        raise MeasureError(f"{cycles} cycles asked for, {amplitudes.size} whole cycles available")
    return float(np.abs(np.mean(amplitudes[-cycles:])))


def envelope_db(time, values, f0, minus=None, points_per_period=64):
    """Cycle centre times and 20 log10 of the f0 amplitude of each cycle."""
    centres, amplitudes = tone(time, values, f0, minus, points_per_period)
    with np.errstate(divide="ignore"):
        return centres, 20 * np.log10(np.abs(amplitudes))
