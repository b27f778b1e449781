import numpy as np
import skrf

from .error import MeasureError


def network(frequency, voltages, currents, z0=50.0, name=""):
    """S-parameters from port voltages and currents, one excitation per port."""
    frequency = np.asarray(frequency, dtype=float)
    voltages = np.asarray(voltages, dtype=complex)
    currents = np.asarray(currents, dtype=complex)
    if frequency.ndim != 1 or frequency.size == 0:
        raise MeasureError(f"frequency must be a non-empty 1-D array, got shape {frequency.shape}")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must be positive and strictly increasing")
    if voltages.ndim != 3 or voltages.shape != currents.shape:
        raise MeasureError(f"voltages {voltages.shape} and currents {currents.shape} must both be "
                           "(excitation, port, frequency)")
    excitations, ports, points = voltages.shape
    if excitations != ports:
        raise MeasureError(f"{excitations} excitations for {ports} ports; one per port is needed")
    if points != frequency.size:
        raise MeasureError(f"{points} points per port against {frequency.size} frequencies")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise MeasureError("port voltages or currents are not finite")
    if z0 <= 0:
        raise MeasureError(f"reference impedance {z0} must be positive")

    # rows are ports and columns excitations, per frequency
    incident = np.transpose(voltages + z0 * currents, (2, 1, 0)) / (2 * np.sqrt(z0))
    reflected = np.transpose(voltages - z0 * currents, (2, 1, 0)) / (2 * np.sqrt(z0))
    condition = np.linalg.cond(incident)
    if np.any(condition > 1e12):
        worst = frequency[np.argmax(condition)]
        raise MeasureError(f"the excitations are not independent at {worst:.6g} Hz "
                           f"(incident-wave matrix condition {condition.max():.3g})")

    # S = B A^-1, solved as A^T S^T = B^T
    s = np.swapaxes(np.linalg.solve(np.swapaxes(incident, 1, 2), np.swapaxes(reflected, 1, 2)), 1, 2)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0, name=name)


def _pick(network, out, into):
    count = network.nports
    for port in (out, into):
        if not isinstance(port, (int, np.integer)) or not 1 <= port <= count:
            raise MeasureError(f"port {port!r} is not one of 1..{count}")
    return np.abs(network.s[:, out - 1, into - 1])


def _at(network, values, frequency):
    if frequency is None:
        return values
    grid = network.f
    match = np.flatnonzero(np.isclose(grid, frequency, rtol=1e-9, atol=0))
    if match.size:
        return float(values[match[0]])
    if not grid[0] < frequency < grid[-1]:
        raise MeasureError(f"{frequency:.6g} Hz lies outside the sweep {grid[0]:.6g} to {grid[-1]:.6g} Hz")
    upper = np.searchsorted(grid, frequency)
    lower = upper - 1
    if np.isinf(values[lower]) or np.isinf(values[upper]):
        return float(np.inf)
    share = (frequency - grid[lower]) / (grid[upper] - grid[lower])
    return float(values[lower] + share * (values[upper] - values[lower]))


def _db(magnitude):
    # an exact zero (a perfect match) reads as an infinite loss
    with np.errstate(divide="ignore"):
        return -20 * np.log10(magnitude)


def insertion_loss_db(network, out, into, frequency=None):
    """-20 log10 |S(out, into)| in dB, ports numbered from 1."""
    return _at(network, _db(_pick(network, out, into)), frequency)


def return_loss_db(network, port, frequency=None):
    """-20 log10 |S(port, port)| in dB, ports numbered from 1."""
    return _at(network, _db(_pick(network, port, port)), frequency)
