import math

import numpy as np
import pytest

from trswitch.measure import two_tone
from trswitch.measure.error import MeasureError

R = 50.0
F1 = 2.375e9
F2 = 2.425e9


def cubic(a1, a3, amplitude, f1=F1, f2=F2, step=10e-12, span=45e-9):
    time = np.arange(0, span, step)
    x = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    return time, a1 * x + a3 * x ** 3


def tone_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * R) / 1e-3)


@pytest.mark.parametrize("a3", [-0.01, -0.04])
def test_known_cubic(a3):
    amplitude = 0.05
    time, output = cubic(1.0, a3, amplitude)
    exact = 10 * math.log10(4 / 3 * abs(1.0 / a3) / (2 * R) / 1e-3)
    found = two_tone.iip3_dbm(time, output, F1, F2, tone_dbm(amplitude))
    assert found == pytest.approx(exact, abs=0.01)


def test_tone_order():
    time, output = cubic(1.0, -0.02, 0.05)
    forward = two_tone.iip3_dbm(time, output, F1, F2, -16.0)
    backward = two_tone.iip3_dbm(time, output, F2, F1, -16.0)
    assert backward == pytest.approx(forward, abs=1e-9)


def test_unequal_tones():
    # products of a cubic with tones A and B: 3/4 a3 A^2 B below and 3/4 a3 A B^2 above
    time = np.arange(0, 45e-9, 10e-12)
    x = 0.04 * np.cos(2 * np.pi * F1 * time) + 0.02 * np.cos(2 * np.pi * F2 * time)
    lower, upper = two_tone.products(F1, F2)
    found = np.abs(two_tone.amplitudes(time, x - 0.1 * x ** 3, [F1, F2, lower, upper]))
    assert found[2] == pytest.approx(0.75 * 0.1 * 0.04 ** 2 * 0.02, rel=1e-3)
    assert found[3] == pytest.approx(0.75 * 0.1 * 0.04 * 0.02 ** 2, rel=1e-3)


def test_garbled_inputs():
    time, output = cubic(1.0, -0.01, 0.05)
    broken = output.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        two_tone.iip3_dbm(time, broken, F1, F2, -16.0)
    with pytest.raises(MeasureError):
        two_tone.iip3_dbm(time, output[:-1], F1, F2, -16.0)
    with pytest.raises(MeasureError):
        two_tone.iip3_dbm(time[:2000], output[:2000], F1, F2, -16.0)
    with pytest.raises(MeasureError):
        two_tone.iip3_dbm(time, output, F1, F1, -16.0)
    with pytest.raises(MeasureError):
        two_tone.iip3_dbm(time, output, F1, F2, float("nan"))


def test_linear_output_has_no_ip3():
    time, output = cubic(1.0, 0.0, 0.05)
    with pytest.raises(MeasureError):
        two_tone.iip3_dbm(time, output, F1, F2, -16.0)


def test_missing_tone():
    time = np.arange(0, 45e-9, 10e-12)
    output = np.cos(2 * np.pi * F1 * time) - 0.01 * np.cos(2 * np.pi * F1 * time) ** 3
    with pytest.raises(MeasureError):
        two_tone.iip3_dbm(time, output, F1, F2, -16.0)
