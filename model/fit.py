"""Parameters of model/ikaria.va fitted to block runs.

Each law here is the one in the Verilog-A module, written again in numpy, so
a fitted value means the same in both.
"""

import numpy as np
from scipy import optimize

from measure.data import MeasureError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# current scales below which a residual counts linearly rather than by decade
LEG_FLOOR_A = 100e-9
LIMITER_FLOOR_A = 1e-6
LIMITER_TOP_A = 5e-3
LIMITER_STEP_V = 1e-3
# currents above this many times the least one are the shunt's
LIMITER_SPLIT = 4

# a fit whose rms residual exceeds these has not found the law
LEG_RMS = 0.15
LIMITER_RMS = 0.15
LDO_RMS_V = 3e-3

LEG_NAMES = ("is", "vth", "n", "theta", "grev")


class FitError(MeasureError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def softplus(x):
    return np.logaddexp(0.0, x)


def leg_current(v, is_, vth, n, theta, grev, vt):
    """Current of a diode-connected MOS leg at forward voltage v, with its
    junction leakage as a conductance."""
    v = np.asarray(v, dtype=float)
    forward = softplus((v - vth) / (2 * n * vt))
    reverse = softplus(-vth / (2 * n * vt))
    return is_ * (forward**2 / (1 + theta * forward) - reverse**2 / (1 + theta * reverse)) + grev * v


def port_current(v, rail, low, up, vt):
    """Current into one port at voltage v: the upper leg to the rail less the lower leg from vss."""
    v = np.asarray(v, dtype=float)
    return leg_current(v - rail, *up, vt) - leg_current(-v, *low, vt)


def limiter_current(v, iq, g, is_, von, vs):
    """Rail current of the limiter: its quiescent branches, then the shunt,
    exponential below the onset and linear above it."""
    v = np.asarray(v, dtype=float)
    return iq + g * v + is_ * softplus((v - von) / vs)


def smooth_min(a, b, width):
    return 0.5 * (a + b - np.sqrt((a - b) ** 2 + width**2))


def ldo_current(vreg, rail, vset, rout, vdo, rdo, ismooth):
    return smooth_min((vset - vreg) / rout, (rail - vreg - vdo) / rdo, ismooth)


def ldo_output(rail, load, vset, rout, vdo, rdo, ismooth):
    """VREG at which the LDO's current equals the load, by bisection (the current falls with VREG)."""
    rail, load = np.broadcast_arrays(np.asarray(rail, dtype=float), np.asarray(load, dtype=float))
    low = np.minimum(vset, rail - vdo) - 2.0
    high = np.maximum(vset, rail) + 2.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        above = ldo_current(middle, rail, vset, rout, vdo, rdo, ismooth) > load
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


def _checked(name, *arrays, least=8):
    """Arrays of equal length, finite, with at least `least` samples."""
    result = [np.asarray(array, dtype=float).ravel() for array in arrays]
    if len({array.size for array in result}) != 1:
        raise FitError(f"{name}: the columns differ in length")
    if result[0].size < least:
        raise FitError(f"{name}: {result[0].size} samples, at least {least} are needed")
    if not all(np.all(np.isfinite(array)) for array in result):
        raise FitError(f"{name}: the data hold values that are not finite")
    return result


def _solve(name, residual, start, lower, upper, rms_bar):
    try:
        result = optimize.least_squares(residual, start, bounds=(lower, upper), x_scale="jac", max_nfev=4000)
    except (ValueError, FloatingPointError) as error:
        raise FitError(f"{name}: the fit failed ({error})")
    if not result.success:
        raise FitError(f"{name}: the fit did not converge ({result.message})")
    rms = float(np.sqrt(np.mean(result.fun**2)))
    if not rms <= rms_bar:
        raise FitError(f"{name}: the fit leaves an rms residual of {rms:.3g}, more than {rms_bar:g}")
    return result.x, rms


def fit_legs(voltage, current, rail, vt):
    """Lower and upper leg laws from one port's current swept across both legs' range."""
    voltage, current = _checked("bridge legs", voltage, current, least=20)
    if voltage.min() > -0.3 or voltage.max() < rail + 0.3:
        raise FitError("bridge legs: the sweep must reach 0.3 V beyond vss and beyond the rail")
    lowest, highest = np.argmin(voltage), np.argmax(voltage)
    if not (current[lowest] < -1e-6 and current[highest] > 1e-6):
        raise FitError("bridge legs: no forward current out of the port below vss and into it above the rail")

    def unpack(x):
        low = (10 ** x[0], x[1], x[2], x[3], 10 ** x[4])
        up = (10 ** x[5], x[6], x[7], x[8], 10 ** x[9])
        return low, up

    def residual(x):
        model = port_current(voltage, rail, *unpack(x), vt)
        return np.arcsinh(model / LEG_FLOOR_A) - np.arcsinh(current / LEG_FLOOR_A)

    start = [-4, 0.3, 1.4, 0.1, -9] * 2
    lower = [-9, -0.3, 1.0, 0.0, -15] * 2
    upper = [0, 1.0, 4.0, 10.0, -4] * 2
    x, rms = _solve("bridge legs", residual, start, lower, upper, LEG_RMS)
    low, up = unpack(x)
    fitted = {f"low_{key}": value for key, value in zip(LEG_NAMES, low)}
    fitted |= {f"up_{key}": value for key, value in zip(LEG_NAMES, up)}
    return fitted, rms


def capacitance(frequency, current, drive_v=1.0):
    """C = Im(I) / (2 pi f V) of a capacitive admittance driven by drive_v."""
    frequency, real, imaginary = _checked("capacitance", frequency, np.real(current), np.imag(current), least=1)
    if frequency.size != 1 or not frequency[0] > 0:
        raise FitError("capacitance: one positive frequency is needed")
    value = float(imaginary[0] / (2 * np.pi * frequency[0] * drive_v))
    if not value > 0:
        raise FitError(f"capacitance: the admittance is not capacitive ({value:.3g} F)")
    return value


def limiter_voltage(current, iq, g, is_, von, vs):
    """Rail at which the limiter draws the given current, by bisection (the current rises with the rail)."""
    current = np.asarray(current, dtype=float)
    low, high = np.full_like(current, von - 1.0), np.full_like(current, von + 1.0)
    for _ in range(60):
        middle = 0.5 * (low + high)
        above = limiter_current(middle, iq, g, is_, von, vs) > current
        low = np.where(above, low, middle)
        high = np.where(above, middle, high)
    return 0.5 * (low + high)


def fit_limiter(voltage, current):
    """Clamp law of the limiter from its rail current against the rail.

    Below the onset the error is taken in current, past it in rail voltage
    (in LIMITER_STEP_V): there the current rises by decades within a
    millivolt, and at fast_hot it steps from 22 uA to 4 mA within 1 mV. Only
    currents up to LIMITER_TOP_A are fitted. Past it the shunt gate has
    reached its swing and the current rises ever more slowly, which the clamp
    law does not follow, and the rail never carries that much at +10 dBm.
    """
    voltage, current = _checked("limiter", voltage, current, least=20)
    if current.max() < 1e-3 or current.min() > 10e-6:
        raise FitError("limiter: the sweep must run from below 10 uA to above 1 mA of rail current")
    if np.any(np.diff(current) < -1e-8):
        raise FitError("limiter: the rail current falls as the rail rises")
    used = current <= LIMITER_TOP_A
    voltage, current = voltage[used], current[used]
    onset = float(np.interp(100e-6, current, voltage))
    clamping = current > LIMITER_SPLIT * current.min()

    def unpack(x):
        return x[0], x[1], 10 ** x[2], x[3], x[4]

    def residual(x):
        law = unpack(x)
        below = np.arcsinh(limiter_current(voltage, *law) / LIMITER_FLOOR_A) - np.arcsinh(current / LIMITER_FLOOR_A)
        above = (limiter_voltage(current, *law) - voltage) / LIMITER_STEP_V
        return np.where(clamping, above, below)

    # starts spread over the exponential slope below the onset
    lower = [-1e-4, 0, -8, onset - 0.1, 1e-5]
    upper = [1e-4, 1e-4, -1, onset + 0.1, 0.1]
    best, failure = None, None
    for slope in (0.3e-3, 1e-3, 3e-3):
        start = [0.0, 1e-6, -3.0, onset, slope]
        try:
            found = _solve("limiter", residual, start, lower, upper, LIMITER_RMS)
        except FitError as error:
            failure = error
            continue
        if best is None or found[1] < best[1]:
            best = found
    if best is None:
        raise failure
    names = ("lim_iq", "lim_g", "lim_is", "lim_von", "lim_vs")
    return dict(zip(names, unpack(best[0]))), best[1]


def fit_ldo(rail, load, vreg):
    """Set point, output resistance and dropout of the LDO from VREG against rail and load."""
    rail, load, vreg = _checked("ldo", rail, load, vreg, least=20)
    if np.unique(load).size < 2 or np.unique(rail).size < 5:
        raise FitError("ldo: at least two loads and five rail levels are needed")
    regulating = (load == load.min()) & (rail >= np.quantile(rail, 0.75))
    vset = float(np.median(vreg[regulating]))

    def unpack(x):
        return x[0], 10 ** x[1], x[2], 10 ** x[3], 10 ** x[4]

    def residual(x):
        return ldo_output(rail, load, *unpack(x)) - vreg

    start = [vset, 2.0, 0.02, 3.0, -6.0]
    lower = [vset - 0.2, -2, -0.2, 0, -10]
    upper = [vset + 0.2, 6, 0.5, 6, -4]
    x, rms = _solve("ldo", residual, start, lower, upper, LDO_RMS_V)
    names = ("ldo_vset", "ldo_rout", "ldo_vdo", "ldo_rdo", "ldo_ismooth")
    return dict(zip(names, unpack(x))), rms


def fit_quiescent(rail, current, vnom):
    """Rail load of bias, LDO and reset with no output load, as iq + g (V - vnom)."""
    rail, current = _checked("quiescent", rail, current, least=3)
    if not np.all(current > 0):
        raise FitError("quiescent: the rail current must be positive")
    slope, value = np.polyfit(rail - vnom, current, 1)
    return {"rail_iq": float(value), "rail_g": float(slope), "rail_vnom": vnom}


def worst_deviation(values, target):
    """Largest |value - target|."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError("no finite values to compare")
    return float(np.max(np.abs(values - target)))


def worst_difference(first, second):
    """Largest |first - second| over pairs taken in order."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape:
        raise FitError("the two sets of values differ in length")
    return worst_deviation(first - second, 0.0)
