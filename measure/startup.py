"""Figures of the startup bench: reset release after the pad reaches its supply."""

from measure.data import MeasureError, emit, read_columns, run, run_dir
from measure import waveform
from measure.por import require_asserted_at_power_up, reset_edges


def figures(time, pad, rst_n, vreg, ipad):
    final = pad[-1]
    reached = waveform.crossings(time, pad, 0.999 * final, +1)
    if not reached:
        raise MeasureError("the pad never reaches its supply")
    if rst_n[-1] < 0.5 * vreg[-1]:
        raise MeasureError("the reset is never released")
    require_asserted_at_power_up(time, rst_n, vreg)
    rises = reset_edges(time, rst_n, vreg, +1, time[0])
    if not rises:
        raise MeasureError("rst_n has no rising edge")
    release = rises[-1]
    # a release before the pad settles costs no wait, so it counts as 0 us
    return {
        "release_us": 1e6 * max(0.0, release - reached[0]),
        "release_from_ramp_us": 1e6 * release,
        "vreg_final_v": float(vreg[-1]),
        "pad_ua": -1e6 * waveform.time_mean(time, ipad, time[-1] - 10e-6),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else run_dir() / "startup.dat"
    for name, value in figures(*read_columns(path, 4)).items():
        emit(name, value)


if __name__ == "__main__":
    run("measure.startup", main)
