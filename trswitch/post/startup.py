import numpy as np

from ..measure import settling
from ..measure.error import MeasureError
from . import plot

# commanded bus levels as "vdd", "vhalf" or 0
ISOLATION = {"gtx": 0, "ctx": "vdd", "grx": 0, "crx": "vdd", "gsh": "vdd", "csh": "vhalf"}
RECEIVE = {"gtx": 0, "ctx": "vdd", "grx": "vdd", "crx": "vhalf", "gsh": 0, "csh": "vdd"}

# case, its vdd, the supply that arrives last, and the state it commands
CASES = [
    ("vdd_first", "v(vdd_first)", "v(vddl_first)", RECEIVE),
    ("vddl_first", "v(vdd_late)", "v(vdd_late)", RECEIVE),
    ("vdd_alone", "v(vdd_alone)", "v(vdd_alone)", ISOLATION),
]

VHALF_TOLERANCE = 0.02
BUS_TOLERANCE = 0.1


def arrival(time, supply):
    """First time the supply reaches 90% of its final value."""
    final = supply[-1]
    if not final > 0:
        raise MeasureError(f"supply ends at {final:.4g} V")
    above = np.flatnonzero(supply >= 0.9 * final)
    if above.size == 0 or above[0] == 0:
        raise MeasureError("supply does not ramp through 90%")
    index = above[0]
    share = (0.9 * final - supply[index - 1]) / (supply[index] - supply[index - 1])
    return time[index - 1] + share * (time[index] - time[index - 1])


def error(data, case, vdd, state, keep):
    """Worst deviation from the commanded levels, in units of each level's own tolerance."""
    vdd = vdd[keep]
    vhalf = data[f"v(x{case}.xdut.xcore.vhalf)"][keep]
    half = vdd / 2
    worst = np.abs(vhalf - half) / (VHALF_TOLERANCE * half)
    for bus, level in state.items():
        target = {"vdd": vdd, "vhalf": vhalf, 0: 0.0}[level]
        deviation = np.abs(data[f"v(x{case}.xdut.xcore.{bus})"][keep] - target) / (BUS_TOLERANCE * vdd)
        worst = np.maximum(worst, deviation)
    return worst


def main():
    data = plot("startup.raw")
    time = data["time"]
    times = {}
    for case, supply, later, state in CASES:
        vdd = data[supply]
        start = arrival(time, data[later])

        # from the last sample before the arrival, where vdd is already up
        keep = np.arange(time.size) >= np.flatnonzero(time <= start)[-1]
        if not np.all(vdd[keep] > 0):
            raise MeasureError(f"{case}: vdd is not up after {start * 1e6:.3f} us")
        worst = error(data, case, vdd, state, keep)
        try:
            times[case] = settling.settling_time(time[keep], worst, start, 0.0, 1.0)
        except MeasureError as problem:
            raise MeasureError(f"{case}: {problem}") from None
    for case, value in times.items():
        print(f"settle_{case}_us = {value * 1e6:.3f}")
    print(f"settle_us = {max(times.values()) * 1e6:.3f}")
