"""Figures of the iq bench: pad current in DC-force mode, from the transient."""

from measure.data import MeasureError, emit, read_columns, run, run_dir
from measure import waveform

WINDOW = 20e-6


def figures(time, ipad, rst_n, vreg):
    if rst_n[-1] < 0.5 * vreg[-1]:
        raise MeasureError("the reset is still asserted, so the circuit is not in its idle state")
    start = time[-1] - WINDOW
    if start < time[0]:
        raise MeasureError(f"the run is shorter than its {1e6 * WINDOW:g} us window")
    half = time[-1] - WINDOW / 2
    return {
        "iq_ua": -1e6 * waveform.time_mean(time, ipad, start),
        "iq_drift_ua": -1e6 * (waveform.time_mean(time, ipad, half) - waveform.time_mean(time, ipad, start, half)),
        "vreg_v": waveform.time_mean(time, vreg, start),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else run_dir() / "iq.dat"
    for name, value in figures(*read_columns(path, 3)).items():
        emit(name, value)


if __name__ == "__main__":
    run("measure.iq", main)
