import math

import numpy as np
from scipy.optimize import nnls

from ..measure.error import MeasureError
from ..measure.two_tone import amplitudes, products
from .decks import ARMS, F0, WINDOW, tones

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


# terms of the on tx channel's conductance fall, as the model card names them
TERMS = ("k_ds3", "k_sb3", "k_sb5")


def window_mean(time, values):
    return values - values[time >= time[-1] - WINDOW * (1 + 1e-9)].mean()


def products_at(time, values, centre):
    """Complex amplitudes of the lower and upper third-order products over the last window."""
    f1, f2 = tones(centre)
    return amplitudes(time, values, [f1, f2, *products(f1, f2)])[2:]


def term_waves(ds, sb):
    return {"k_ds3": ds ** 3, "k_sb3": sb ** 2 * ds, "k_sb5": sb ** 4 * ds}


def columns(run, transfer):
    """Products at ant per unit of each term, driven by the run's own tx arm node voltages, one row a product.

    The model's channel current is -fall * v_ds from tx_a to tx_b, so each term drives its wave into tx_a and
    out of tx_b, and reaches ant through the difference of the two transfers."""
    time = np.real(run["time"])
    a = window_mean(time, np.real(run["a"]))
    b = window_mean(time, np.real(run["b"]))
    ds, sb = a - b, (a + b) / 2
    across = np.asarray(transfer["v(ndut#tx_a)"]) - np.asarray(transfer["v(ndut#tx_b)"])
    if across.shape != (3,):
        raise MeasureError(f"the transfer to ant holds {across.size} points, not the lower, middle and upper")
    across = across[[0, 2]]
    if not np.all(np.isfinite(across)) or not np.all(np.abs(across) > 0):
        raise MeasureError("the transfer to ant needs one finite, non-zero value at each product")
    waves = term_waves(ds, sb)
    return np.array([across * products_at(time, waves[term], run["centre"]) for term in TERMS]).T


def stack(columns_by_run, measured_by_run):
    keys = list(columns_by_run)
    if not keys or set(keys) != set(measured_by_run):
        raise MeasureError("every fit run needs both its term columns and its measured products")
    matrix = np.concatenate([columns_by_run[key] for key in keys])
    target = np.concatenate([np.asarray(measured_by_run[key]) for key in keys])
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(target)) or not np.all(np.abs(target) > 0):
        raise MeasureError("a fit run holds no finite third-order product")
    return keys, matrix, target


# the third-order terms only take away conductance, and the fifth-order substrate term may take either sign
SIGNED = ("k_sb5",)


def scaled_nnls(matrix, target):
    """Least squares with every term but the signed ones kept non-negative, each column scaled to unit norm."""
    scale = np.linalg.norm(matrix, axis=0)
    if not np.all(scale > 0):
        raise MeasureError("a compression term makes no product in any fit run")
    signed = [index for index, term in enumerate(TERMS) if term in SIGNED]
    columns = matrix / scale
    solution, _ = nnls(np.hstack([columns, -columns[:, signed]]), target)
    found = solution[:len(TERMS)]
    found[signed] -= solution[len(TERMS):]
    return found / scale


def start(columns_by_run, measured_by_run):
    """First estimate of the terms, from the transistors' products against the columns, each product weighted alike."""
    _, matrix, target = stack(columns_by_run, measured_by_run)
    weight = 1 / np.abs(target)
    weighted = matrix * weight[:, None]
    solution = scaled_nnls(np.vstack([weighted.real, weighted.imag]), np.concatenate([(target * weight).real,
                                                                                          (target * weight).imag]))
    if not np.any(solution > 0):
        raise MeasureError("the fit found no compression term")
    return dict(zip(TERMS, map(float, solution)))


def corrected(terms, columns_by_run, measured_by_run, model_by_run):
    """One Gauss-Newton step on the log magnitude of every product, from the model's own products at the
    current terms, with the columns as the Jacobian's directions. Every unsigned term stays non-negative."""
    keys, matrix, target = stack(columns_by_run, measured_by_run)
    model = np.concatenate([np.asarray(model_by_run[key]) for key in keys])
    if model.shape != target.shape or not np.all(np.isfinite(model)) or not np.all(np.abs(model) > 0):
        raise MeasureError("a model run holds no finite third-order product")
    jacobian = (np.conj(model)[:, None] * matrix).real / np.abs(model)[:, None] ** 2
    now = np.array([terms[term] for term in TERMS])
    solution = scaled_nnls(jacobian, np.log(np.abs(target)) - np.log(np.abs(model)) + jacobian @ now)
    if not np.any(solution > 0):
        raise MeasureError("the fit found no compression term")
    return dict(zip(TERMS, map(float, solution)))


def misfit(measured_by_run, model_by_run):
    """Sum of the squared log-magnitude differences of the model's products from the transistors'."""
    keys = list(measured_by_run)
    if not keys or set(keys) != set(model_by_run):
        raise MeasureError("the model and the transistors were run at different fit points")
    target = np.abs(np.concatenate([np.asarray(measured_by_run[key]) for key in keys]))
    model = np.abs(np.concatenate([np.asarray(model_by_run[key]) for key in keys]))
    if model.shape != target.shape or not np.all(model > 0) or not np.all(target > 0) \
            or not np.all(np.isfinite(model)) or not np.all(np.isfinite(target)):
        raise MeasureError("a fit run holds no finite third-order product")
    return float(np.sum(np.log(model / target) ** 2))


def iip3_error(model, transistor):
    """The largest IIP3 difference of the model from the transistors, in dB, and the centre where it falls."""
    if not transistor or set(model) != set(transistor):
        raise MeasureError(f"model centres {sorted(model)} and transistor centres {sorted(transistor)} differ")
    errors = {centre: abs(model[centre] - transistor[centre]) for centre in transistor}
    if not all(math.isfinite(value) for value in errors.values()):
        raise MeasureError("an IIP3 is not finite")
    centre = max(errors, key=errors.get)
    return errors[centre], centre
