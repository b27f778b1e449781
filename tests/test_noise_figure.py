import numpy as np
import pytest

from trswitch import measure

K = 1.38064852e-23


def attenuator_noise(loss_db, kelvin, r_source=50.0):
    """Input-referred noise of a matched attenuator at kelvin, port resistor included."""
    return 4 * K * kelvin * r_source * 10 ** (loss_db / 10)


def test_attenuator_at_290_k():
    assert measure.noise_figure_db(attenuator_noise(3.0, 290.0), 50.0, 290.0 - 273.15) == pytest.approx(3.0, abs=1e-9)


def test_attenuator_at_358_k():
    ratio = 10 ** 0.3
    expected = 10 * np.log10(1 + (ratio - 1) * 358 / 290)
    figure = measure.noise_figure_db(attenuator_noise(3.0, 358.0), 50.0, 358.0 - 273.15)
    assert figure == pytest.approx(expected, abs=1e-9)
    assert abs(figure - 3.0) > 0.4


def test_array_and_resistor():
    noise = np.array([attenuator_noise(1.0, 300.0, 25.0), attenuator_noise(2.0, 300.0, 25.0)])
    figures = measure.noise_figure_db(noise, 25.0, 300.0 - 273.15)
    expected = 10 * np.log10(1 + (10 ** (np.array([1.0, 2.0]) / 10) - 1) * 300 / 290)
    assert figures == pytest.approx(expected, abs=1e-9)


def test_noise_below_the_port_resistor():
    with pytest.raises(measure.MeasureError, match="below the 50 ohm port resistor"):
        measure.noise_figure_db(attenuator_noise(0.5, 300.0), 50.0, 85.0)
    with pytest.raises(measure.MeasureError, match="below the 50 ohm port resistor"):
        measure.noise_figure_db([attenuator_noise(1.0, 300.0), 0.0], 50.0, 27.0)
