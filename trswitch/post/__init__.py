"""Figures that .meas can't take, read from the raw file a bench writes into its run folder."""

import os
from pathlib import Path

import numpy as np

from .. import raw
from ..measure import tones
from ..measure.error import MeasureError

F0 = 2.4e9


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(where)


def plot(name):
    return raw.read(folder() / name)[-1]


def view_corner(data):
    """The corner whose delays the controller's view took, which must be one that was measured."""
    point = data["v(ctrl_point)"]
    if np.min(point) < 0.5:
        raise MeasureError("the controller view has no delays for this supply and temperature (ctrl_point 0); "
                           "add the corner to make view")
    return int(round(float(np.max(point))))


def edges(time, gate):
    """Times where a 0-to-1 gate signal crosses one half, rising and falling."""
    above = np.asarray(gate) > 0.5
    change = np.flatnonzero(above[1:] != above[:-1])
    rising = [time[i + 1] for i in change if above[i + 1]]
    falling = [time[i + 1] for i in change if not above[i + 1]]
    return rising, falling


def window(time, values, end, length):
    keep = (time >= end - length) & (time <= end)
    if np.count_nonzero(keep) < 8:
        raise MeasureError(f"too few samples in {end - length:.4g} s to {end:.4g} s")
    return time[keep], values[keep]


def level(time, values, end):
    """f0 amplitude over the 20 whole cycles before end."""
    return tones.amplitude(*window(time, values, end, 24 / F0), F0, cycles=20)
