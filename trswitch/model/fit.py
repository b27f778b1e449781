import math

import numpy as np
from scipy.optimize import nnls

from ..measure.error import MeasureError
from ..measure.two_tone import amplitudes, products
from .decks import ARMS, F0, F1, F2

OMEGA = 2 * math.pi * F0


def vector(plot, name):
    values = np.asarray(plot[name])
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} in plot '{plot.name}' is empty or not finite")
    return values


def block_capacitance(plot, arm, end):
    """Block from a 50-ohm source, the capacitance of its reactance at f0."""
    node = f"{arm}_{end}"
    volts = vector(plot, f"v({node})")[0]
    current = (vector(plot, f"v(s{node})")[0] - volts) / 50
    impedance = volts / current
    if not impedance.imag < 0:
        raise MeasureError(f"block {node} is not capacitive at {F0:g} Hz ({impedance:.4g} ohm)")
    return float(-1 / (OMEGA * impedance.imag))


def admittance(plot, name):
    """Two-port y of an arm from its two excitations, at f0."""
    volts = np.zeros((2, 2), complex)
    amps = np.zeros((2, 2), complex)
    for column, drive in enumerate("ab"):
        run = f"{name}_{drive}"
        source = vector(plot, f"v(s{run})")[0]
        for row, end in enumerate("ab"):
            node = vector(plot, f"v({run}_{end})")[0]
            amps[row, column] = ((source if end == drive else 0) - node) / 50
            volts[row, column] = node
    if abs(np.linalg.det(volts)) < 1e-12 * np.abs(volts).max() ** 2:
        raise MeasureError(f"the two excitations of {name} are not independent")
    return amps @ np.linalg.inv(volts)


def inner_pi(y, c_a, c_b):
    """Series and end admittances between the blocks, with the blocks taken off both ends."""
    if abs(y[1, 0]) == 0:
        raise MeasureError("the arm passes nothing from a to b")
    chain = np.array([[-y[1, 1], -1], [-np.linalg.det(y), -y[0, 0]]]) / y[1, 0]
    strip_a = np.array([[1, 1 / (1j * OMEGA * c_a)], [0, 1]])
    strip_b = np.array([[1, 1 / (1j * OMEGA * c_b)], [0, 1]])
    inner = np.linalg.inv(strip_a) @ chain @ np.linalg.inv(strip_b)
    (a, b), (_, d) = inner
    return {"series": 1 / b, "end_a": (d - 1) / b, "end_b": (a - 1) / b}


def elements(y, c_a, c_b):
    """Conductance and capacitance of each element of the inner pi."""
    parts = inner_pi(y, c_a, c_b)
    return {key: (float(value.real), float(value.imag / OMEGA)) for key, value in parts.items()}


def arm_parameters(arms, blocks):
    """Model card entries from the arm and block runs at one corner."""
    parameters = {}
    for arm in ARMS:
        c_a = block_capacitance(blocks, arm, "a")
        c_b = block_capacitance(blocks, arm, "b")
        if abs(c_a - c_b) > 1e-3 * c_a:
            raise MeasureError(f"trsw_arm_{arm} has unequal blocks ({c_a:.4g} and {c_b:.4g} F); the model holds one")
        parameters[f"c_block_{arm}"] = 0.5 * (c_a + c_b)
        for state in ("on", "off"):
            parts = elements(admittance(arms, f"{arm}_{state}"), c_a, c_b)
            for key, prefix in (("series", ""), ("end_a", "a"), ("end_b", "b")):
                conductance, capacitance = parts[key]
                parameters[f"g{prefix}_{arm}_{state}"] = conductance
                parameters[f"c{prefix}_{arm}_{state}"] = capacitance
        if not parameters[f"g_{arm}_on"] > 0:
            raise MeasureError(f"trsw_arm_{arm} on has no series conductance")
    return parameters


def time_constant(frequency, transfer):
    """First-order time constant from the -3 dB point of a low-pass transfer."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(transfer))
    if frequency.size < 3 or gain.size != frequency.size or not np.all(np.isfinite(gain)):
        raise MeasureError("a transfer needs three or more finite points")
    corner = gain[0] / math.sqrt(2)
    below = np.flatnonzero(gain < corner)
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"the transfer does not fall by 3 dB between {frequency[0]:g} and {frequency[-1]:g} Hz")
    upper = below[0]
    lower = upper - 1
    share = (gain[lower] - corner) / (gain[lower] - gain[upper])
    crossing = math.exp(math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower])))
    return 1 / (2 * math.pi * crossing)


def control_parameters(plot, probes):
    """The slowest of the arms' gate and channel feeds at each speed."""
    frequency = np.real(vector(plot, "frequency"))
    taus = {}
    for speed in ("normal", "fast"):
        taus[f"tau_{speed}"] = max(time_constant(frequency, vector(plot, node))
                                   for arm in ARMS for node in probes(arm, speed))
    return taus


def product_terms(time, ant):
    """At each product: the measured amplitude and the projections of v^3 and v^5, over the window."""
    frequencies = [F1, F2, *products(F1, F2)]
    return [amplitudes(time, ant ** power, frequencies)[2:] for power in (1, 3, 5)]


def compression_terms(runs, impedance):
    """k3 and k5 of the current at ant, i = k3 v^3 + k5 v^5, from two-tone runs at two or more levels.

    The products' current flows into the impedance at ant, so each product is |z| times the
    current's projection. Each equation is scaled by its own product, so that every level counts alike."""
    rows, targets = [], []
    for time, ant in runs:
        measured, cube, fifth = product_terms(time, ant)
        for index in range(2):
            if not np.abs(measured[index]) > 0 or not np.abs(cube[index]) > 0:
                raise MeasureError("a two-tone run holds no third-order product")
            direction = cube[index] / abs(cube[index])
            scale = abs(impedance[index]) / abs(measured[index])
            rows.append([abs(cube[index]) * scale, (fifth[index] * np.conj(direction)).real * scale])
            targets.append(1.0)
    if len(runs) < 2:
        raise MeasureError("the fit needs two-tone runs at two levels")
    solution, _ = nnls(np.array(rows), np.array(targets))
    if not solution[0] > 0:
        raise MeasureError("the fit found no third-order term")
    return {"k3": float(solution[0]), "k5": float(solution[1])}
