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


def test_moving_mean_removes_a_carrier_and_keeps_a_slow_sine():
    time = uneven_time(2e-6, count=80001)
    carrier = 1 / 915e6
    slow = 3e-3 * np.sin(2 * np.pi * 20e6 * time)
    value = 1.25 + 0.02 * np.sin(2 * np.pi * 1830e6 * time) + slow
    kept, mean = waveform.moving_mean(time, value, carrier)
    assert kept[0] >= carrier
    # a 20 MHz sine over one 915 MHz period keeps sinc(20/915) of its amplitude, its middle half a period back
    expected = 1.25 + 3e-3 * np.sinc(20e6 * carrier) * np.sin(2 * np.pi * 20e6 * (kept - carrier / 2))
    # what is left of the ripple is the trapezoids' error on steps of about 25 ps
    assert np.max(np.abs(mean - expected)) < 1.5e-4


def test_moving_mean_needs_a_waveform_longer_than_its_width():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        waveform.moving_mean(time, np.ones_like(time), 2e-9)


def test_swing_ignores_a_straight_line():
    time = uneven_time(1e-6)
    value = 1.25 + 3e3 * time + 2e-3 * np.cos(2 * np.pi * 20e6 * (time - 0.5e-6))
    assert waveform.swing(time, value, 0) == pytest.approx(2e-3, rel=0.01)


@pytest.mark.parametrize("halves", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_swing_of_uneven_halves_in_either_order(halves):
    time = uneven_time(1e-6)
    wave = np.cos(2 * np.pi * 20e6 * (time - 0.5e-6))
    value = 1.25 + np.where(wave > 0, halves[0] * wave, halves[1] * wave)
    assert waveform.swing(time, value, 0) == pytest.approx(1.5e-3, rel=0.02)
