import math

import numpy as np
import pytest

from trswitch.measure import two_tone
from trswitch.measure.error import MeasureError
from trswitch.model import decks, fit
from trswitch.raw import Plot

OMEGA = 2 * math.pi * decks.F0


def chain_of(*matrices):
    result = np.eye(2, dtype=complex)
    for matrix in matrices:
        result = result @ matrix
    return result


def admittance_of(chain):
    (a, b), (c, d) = chain
    return np.array([[d / b, -(a * d - b * c) / b], [-1 / b, a / b]])


def arm(series, end_a, end_b, c_a=12e-12, c_b=12e-12):
    blocks = [np.array([[1, 1 / (1j * OMEGA * c)], [0, 1]]) for c in (c_a, c_b)]
    pi = chain_of(np.array([[1, 0], [end_a, 1]]), np.array([[1, 1 / series], [0, 1]]), np.array([[1, 0], [end_b, 1]]))
    return admittance_of(chain_of(blocks[0], pi, blocks[1]))


def test_inner_pi_of_a_known_arm():
    series = 1 / 13.3 + 1j * OMEGA * 60e-15
    end_a = 1e-4 + 1j * OMEGA * 950e-15
    end_b = 1.3e-3 + 1j * OMEGA * 430e-15
    found = fit.elements(arm(series, end_a, end_b), 12e-12, 12e-12)
    assert found["series"][0] == pytest.approx(1 / 13.3, rel=1e-9)
    assert found["series"][1] == pytest.approx(60e-15, rel=1e-6)
    assert found["end_a"][1] == pytest.approx(950e-15, rel=1e-9)
    assert found["end_b"][0] == pytest.approx(1.3e-3, rel=1e-9)
    assert found["end_b"][1] == pytest.approx(430e-15, rel=1e-9)


def test_ends_follow_the_arm_when_it_is_turned_round():
    end_a = 1e-4 + 1j * OMEGA * 950e-15
    end_b = 1.3e-3 + 1j * OMEGA * 430e-15
    turned = fit.elements(arm(1 / 13.3, end_b, end_a), 12e-12, 12e-12)
    assert turned["end_a"][1] == pytest.approx(430e-15, rel=1e-9)
    assert turned["end_b"][1] == pytest.approx(950e-15, rel=1e-9)


def plot_of(y, name="rx_on"):
    """The vectors that the arm deck writes for a two-port y, driven from 50-ohm sources of 1 V."""
    vectors = {}
    for column, drive in enumerate("ab"):
        source = np.zeros(2)
        source[column] = 1
        volts = np.linalg.solve(y + np.eye(2) / 50, source / 50)
        vectors[f"v(s{name}_{drive})"] = np.array([1.0 + 0j])
        for row, end in enumerate("ab"):
            vectors[f"v({name}_{drive}_{end})"] = np.array([volts[row]])
    return Plot("arms", "AC Analysis", "complex", "frequency", vectors)


def test_admittance_from_the_two_excitations():
    y = arm(1 / 13.3, 1e-4 + 1j * OMEGA * 950e-15, 1.3e-3 + 1j * OMEGA * 430e-15)
    assert np.allclose(fit.admittance(plot_of(y), "rx_on"), y, rtol=1e-9)


def test_missing_or_garbled_arm_run():
    y = arm(1 / 13.3, 1e-4j, 1e-4j)
    data = plot_of(y)
    broken = Plot(data.title, data.name, data.flags, data.scale, dict(data.vectors))
    broken.vectors["v(rx_on_a_b)"] = np.array([np.nan])
    with pytest.raises(MeasureError):
        fit.admittance(broken, "rx_on")
    with pytest.raises(KeyError):
        fit.admittance(data, "tx_on")


def test_inductive_block_fails():
    vectors = {"v(rx_a)": np.array([0.5 + 0.1j]), "v(srx_a)": np.array([1.0 + 0j])}
    with pytest.raises(MeasureError):
        fit.block_capacitance(Plot("b", "AC", "complex", "frequency", vectors), "rx", "a")


def test_time_constant_of_a_known_pole():
    frequency = np.logspace(3, 10, 281)
    tau = 100e-9
    found = fit.time_constant(frequency, 1 / (1 + 2j * np.pi * frequency * tau))
    assert found == pytest.approx(tau, rel=0.01)
    with pytest.raises(MeasureError):
        fit.time_constant(frequency, np.ones(frequency.size))


def synthetic_run(amplitude, k3, k5, impedance):
    """Ant voltage of two tones plus the products that a current k3 v^3 + k5 v^5 drives into impedance,
    iterated until the products include their own share of the current."""
    time = np.arange(0, decks.WINDOW + 5e-9, 5e-12)
    tones = amplitude * (np.cos(2 * np.pi * decks.F1 * time) + np.cos(2 * np.pi * decks.F2 * time))
    lower, upper = two_tone.products(decks.F1, decks.F2)
    ant = tones
    for _ in range(20):
        current = two_tone.amplitudes(time, k3 * ant ** 3 + k5 * ant ** 5, [decks.F1, decks.F2, lower, upper])[2:]
        ant = tones + sum((-impedance * part * np.exp(2j * np.pi * frequency * time)).real
                          for part, frequency in zip(current, (lower, upper)))
    return time, ant


def test_compression_terms_of_a_known_current():
    impedance = np.array([22.0 - 4.0j, 22.0 + 4.0j])
    runs = [synthetic_run(amplitude, 2e-4, 1e-3, impedance[0]) for amplitude in (0.45, 0.67)]
    found = fit.compression_terms(runs, impedance)
    assert found["k3"] == pytest.approx(2e-4, rel=0.03)
    assert found["k5"] == pytest.approx(1e-3, rel=0.03)


def test_compression_needs_two_levels():
    impedance = np.array([22.0, 22.0])
    with pytest.raises(MeasureError):
        fit.compression_terms([synthetic_run(0.45, 2e-4, 1e-3, 22.0)], impedance)
