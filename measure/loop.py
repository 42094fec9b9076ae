"""Phase margin of a loop broken by a series voltage source.

The bench puts an AC source in series between the returned node and the
sense input, so the sense node carries the injection and the loop gain is
T = -V(returned) / V(sense).  Usage: python3 -m measure.loop [FILE]
"""

import numpy as np

from measure.data import MeasureError, emit, read_columns, run, run_dir


def loop_gain(returned, sense):
    return -returned / sense


def phase_margin(freq, gain):
    """Return (phase margin in degrees, unity-gain frequency) of loop gain T."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise and number at least three")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError("loop gain is not positive at the lowest frequency (positive feedback)")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below one")
    upper = below[0]
    lower = upper - 1
    log_f = np.log10(freq[[lower, upper]])
    log_m = np.log10(magnitude[[lower, upper]])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    crossing_log_f = log_f[0] + share * (log_f[1] - log_f[0])
    crossing_phase = phase[lower] + share * (phase[upper] - phase[lower])
    return 180 + np.degrees(crossing_phase), 10 ** crossing_log_f


def main(argv):
    path = argv[1] if len(argv) > 1 else run_dir() / "loop.dat"
    freq, ret_re, ret_im, sense_re, sense_im = read_columns(path, 4)
    gain = loop_gain(ret_re + 1j * ret_im, sense_re + 1j * sense_im)
    margin, unity = phase_margin(freq, gain)
    emit("phase_margin_deg", margin)
    emit("unity_gain_hz", unity)
    emit("dc_loop_gain_db", 20 * np.log10(abs(gain[0])))


if __name__ == "__main__":
    run("measure.loop", main)
