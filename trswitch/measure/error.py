import numpy as np


class MeasureError(ValueError):
    pass


def series(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds values that are not finite")
    return array
