import numpy as np

from ..measure import compression, loss
from ..measure.error import MeasureError
from . import F0, level, plot

STEPS = 4

# the first step is the small-signal reference; the others span the compression
SMALL_SIGNAL_DBM = -5.0

# the node limit covers the powers up to this one, each read over the last third of its dwell, or the lowest
# compression step where every step lies above it
NODE_LIMIT_DBM = 15.0

# Each read step's gain may still move by what is left of its settling. Carried through the
# interpolation one step at a time, these moves together must stay below this.
SETTLING_DBM = 0.05

# what is left is the last third's drift times ratio / (1 - ratio), the ratio being that drift over the
# middle third's, as for a settling exponential
SLOWEST_RATIO = 0.75

# A last third that drifts by more than this must be settling, with a ratio from 0 to SLOWEST_RATIO. Below
# it, a ratio outside that range, or one that cannot be formed, counts as SLOWEST_RATIO.
DRIFT_FLOOR_DB = 0.002

# span of a gain reading (see level)
WINDOW = 24 / F0


def step_spans(time, step):
    """Start and end of each power step; the step index is -1 before the tone and k during step k.

    A step starts once the index has reached it, so the ramp from the step before is left out.
    """
    if np.max(step) > STEPS - 1 + 1e-3:
        raise MeasureError(f"the deck has more than {STEPS} power steps")
    spans = []
    for index in range(STEPS):
        later = np.flatnonzero(step > index - 1e-3)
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


def left_to_settle(middle, last):
    """Gain still to come after a middle and a last third that moved by middle and last dB.

    A drift above the floor that grows, stays or reverses is not settling, and no remainder can be given.
    """
    ratio = last / middle if middle else float("inf")
    if not 0 <= ratio <= SLOWEST_RATIO:
        if abs(last) > DRIFT_FLOOR_DB:
            raise MeasureError(f"a power step is not settling: its last third moved {last:+.4f} dB after "
                               f"{middle:+.4f} dB in its middle third")
        ratio = SLOWEST_RATIO
    return last * ratio / (1 - ratio)


def compression_point(powers, gains):
    return compression.p1db(powers[1:], gains[1:], reference_db=gains[0], quadratic=True)


def settling_shift(powers, gains, lefts):
    """How far P1dB moves in all if each step's gain moves on by what is left of its settling, one at a time."""
    figure = compression_point(powers, gains)
    shift = 0.0
    for index, left in enumerate(lefts):
        moved = np.array(gains, dtype=float)
        moved[index] += left
        try:
            shift += abs(compression_point(powers, moved) - figure)
        except MeasureError as error:
            raise MeasureError(f"a power step is not settled: the {left:+.4f} dB left at {powers[index]:.1f} dBm "
                               f"changes the bracket ({error})") from None
    return shift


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

    powers, gains, drifts, lefts, minima = [], [], [], [], []
    for index, (start, end) in enumerate(spans, 1):
        third = (end - start) / 3
        emf, settled = gain(end)
        _, earlier = gain(end - third)
        powers.append(10 * np.log10((emf / 2) ** 2 / 100 / 1e-3))
        gains.append(settled)
        drifts.append(settled - earlier)
        middle = earlier - gain(end - 2 * third)[1] if end - 2 * third - WINDOW >= start else 0.0
        try:
            lefts.append(left_to_settle(middle, drifts[-1]))
        except MeasureError as error:
            raise MeasureError(f"step {index} at {powers[-1]:.2f} dBm: {error}") from None
        minima.append(float(lowest[(time >= end - third) & (time <= end)].min()))

    for index, (power, value, drift, left, low) in enumerate(zip(powers, gains, drifts, lefts, minima), 1):
        print(f"step{index}_dbm = {power:.3f}")
        print(f"step{index}_gain_db = {value:.4f}")
        print(f"step{index}_drift_db = {drift:.4f}")
        print(f"step{index}_left_db = {left:.4f}")
        print(f"step{index}_min_v = {low:.4f}")

    below = [power for power in powers[1:] if power <= NODE_LIMIT_DBM + 0.05]
    node_power = max(below) if below else min(powers[1:])
    upto = [low for power, low in zip(powers, minima) if power <= node_power + 0.05]
    print(f"min_node_v = {min(upto):.4f}")
    print(f"node_power_dbm = {node_power:.3f}")

    if powers[0] > SMALL_SIGNAL_DBM:
        raise MeasureError(f"the reference step at {powers[0]:.1f} dBm is not small-signal "
                           f"(at most {SMALL_SIGNAL_DBM:g} dBm)")
    print(f"small_signal_gain_db = {gains[0]:.4f}")

    # the compression steps in order of power, whatever order the deck runs them in
    order = [0] + sorted(range(1, STEPS), key=lambda index: powers[index])
    powers, gains, lefts = ([values[index] for index in order] for values in (powers, gains, lefts))

    # A gain that stays within 1 dB up to the top step, and would still after what is left of every
    # step's settling, puts P1dB above that step, which is the figure as a lower bound.
    settled = [gain + left for gain, left in zip(gains, lefts)]
    if min(gains[1:]) > gains[0] - 1:
        if min(settled[1:]) <= settled[0] - 1:
            raise MeasureError(f"the gain at {powers[-1]:.1f} dBm is within 1 dB of the small-signal gain, but not "
                               f"once what is left of the settling has come")
        print(f"in_p1db_above_dbm = {powers[-1]:.3f}")
        print(f"in_p1db_dbm = {powers[-1]:.3f}")
        return

    figure = compression_point(powers, gains)
    shift = settling_shift(powers, gains, lefts)
    print(f"settling_shift_db = {shift:.4f}")
    if shift > SETTLING_DBM:
        raise MeasureError(f"the power steps are not settled: what is left of their settling would move P1dB "
                           f"by {shift:.3f} dB (at most {SETTLING_DBM:g} dB)")
    print(f"in_p1db_dbm = {figure:.3f}")
