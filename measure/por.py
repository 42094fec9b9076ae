"""Figures of the por bench: VREG at the edges of rst_n during the pad ramps."""

from measure.data import MeasureError, emit, read_columns, run, run_dir
from measure import waveform

RAMP_START = 60e-6
# well below the lowest release that a row allows (0.85 V), so the reset must
# still be asserted when VREG first gets here
POWER_UP_LEVEL = 0.5


def reset_edges(time, rst_n, vreg, direction, after):
    """Edge times of rst_n against half of its own supply, after a time."""
    return [edge for edge in waveform.crossings(time, rst_n - 0.5 * vreg, 0.0, direction) if edge > after]


def require_asserted_at_power_up(time, rst_n, vreg):
    """Fail a run whose reset is not asserted when VREG first reaches POWER_UP_LEVEL."""
    reached = waveform.crossings(time, vreg, POWER_UP_LEVEL, +1)
    if not reached:
        raise MeasureError(f"VREG never rises through {POWER_UP_LEVEL} V")
    if waveform.value_at(time, rst_n, reached[0]) > 0.5 * POWER_UP_LEVEL:
        raise MeasureError(f"the reset is not asserted when VREG reaches {POWER_UP_LEVEL} V at power-up")


def figures(time, atest, rst_n, vreg, ipad):
    require_asserted_at_power_up(time, rst_n, vreg)
    falls = reset_edges(time, rst_n, vreg, -1, RAMP_START)
    if not falls:
        raise MeasureError("rst_n never falls on the down ramp")
    rises = reset_edges(time, rst_n, vreg, +1, falls[0])
    if not rises:
        raise MeasureError("rst_n never rises again on the up ramp")
    fall = waveform.value_at(time, atest, falls[0])
    rise = waveform.value_at(time, atest, rises[0])
    return {
        "rise_v": rise,
        "fall_v": fall,
        "hysteresis_mv": 1000 * (rise - fall),
        "extra_edges": float(len(falls) + len(rises) - 2),
        "pad_ua_at_1v3": -1e6 * waveform.time_mean(time, ipad, 40e-6, RAMP_START),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else run_dir() / "por.dat"
    for name, value in figures(*read_columns(path, 4)).items():
        emit(name, value)


if __name__ == "__main__":
    run("measure.por", main)
