import numpy as np

from .error import MeasureError


def path_loss_db(emf, load):
    """20 log10((emf / 2) / load) in dB for a 50-ohm source and load, amplitudes in volts."""
    emf = np.asarray(emf, dtype=float)
    load = np.asarray(load, dtype=float)
    if not (np.all(np.isfinite(emf)) and np.all(np.isfinite(load))):
        raise MeasureError("source or load amplitude is not finite")
    if np.any(emf <= 0) or np.any(load <= 0):
        raise MeasureError("source and load amplitudes must be positive")
    loss = 20 * np.log10(emf / 2 / load)
    return float(loss) if loss.ndim == 0 else loss


def worse_loss_db(first, second):
    """The larger of two losses in dB."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if np.any(np.isnan(first)) or np.any(np.isnan(second)):
        raise MeasureError("a loss is not a number")
    worse = np.maximum(first, second)
    return float(worse) if worse.ndim == 0 else worse
