"""Settled check of a run: the current that a node's capacitance still gives
or takes over the measuring window, against the node's load current."""

import numpy as np

from measure.data import MeasureError
from measure import waveform

# C_store on vrect
STORE_F = 200e-12
# LDO output capacitor and the tag's own decoupling on vreg
VREG_F = 120e-12
# largest share of the load that the capacitance may carry
SHARE = 0.02


def slope(time, value, start, stop=None):
    """Least-squares slope over the span, each sample weighted by its step.

    The carrier ripple averages out over the hundreds of periods of a
    measuring window, where a difference of end values would not.
    """
    mask = waveform.span(time, start, stop)
    t = np.asarray(time, dtype=float)[mask]
    v = np.asarray(value, dtype=float)[mask]
    weight = np.gradient(t)
    t_mean = np.sum(weight * t) / np.sum(weight)
    v_mean = np.sum(weight * v) / np.sum(weight)
    spread = np.sum(weight * (t - t_mean) ** 2)
    if spread <= 0:
        raise MeasureError("the span has no length")
    return float(np.sum(weight * (t - t_mean) * (v - v_mean)) / spread)


def capacitor_current(time, value, capacitance, start, stop=None):
    """C dV/dt over the span, positive while the node charges."""
    return capacitance * slope(time, value, start, stop)


def require_settled(name, time, value, capacitance, load, start, stop=None):
    """Fail unless |C dV/dt| over the span is within SHARE of the load current."""
    if not load > 0:
        raise MeasureError(f"{name}: the load current must be positive, not {load:g} A")
    current = capacitor_current(time, value, capacitance, start, stop)
    if abs(current) > SHARE * load:
        raise MeasureError(
            f"{name} is not settled: its capacitance gives {1e6 * current:+.3g} uA "
            f"against a load of {1e6 * load:.3g} uA (at most {100 * SHARE:g}%)"
        )
    return current
