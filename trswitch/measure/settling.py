import numpy as np

from .error import MeasureError, series


def settling_time(time, values, edge, level, tolerance=1.0):
    """Seconds from the edge until the values enter level +- tolerance for good (an envelope in dB, say)."""
    time = series("time", time)
    envelope = np.asarray(values, dtype=float)
    if envelope.shape != time.shape:
        raise MeasureError(f"{envelope.size} values against {time.size} times")
    if np.any(np.isnan(envelope)) or not np.isfinite(level) or not np.isfinite(edge):
        raise MeasureError("values, level and edge must be numbers")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must be strictly increasing")
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance} must be positive")

    after = time >= edge
    if not np.any(after):
        raise MeasureError(f"no sample after the edge at {edge:.6g} s (last at {time[-1]:.6g} s)")
    times, values = time[after], envelope[after]
    outside = np.abs(values - level) > tolerance
    if outside[-1]:
        raise MeasureError(f"the values never stay within {tolerance:g} of {level:.4g} "
                           f"(last sample {values[-1]:.4g} at {times[-1]:.6g} s)")
    if not np.any(outside):
        return 0.0

    # interpolate the band crossing between the last sample outside and the first one inside
    last = np.flatnonzero(outside)[-1]
    start, end = values[last], values[last + 1]
    if not np.isfinite(start):
        return float(times[last + 1] - edge)
    bound = level + tolerance if start > level else level - tolerance
    share = (bound - start) / (end - start)
    return float(times[last] + share * (times[last + 1] - times[last]) - edge)
