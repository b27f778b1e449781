import numpy as np

from ..measure import compression, loss
from ..measure.error import MeasureError
from . import level, plot

STEPS = 4

# the node limit covers the powers up to this one
NODE_LIMIT_DBM = 15.0

# a step is settled when its gain moves less than this over the last third of its dwell;
# at the 2 dB per 2 dBm slope above P1dB that moves the interpolated point by under 0.1 dB
DRIFT_DB = 0.05


def step_spans(time, step):
    """Start and end of each power step; the step index is -1 before the tone and k during step k."""
    spans = []
    for index in range(STEPS):
        later = np.flatnonzero(step > index - 1 + 1e-3)
        if later.size == 0:
            raise MeasureError(f"power step {index + 1} never starts")
        start = time[later[0]]
        if index + 1 < STEPS:
            after = np.flatnonzero(step > index + 1e-3)
            if after.size == 0:
                raise MeasureError(f"power step {index + 2} never starts")
            end = time[after[0] - 1]
        else:
            end = time[-1]
        spans.append((start, end))
    return spans


def main():
    data = plot("p1db.raw")
    time = data["time"]
    spans = step_spans(time, data["v(step)"])

    def gain(end):
        emf = level(time, data["v(tx_source)"], end)
        return emf, -loss.path_loss_db(emf, level(time, data["v(ant)"], end))

    nodes = [name for name in data.vectors if ".xatx." in name or ".xarx." in name]
    if len(nodes) != 28:
        raise MeasureError(f"expected 28 arm nodes in the raw file, found {len(nodes)}")
    lowest = np.min([data[name] for name in nodes], axis=0)

    powers, gains, drifts, minima = [], [], [], []
    for start, end in spans:
        emf, settled = gain(end)
        _, earlier = gain(end - (end - start) / 3)
        powers.append(10 * np.log10((emf / 2) ** 2 / 100 / 1e-3))
        gains.append(settled)
        drifts.append(abs(settled - earlier))
        minima.append(float(lowest[(time >= start) & (time <= end)].min()))

    for index, (power, value, drift, low) in enumerate(zip(powers, gains, drifts, minima), 1):
        print(f"step{index}_dbm = {power:.3f}")
        print(f"step{index}_gain_db = {value:.4f}")
        print(f"step{index}_drift_db = {drift:.4f}")
        print(f"step{index}_min_v = {low:.4f}")

    upto = [low for power, low in zip(powers, minima) if power <= NODE_LIMIT_DBM + 0.05]
    if not upto:
        raise MeasureError(f"no power step at or below {NODE_LIMIT_DBM:g} dBm")
    print(f"min_node_v = {min(upto):.4f}")

    # only the steps up to the first one past 1 dB enter the interpolation, so only they must settle
    past = [index for index, value in enumerate(gains) if index and value <= gains[0] - 1]
    used = past[0] + 1 if past else len(gains)
    drift = max(drifts[:used])
    if drift > DRIFT_DB:
        raise MeasureError(f"a power step is not settled: its gain moves {drift:.3f} dB over the last "
                           f"third of its dwell")
    if not past:
        print(f"in_p1db_above_dbm = {powers[-1]:.3f}")
        return
    print(f"in_p1db_dbm = {compression.p1db(powers[:used], gains[:used]):.3f}")
