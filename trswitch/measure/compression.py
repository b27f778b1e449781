import numpy as np

from .error import MeasureError, series


def p1db(power_dbm, gain_db, drop_db=1.0, reference_db=None, quadratic=False):
    """Input power in dBm where the gain falls drop_db below the small-signal gain.

    The small-signal gain is reference_db, or the gain at the lowest power when none is given. Between the two
    powers that bracket the drop the curve is a straight line, or with quadratic the parabola through them and
    the neighbour nearer the straight line's crossing.
    """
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
    if reference_db is None:
        reference_db = gain[0]
    elif not np.isfinite(reference_db):
        raise MeasureError("small-signal gain is not finite")

    target = reference_db - drop_db
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasureError(f"gain never falls by {drop_db:g} dB between {power[0]:g} and {power[-1]:g} dBm "
                           f"(lowest gain {gain.min():.3f} dB against {reference_db:.3f} dB small-signal)")
    upper = below[0]
    if upper == 0:
        raise MeasureError(f"gain is already {reference_db - gain[0]:.3f} dB down at the lowest power, "
                           f"{power[0]:g} dBm, so the drop is not bracketed")
    lower = upper - 1
    share = (gain[lower] - target) / (gain[lower] - gain[upper])
    linear = power[lower] + share * (power[upper] - power[lower])

    if not quadratic:
        return float(linear)
    neighbours = [index for index in (lower - 1, upper + 1) if 0 <= index < power.size]
    if not neighbours:
        raise MeasureError(f"a parabola needs a third power beside {power[lower]:g} and {power[upper]:g} dBm")
    third = min(neighbours, key=lambda index: abs(power[index] - linear))
    nodes = sorted((lower, upper, third))
    curve = np.polynomial.Polynomial.fit(power[nodes], gain[nodes] - target, 2)
    roots = curve.roots()
    roots = np.sort(roots[np.abs(roots.imag) < 1e-9].real)
    inside = roots[(roots >= power[lower] - 1e-9) & (roots <= power[upper] + 1e-9)]
    if inside.size == 0:
        raise MeasureError(f"the parabola through {power[nodes]} dBm does not cross the target between "
                           f"{power[lower]:g} and {power[upper]:g} dBm")
    return float(inside[0])
