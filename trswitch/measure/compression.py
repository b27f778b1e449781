import numpy as np

from .error import MeasureError, series


def p1db(power_dbm, gain_db, drop_db=1.0):
    """Input power in dBm where the gain is drop_db below the gain at the lowest power."""
    power = series("input power", power_dbm)
    gain = series("gain", gain_db)
    if power.size != gain.size:
        raise MeasureError(f"{power.size} input powers against {gain.size} gains")
    if power.size < 2:
        raise MeasureError("a compression sweep needs at least two powers")
    if np.any(np.diff(power) <= 0):
        raise MeasureError("input powers must be strictly increasing")
    if not drop_db > 0:
        raise MeasureError(f"gain drop {drop_db} dB must be positive")

    target = gain[0] - drop_db
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasureError(f"gain never falls by {drop_db:g} dB between {power[0]:g} and {power[-1]:g} dBm "
                           f"(lowest gain {gain.min():.3f} dB against {gain[0]:.3f} dB small-signal)")
    upper = below[0]
    lower = upper - 1
    share = (gain[lower] - target) / (gain[lower] - gain[upper])
    return float(power[lower] + share * (power[upper] - power[lower]))
