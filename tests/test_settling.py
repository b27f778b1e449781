import numpy as np
import pytest

from trswitch import measure

NS = 1e-9
PERIOD = 1 / 2.4e9
TIME = (np.arange(240) + 0.5) * PERIOD


def ramp(time, points):
    """Piecewise-linear envelope in dB through (time, dB) corners."""
    corners = np.array(points)
    return np.interp(time, corners[:, 0], corners[:, 1])


def test_rising():
    envelope = ramp(TIME, [(0, -30), (10 * NS, -30), (40 * NS, 0), (100 * NS, 0)])
    assert measure.settling_time(TIME, envelope, 10 * NS, 0.0) == pytest.approx(29 * NS, abs=1e-15)
    assert measure.settling_time(TIME, envelope, 10 * NS, 0.0, tolerance=0.5) == pytest.approx(29.5 * NS, abs=1e-15)


def test_falling_with_undershoot():
    envelope = ramp(TIME, [(0, 0), (20 * NS, 0), (25 * NS, -43), (28 * NS, -40), (100 * NS, -40)])
    assert measure.settling_time(TIME, envelope, 20 * NS, -40.0) == pytest.approx(7 * NS, abs=1e-15)


def test_edge_time_is_subtracted():
    envelope = ramp(TIME, [(0, -30), (10 * NS, -30), (40 * NS, 0), (100 * NS, 0)])
    assert measure.settling_time(TIME, envelope, 13 * NS, 0.0) == pytest.approx(26 * NS, abs=1e-15)
    assert measure.settling_time(TIME, envelope, 45 * NS, 0.0) == 0.0


def test_late_excursion_counts():
    envelope = ramp(TIME, [(0, -20), (10 * NS, -20), (12 * NS, -5), (30 * NS, -5), (31 * NS, -9),
                           (33 * NS, -5), (100 * NS, -5)])
    assert measure.settling_time(TIME, envelope, 10 * NS, -5.0) == pytest.approx(22.5 * NS, abs=1e-15)


def test_inside_from_the_edge():
    envelope = ramp(TIME, [(0, -30), (10 * NS, -30), (10.1 * NS, -0.5), (100 * NS, 0)])
    assert measure.settling_time(TIME, envelope, 10.1 * NS, 0.0) == 0.0


def test_silent_before_the_edge():
    envelope = np.where(TIME < 20 * NS, -np.inf, 0.0)
    first = TIME[TIME >= 20 * NS][0]
    assert measure.settling_time(TIME, envelope, 15 * NS, 0.0) == pytest.approx(first - 15 * NS, abs=1e-15)


def test_never_settles():
    envelope = ramp(TIME, [(0, -30), (10 * NS, -30), (40 * NS, 0), (100 * NS, 0)])
    with pytest.raises(measure.MeasureError, match="never stay within 1 of"):
        measure.settling_time(TIME, envelope, 10 * NS, -30.0 + 40.0)
    short = ramp(TIME, [(0, -30), (10 * NS, -30), (40 * NS, -2), (100 * NS, -2)])
    with pytest.raises(measure.MeasureError, match="never stay within 1 of"):
        measure.settling_time(TIME, short, 10 * NS, 0.0)
    with pytest.raises(measure.MeasureError, match="no sample after"):
        measure.settling_time(TIME, envelope, 200 * NS, 0.0)
