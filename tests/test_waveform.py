import numpy as np
import pytest

from measure import waveform
from measure.data import MeasureError


def uneven_time(stop, count=4001, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count - 1)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_time_mean_of_a_sine_on_uneven_steps():
    time = uneven_time(1e-6)
    value = 1.2 + 0.1 * np.sin(2 * np.pi * 10e6 * time)
    assert waveform.time_mean(time, value, 0) == pytest.approx(1.2, abs=2e-4)


def test_time_mean_weights_by_duration():
    # 1 V for 3 us then 2 V for 1 us: 1.25 V, where a sample mean says 1.5 V
    time = np.array([0, 3e-6, 3e-6 + 1e-12, 4e-6])
    value = np.array([1.0, 1.0, 2.0, 2.0])
    assert waveform.time_mean(time, value, 0) == pytest.approx(1.25, abs=1e-4)


def test_worst_deviation_sees_either_side():
    time = np.linspace(0, 1, 11)
    above = np.full(11, 1.0)
    above[5] = 1.03
    above[7] = 0.98
    below = 2.0 - above
    assert waveform.worst_deviation(time, above, 1.0, 0) == pytest.approx(0.03)
    assert waveform.worst_deviation(time, below, 1.0, 0) == pytest.approx(0.03)


def test_worst_deviation_only_inside_the_span():
    time = np.linspace(0, 1, 11)
    value = np.full(11, 1.0)
    value[1] = 5.0
    assert waveform.worst_deviation(time, value, 1.0, 0.5) == 0.0


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert waveform.crossings(time, value, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert waveform.crossings(time, value, 0.25, -1) == pytest.approx([1.75])


def test_largest_difference_over_pairs():
    time = np.linspace(0, 1, 5)
    low = np.array([0.0, -0.4, 0.0, 0.0, 0.0])
    high = np.array([1.0, 1.0, 1.5, 1.0, 1.0])
    assert waveform.largest_difference(time, [low, high], 0) == pytest.approx(1.5)
    assert waveform.largest_difference(time, [high, low], 0) == pytest.approx(1.5)


def test_empty_span_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        waveform.time_mean(time, time, 2.0)


def test_value_outside_fails():
    with pytest.raises(MeasureError):
        waveform.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)
