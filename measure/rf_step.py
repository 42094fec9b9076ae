"""Figures of the rf_step bench: peak rail and device stress on carrier arrival."""

from measure.data import emit, read_columns, run, run_dir
from measure import waveform
from measure.rf import device_stress


def figures(time, vrect, rfa, rfb, xa, xb):
    start = time[0]
    return {
        "vrect_max_v": waveform.extreme(time, vrect, start)[1],
        "vrect_final_v": waveform.value_at(time, vrect, time[-1]),
        "stress_v": device_stress(time, vrect, rfa, rfb, xa, xb, start),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else run_dir() / "rf_step.dat"
    for name, value in figures(*read_columns(path, 5)).items():
        emit(name, value)


if __name__ == "__main__":
    run("measure.rf_step", main)
