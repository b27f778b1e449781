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


def power_law_db(power_dbm, p1db_dbm):
    """Gain falling with the power in mW, 1 dB below its -10 dBm value at p1db_dbm."""
    return -3.0 - 10 ** (np.asarray(power_dbm) / 10) / (10 ** (p1db_dbm / 10) - 0.1)


@pytest.mark.parametrize("p1db_dbm", [15.6, 17.5])
def test_parabola_on_coarse_steps(p1db_dbm):
    power = np.array([15.0, 16.5, 18.0])
    reference = float(power_law_db(-10.0, p1db_dbm))
    gain = power_law_db(power, p1db_dbm)
    curved = measure.p1db(power, gain, reference_db=reference, quadratic=True)
    straight = measure.p1db(power, gain, reference_db=reference)
    assert curved == pytest.approx(p1db_dbm, abs=0.015)
    assert straight < p1db_dbm - 0.04


def test_reference_below_the_sweep():
    power = np.array([15.0, 16.5, 18.0])
    with pytest.raises(measure.MeasureError, match="not bracketed"):
        measure.p1db(power, power_law_db(power, 14.0), reference_db=float(power_law_db(-10.0, 14.0)))
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.p1db(power, power_law_db(power, 16.0), reference_db=float("nan"))
    with pytest.raises(measure.MeasureError, match="third power"):
        measure.p1db(power[:2], power_law_db(power[:2], 16.0), reference_db=-3.0, quadratic=True)
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.p1db(power, [-4.0, float("nan"), -5.0], reference_db=-3.0, quadratic=True)
