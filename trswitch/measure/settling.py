import numpy as np

from .error import MeasureError, series


def settling_time(time, envelope_db, edge, level_db, tolerance_db=1.0):
    """Seconds from the edge until the envelope enters level_db +- tolerance_db for good."""
    time = series("time", time)
    envelope = np.asarray(envelope_db, dtype=float)
    if envelope.shape != time.shape:
        raise MeasureError(f"{envelope.size} envelope values against {time.size} times")
    if np.any(np.isnan(envelope)) or not np.isfinite(level_db) or not np.isfinite(edge):
        raise MeasureError("envelope, level and edge must be numbers")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must be strictly increasing")
    if not tolerance_db > 0:
        raise MeasureError(f"tolerance {tolerance_db} dB must be positive")

    after = time >= edge
    if not np.any(after):
        raise MeasureError(f"no envelope sample after the edge at {edge:.6g} s (last at {time[-1]:.6g} s)")
    times, values = time[after], envelope[after]
    outside = np.abs(values - level_db) > tolerance_db
    if outside[-1]:
        raise MeasureError(f"the envelope never stays within {tolerance_db:g} dB of {level_db:.3f} dB "
                           f"(last sample {values[-1]:.3f} dB at {times[-1]:.6g} s)")
    if not np.any(outside):
        return 0.0

    # interpolate the band crossing between the last sample outside and the first one inside
    last = np.flatnonzero(outside)[-1]
    start, end = values[last], values[last + 1]
    if not np.isfinite(start):
        return float(times[last + 1] - edge)
    bound = level_db + tolerance_db if start > level_db else level_db - tolerance_db
    share = (bound - start) / (end - start)
    return float(times[last] + share * (times[last + 1] - times[last]) - edge)
