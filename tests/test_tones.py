import numpy as np
import pytest

from trswitch import measure

F0 = 2.4e9
PERIOD = 1 / F0


def random_steps(cycles, seed, start=0.0, per_period=50):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, size=int(cycles * per_period * 1.2)) * PERIOD / per_period
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    end = start + cycles * PERIOD
    return np.append(time[time < end], end)


def test_sine_with_third_harmonic():
    time = random_steps(20, seed=1, start=0.3 * PERIOD)
    phase = 0.7
    values = 0.9 + 0.37 * np.cos(2 * np.pi * F0 * time + phase) + 0.074 * np.cos(6 * np.pi * F0 * time - 0.2)
    centres, amplitudes = measure.tone(time, values, F0)
    assert centres.size == 19
    assert centres[0] == pytest.approx(1.5 * PERIOD)
    assert np.abs(amplitudes) == pytest.approx(np.full(19, 0.37), rel=5e-3)
    assert np.angle(amplitudes) == pytest.approx(np.full(19, phase), abs=0.01)
    assert measure.amplitude(time, values, F0, cycles=4) == pytest.approx(0.37, rel=5e-3)


def test_amplitude_step_shows_in_its_cycle():
    time = random_steps(30, seed=2)
    step = 12.25 * PERIOD
    values = np.where(time < step, 0.1, 0.3) * np.sin(2 * np.pi * F0 * time)
    centres, amplitudes = measure.tone(time, values, F0)
    magnitude = np.abs(amplitudes)
    assert magnitude[:12] == pytest.approx(np.full(12, 0.1), rel=5e-3)
    assert magnitude[13:] == pytest.approx(np.full(17, 0.3), rel=5e-3)
    assert 0.1 < magnitude[12] < 0.3
    assert centres[12] == pytest.approx(12.5 * PERIOD)
    times, levels = measure.envelope_db(time, values, F0)
    assert times == pytest.approx(centres)
    assert levels[-1] == pytest.approx(20 * np.log10(0.3), abs=0.05)


def test_node_difference():
    time = random_steps(10, seed=3)
    plus = 1.65 + 0.37 * np.cos(2 * np.pi * F0 * time)
    minus = 1.65 + 0.2 * np.sin(2 * np.pi * F0 * time)
    expected = np.hypot(0.37, 0.2)
    assert measure.amplitude(time, plus, F0, minus=minus) == pytest.approx(expected, rel=5e-3)
    assert measure.amplitude(time, minus, F0, minus=plus) == pytest.approx(expected, rel=5e-3)
    assert measure.amplitude(time, plus, F0) == pytest.approx(0.37, rel=5e-3)


def test_bad_input():
    time = random_steps(3, seed=4)
    values = np.sin(2 * np.pi * F0 * time)
    with pytest.raises(measure.MeasureError, match="no whole period"):
        measure.tone(time[time < 0.9 * PERIOD], values[time < 0.9 * PERIOD], F0)
    with pytest.raises(measure.MeasureError, match="at least 64"):
        measure.tone(time, values, F0, points_per_period=32)
    with pytest.raises(measure.MeasureError, match="must not decrease"):
        measure.tone(time[::-1], values, F0)
    with pytest.raises(measure.MeasureError, match="3 whole cycles available"):
        measure.amplitude(time, values, F0, cycles=4)
