import numpy as np

from .error import MeasureError
from .tones import waveform, resample, whole_periods

POINTS_PER_PERIOD = 256


def stack_shares(time, nodes, f0, cycles=1):
    """Peak voltage of each device over the peak across the stack, last whole cycles."""
    if len(nodes) < 3:
        raise MeasureError(f"a stack needs at least three nodes, got {len(nodes)}")
    if cycles < 1:
        raise MeasureError(f"cycles {cycles} must be at least 1")
    waves = [waveform(time, node) for node in nodes]
    index = whole_periods(waves[0][0], f0)
    if index.size < cycles:
        raise MeasureError(f"{cycles} cycles asked for, {index.size} whole cycles available")

    # the window starts on a period boundary, as in tone()
    grid = (index[-cycles] + np.arange(cycles * POINTS_PER_PERIOD + 1) / POINTS_PER_PERIOD) / f0
    grid = np.clip(grid, waves[0][0][0], waves[0][0][-1])
    window = [resample(wave_time, wave, grid) for wave_time, wave in waves]

    def peak(upper, lower):
        difference = upper - lower
        return (difference.max() - difference.min()) / 2

    total = peak(window[-1], window[0])
    if total == 0:
        raise MeasureError("no voltage across the stack")
    return np.array([peak(window[node + 1], window[node]) for node in range(len(window) - 1)]) / total


def worst_share(time, nodes, f0, cycles=1):
    """Largest device share of the stack peak voltage."""
    return float(stack_shares(time, nodes, f0, cycles).max())
