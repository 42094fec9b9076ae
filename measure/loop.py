"""Phase and gain margins of a loop broken by double injection.

The bench breaks the loop with a series voltage source between the returned
node and the sense node, and a shunt current source into the sense node.
With the series source driving, Tv = -V(returned) / V(sense); with the shunt
source driving, Ti is the ratio of the currents that the two sides draw.
double_injection combines them into the loop gain. bench.loop runs the deck.
"""

import re
import sys

import numpy as np

from measure.data import MeasureError, read_columns


def loop_gain(returned, sense):
    return -returned / sense


def double_injection(voltage_ratio, current_ratio):
    """Loop gain at a break from its two injections (Middlebrook).

    voltage_ratio is -V(returned) / V(sense) with the series source driving,
    current_ratio is I(returned) / I(sense) with a shunt source driving the
    joined node: the current that the returned side draws from the node over
    the current that the sense side draws. Then
    T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def magnitude_and_phase(freq, gain):
    """Return |T| and its unwrapped phase in degrees, after the input checks."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 3 or freq.size != gain.size or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise and number at least three, one for each gain")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError("loop gain is not positive at the lowest frequency (positive feedback)")
    return freq, magnitude, phase


def _crossings(log_f, curve, levels, other):
    """Where curve passes each level between two samples, interpolated in log f.

    Returns (log f, other at that point) for every crossing, lowest first. A
    level that a sample meets exactly counts once, in the interval it ends.
    """
    found = []
    for index in range(curve.size - 1):
        start, end = curve[index], curve[index + 1]
        low, high = min(start, end), max(start, end)
        for level in levels(low, high):
            if not low < level <= high:
                continue
            share = (level - start) / (end - start)
            found.append((
                log_f[index] + share * (log_f[index + 1] - log_f[index]),
                other[index] + share * (other[index + 1] - other[index]),
            ))
    return found


def phase_margin(freq, gain):
    """Return (worst phase margin in degrees, its unity-gain frequency) of loop gain T.

    Every crossing of |T| = 1 counts, down or up, so a loop whose gain peaks
    back above one is judged at its worst crossing. The margin is 180 deg plus
    the unwrapped phase, which starts within 90 deg of zero. A phase that has
    risen above +180 deg (a resonance can turn it upward) is taken 360 deg
    lower, where it is the same point of the Nyquist plot; a phase below
    -180 deg stays as it is, a negative margin.
    """
    freq, magnitude, phase = magnitude_and_phase(freq, gain)
    if np.all(magnitude >= 1):
        raise MeasureError("loop gain never falls below one")
    log_f = np.log10(freq)
    crossings = _crossings(log_f, np.log10(magnitude), lambda low, high: [0.0], phase)
    margins = [(180 + crossing_phase - 360 * max(0, np.ceil((crossing_phase - 180) / 360)), 10 ** crossing_log_f)
               for crossing_log_f, crossing_phase in crossings]
    return min(margins)


def gain_margin(freq, gain):
    """Return (worst gain margin in dB, its frequency) of loop gain T, or None.

    The margin is -20 log10 |T| wherever the unwrapped phase passes -180 deg
    or another odd multiple of 180 deg. None means the phase never gets there
    within the sweep.
    """
    freq, magnitude, phase = magnitude_and_phase(freq, gain)
    log_f = np.log10(freq)

    def odd_multiples(low, high):
        first = np.ceil((low - 180) / 360)
        last = np.floor((high - 180) / 360)
        return [180 + 360 * turn for turn in np.arange(first, last + 1)]

    crossings = _crossings(log_f, phase, odd_multiples, np.log10(magnitude))
    if not crossings:
        return None
    margins = [(-20 * crossing_log_m, 10 ** crossing_log_f) for crossing_log_f, crossing_log_m in crossings]
    return min(margins)


# a deck echoes "BENCH: ..." when its operating point is wrong
MISSED_OPERATING_POINT = re.compile(r"^[ \t]*(ldo_loop|limiter_loop): .*$", re.MULTILINE)


def check_log(path):
    """Fail on a missing ngspice log or on any operating-point message in it."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    missed = [match.group(0).strip() for match in MISSED_OPERATING_POINT.finditer(path.read_text(errors="replace"))]
    if missed:
        raise MeasureError("; ".join(missed))


def figures(freq, gain):
    """Phase margin, unity-gain frequency, DC gain and, where the phase gets there, gain margin."""
    margin, unity = phase_margin(freq, gain)
    result = {"phase_margin_deg": margin, "unity_gain_hz": unity, "dc_loop_gain_db": 20 * np.log10(abs(gain[0]))}
    worst_gain = gain_margin(freq, gain)
    if worst_gain is None:
        print(f"measure.loop: the phase stays short of -180 deg up to {freq[-1]:.3g} Hz, "
              "so there is no gain margin", file=sys.stderr)
    else:
        result["gain_margin_db"], result["phase_crossover_hz"] = worst_gain
    return result


def double_injection_gain(voltage_path, current_path):
    """(frequency, loop gain) of a loop broken by double injection.

    voltage_path holds frequency, V(returned) and V(sense) from the run with
    the series source driving. current_path holds frequency and the current
    through the series source from the run with 1 A injected into the sense
    node. ngspice counts that current from the source's positive node (the
    sense side) to its negative node, so it is the share that the returned
    side draws, and the sense side draws the rest.
    """
    freq, ret_re, ret_im, sense_re, sense_im = read_columns(voltage_path, 4)
    current_freq, through_re, through_im = read_columns(current_path, 2)
    if current_freq.shape != freq.shape or not np.allclose(current_freq, freq, rtol=1e-9, atol=0):
        raise MeasureError(f"{voltage_path} and {current_path} are not on the same frequencies")
    through = through_re + 1j * through_im
    if np.any(through == 1):
        raise MeasureError("the sense side draws none of the injected current")
    return freq, double_injection(loop_gain(ret_re + 1j * ret_im, sense_re + 1j * sense_im), through / (1 - through))


def double_injection_figures(voltage_path, current_path):
    """Figures of a loop broken by double injection, from its two runs' files."""
    return figures(*double_injection_gain(voltage_path, current_path))
