import numpy as np
import pytest

from trswitch import measure


def test_path_loss():
    assert measure.path_loss_db(1.0, 0.5) == pytest.approx(0.0, abs=1e-12)
    assert measure.path_loss_db(2.0, 0.5) == pytest.approx(20 * np.log10(2), abs=1e-12)
    assert measure.path_loss_db(0.8, [0.4, 0.04]) == pytest.approx([0.0, 20.0], abs=1e-12)


def test_path_loss_from_tones():
    f0 = 2.4e9
    time = np.linspace(0, 6 / f0, 601)
    emf = 0.8 * np.cos(2 * np.pi * f0 * time)
    load = 0.4 * 10 ** (-1.5 / 20) * np.cos(2 * np.pi * f0 * time - 0.4)
    loss = measure.path_loss_db(measure.amplitude(time, emf, f0), measure.amplitude(time, load, f0))
    assert loss == pytest.approx(1.5, abs=1e-3)


def test_worse_loss_in_both_orders():
    assert measure.worse_loss_db(0.8, 1.3) == 1.3
    assert measure.worse_loss_db(1.3, 0.8) == 1.3
    assert measure.worse_loss_db([0.8, 2.0], [1.3, 1.0]).tolist() == [1.3, 2.0]


def test_bad_amplitudes():
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.path_loss_db(1.0, 0.0)
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.path_loss_db(-1.0, 0.5)
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.worse_loss_db(np.nan, 1.0)
