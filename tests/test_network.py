import numpy as np
import pytest

from trswitch import measure

Z0 = 50.0


def port_waves(admittance, z0=Z0):
    """Port voltages and inflowing currents, each port driven in turn by a 1 V EMF behind z0."""
    points, ports, _ = admittance.shape
    voltages = np.empty((ports, ports, points), complex)
    currents = np.empty_like(voltages)
    for driven in range(ports):
        emf = np.zeros(ports)
        emf[driven] = 1.0
        for index, matrix in enumerate(admittance):
            voltage = np.linalg.solve(matrix + np.eye(ports) / z0, emf / z0)
            voltages[driven, :, index] = voltage
            currents[driven, :, index] = matrix @ voltage
    return voltages, currents


def expected_s(admittance, z0=Z0):
    unit = np.eye(admittance.shape[1])
    return np.array([(unit - z0 * matrix) @ np.linalg.inv(unit + z0 * matrix) for matrix in admittance])


def series_resistor(resistance, points=3):
    conductance = 1 / resistance
    return np.tile([[conductance, -conductance], [-conductance, conductance]], (points, 1, 1)).astype(complex)


FREQUENCY = np.array([2.3e9, 2.4e9, 2.5e9])


def test_series_resistor():
    network = measure.network(FREQUENCY, *port_waves(series_resistor(30.0)))
    assert measure.insertion_loss_db(network, 2, 1) == pytest.approx(np.full(3, 20 * np.log10(130 / 100)), abs=1e-9)
    assert measure.return_loss_db(network, 1) == pytest.approx(np.full(3, 20 * np.log10(130 / 30)), abs=1e-9)
    assert network.z0[0, 0] == Z0


def test_random_three_port():
    rng = np.random.default_rng(7)
    points = FREQUENCY.size
    admittance = rng.normal(size=(points, 3, 3)) / 80 + 1j * rng.normal(size=(points, 3, 3)) / 120
    admittance += np.eye(3) / 40
    network = measure.network(FREQUENCY, *port_waves(admittance))
    assert np.allclose(network.s, expected_s(admittance), atol=1e-12)


def test_port_order_on_a_one_way_network():
    admittance = series_resistor(20.0)
    admittance[:, 1, 0] += 0.03
    admittance[:, 1, 1] += 1 / 200
    voltages, currents = port_waves(admittance)
    forward = measure.network(FREQUENCY, voltages, currents)
    swapped = measure.network(FREQUENCY, voltages[::-1, ::-1], currents[::-1, ::-1])
    assert measure.insertion_loss_db(swapped, 1, 2) == pytest.approx(measure.insertion_loss_db(forward, 2, 1))
    assert measure.return_loss_db(swapped, 1) == pytest.approx(measure.return_loss_db(forward, 2))
    transmission = expected_s(admittance)
    assert measure.insertion_loss_db(forward, 2, 1) == pytest.approx(-20 * np.log10(abs(transmission[:, 1, 0])))
    assert measure.insertion_loss_db(forward, 1, 2) == pytest.approx(-20 * np.log10(abs(transmission[:, 0, 1])))
    assert abs(measure.insertion_loss_db(forward, 1, 2)[0] - measure.insertion_loss_db(forward, 2, 1)[0]) > 3
    assert np.allclose(forward.s, expected_s(admittance), atol=1e-12)


def test_outflowing_currents_read_wrong():
    voltages, currents = port_waves(series_resistor(30.0))
    network = measure.network(FREQUENCY, voltages, -currents)
    assert measure.insertion_loss_db(network, 2, 1)[0] < 0


def test_loss_at_one_frequency():
    admittance = series_resistor(30.0) * np.array([1.0, 2.0, 4.0])[:, None, None]
    network = measure.network(FREQUENCY, *port_waves(admittance))
    losses = measure.insertion_loss_db(network, 2, 1)
    assert measure.insertion_loss_db(network, 2, 1, frequency=2.4e9) == losses[1]
    assert measure.insertion_loss_db(network, 2, 1, frequency=2.45e9) == pytest.approx((losses[1] + losses[2]) / 2)
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.insertion_loss_db(network, 2, 1, frequency=2.6e9)


def test_bad_input():
    voltages, currents = port_waves(series_resistor(30.0))
    with pytest.raises(measure.MeasureError, match="not independent"):
        measure.network(FREQUENCY, voltages[[0, 0]], currents[[0, 0]])
    with pytest.raises(measure.MeasureError, match="one per port"):
        measure.network(FREQUENCY, voltages[:1], currents[:1])
    with pytest.raises(measure.MeasureError, match="strictly increasing"):
        measure.network(FREQUENCY[::-1], voltages, currents)
    network = measure.network(FREQUENCY, voltages, currents)
    for port in (0, 3):
        with pytest.raises(measure.MeasureError, match="not one of 1..2"):
            measure.return_loss_db(network, port)
