import numpy as np
import pytest

from trswitch import measure

R = 50.0
GAIN = 10.0


def cubic_gain_db(power_dbm, coefficient):
    """Fundamental gain of GAIN * x - coefficient * x**3 driven by a sine of the given power into R."""
    amplitude = np.sqrt(2 * R * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))
    return 20 * np.log10(GAIN - 0.75 * coefficient * amplitude ** 2)


def exact_p1db(lowest_dbm, coefficient):
    """Input power whose gain is 1 dB below the gain at lowest_dbm."""
    lowest = 2 * R * 1e-3 * 10 ** (lowest_dbm / 10)
    target = 10 ** (-1 / 20) * (GAIN - 0.75 * coefficient * lowest)
    square = (GAIN - target) / (0.75 * coefficient)
    return 10 * np.log10(square / (2 * R * 1e-3))


@pytest.mark.parametrize("coefficient", [50.0, 400.0])
def test_cubic_compression(coefficient):
    power = np.arange(-40.0, exact_p1db(-40.0, coefficient) + 3, 0.25)
    found = measure.p1db(power, cubic_gain_db(power, coefficient))
    assert found == pytest.approx(exact_p1db(power[0], coefficient), abs=0.01)


def test_known_point():
    # with coefficient 4 * GAIN * (1 - 10**-0.05) / (3 * 0.01) the 1 dB point sits near -10 dBm
    coefficient = 4 * GAIN * (1 - 10 ** -0.05) / (3 * 0.01)
    power = np.linspace(-50.0, -5.0, 91)
    assert measure.p1db(power, cubic_gain_db(power, coefficient)) == pytest.approx(-10.0, abs=0.01)


def test_from_sampled_waveforms():
    coefficient = 4 * GAIN * (1 - 10 ** -0.05) / (3 * 0.01)
    f0 = 2.4e9
    rng = np.random.default_rng(5)
    time = np.append(np.sort(rng.uniform(0, 8 / f0, 600)), [0.0, 8 / f0])
    time.sort()
    power = np.arange(-30.0, -4.9, 1.0)
    gains = []
    for level in power:
        drive = np.sqrt(2 * R * 1e-3 * 10 ** (level / 10)) * np.cos(2 * np.pi * f0 * time)
        output = GAIN * drive - coefficient * drive ** 3
        gains.append(20 * np.log10(measure.amplitude(time, output, f0, cycles=4)
                                   / measure.amplitude(time, drive, f0, cycles=4)))
    assert measure.p1db(power, gains) == pytest.approx(exact_p1db(power[0], coefficient), abs=0.05)


def test_no_compression():
    power = np.arange(-40.0, 0.0, 1.0)
    with pytest.raises(measure.MeasureError, match="never falls by 1 dB"):
        measure.p1db(power, 20 + 0.05 * (power + 40))
    with pytest.raises(measure.MeasureError, match="never falls by 1 dB"):
        measure.p1db(power, np.full(power.size, 20.0) - np.linspace(0, 0.9, power.size))


def test_powers_must_increase():
    power = np.arange(-40.0, -6.0, 1.0)
    gain = cubic_gain_db(power, 400.0)
    with pytest.raises(measure.MeasureError, match="strictly increasing"):
        measure.p1db(power[::-1], gain[::-1])
    with pytest.raises(measure.MeasureError, match="against"):
        measure.p1db(power, gain[:-1])
