"""Figures of the rf_step bench: peak rail and device stress on carrier arrival,
and whether the tag then starts (VREG and the reset at the end of the run)."""

from measure.data import emit, read_columns, run, run_dir
from measure import waveform
from measure.rf import VREG_TARGET, device_stress


def figures(time, vrect, vreg, rst_n, rfa, rfb, xa, xb):
    start = time[0]
    end = time[-1]
    return {
        "vrect_max_v": waveform.extreme(time, vrect, start)[1],
        "vrect_final_v": waveform.value_at(time, vrect, end),
        "vreg_final_v": waveform.value_at(time, vreg, end),
        "reset_released": float(waveform.value_at(time, rst_n, end) > 0.5 * VREG_TARGET),
        "stress_v": device_stress(time, vrect, rfa, rfb, xa, xb, start),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else run_dir() / "rf_step.dat"
    for name, value in figures(*read_columns(path, 7)).items():
        emit(name, value)


if __name__ == "__main__":
    run("measure.rf_step", main)
