import numpy as np
import pytest

from measure import settle
from measure.data import MeasureError


def rail(drift_v_per_us, ripple=0.01):
    time = np.linspace(1.5e-6, 2.5e-6, 20001)
    value = 1.25 + drift_v_per_us * 1e6 * (time - time[0]) + ripple * np.sin(2 * np.pi * 915e6 * time)
    return time, value


def test_slope_of_a_known_ramp_under_ripple():
    time, value = rail(2e-3)
    # 2 mV/us on 200 pF is 0.4 uA
    assert settle.capacitor_current(time, value, 200e-12, time[0]) == pytest.approx(0.4e-6, rel=0.02)


def test_slope_keeps_its_sign():
    time, value = rail(-2e-3)
    assert settle.capacitor_current(time, value, 200e-12, time[0]) == pytest.approx(-0.4e-6, rel=0.02)


def test_settled_rail_passes():
    time, value = rail(0.2e-3)
    current = settle.require_settled("vrect", time, value, 200e-12, 10e-6, time[0])
    assert abs(current) < 0.2e-6


@pytest.mark.parametrize("drift", [2e-3, -2e-3])
def test_drifting_rail_fails_either_way(drift):
    time, value = rail(drift)
    with pytest.raises(MeasureError):
        settle.require_settled("vrect", time, value, 200e-12, 10e-6, time[0])


def test_the_load_sets_the_bar():
    # 0.4 uA is within 2% of 50 uA but not of 10 uA
    time, value = rail(2e-3)
    settle.require_settled("vrect", time, value, 200e-12, 50e-6, time[0])
    with pytest.raises(MeasureError):
        settle.require_settled("vrect", time, value, 200e-12, 10e-6, time[0])


def test_no_load_fails():
    time, value = rail(0.0)
    with pytest.raises(MeasureError):
        settle.require_settled("vrect", time, value, 200e-12, 0.0, time[0])


def test_window_outside_the_run_fails():
    time, value = rail(0.0)
    with pytest.raises(MeasureError):
        settle.slope(time, value, 3e-6)
