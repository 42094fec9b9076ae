"""Figures of the rf_power_step bench: VREG and the rail through a carrier step."""

from measure.data import emit, read_columns, run, run_dir
from measure import waveform
from measure.rf import SETTLED, VREG_TARGET, device_stress, require_settled

# the start source has faded out and the carrier is up by then
START = 50e-9


def figures(time, vrect, vreg, rst_n, rfa, rfb, xa, xb):
    last = time[-1] - SETTLED
    result = {
        "vreg_error_mv": 1000 * waveform.worst_deviation(time, vreg, VREG_TARGET, START),
        "vrect_max_v": waveform.extreme(time, vrect, START)[1],
        "vrect_min_v": waveform.extreme(time, vrect, START)[0],
        "rst_n_min_v": waveform.extreme(time, rst_n, START)[0],
        "stress_v": device_stress(time, vrect, rfa, rfb, xa, xb, START),
    }
    result.update(require_settled(time, vrect, vreg, last))
    return result


def main(argv):
    path = argv[1] if len(argv) > 1 else run_dir() / "rf_power_step.dat"
    for name, value in figures(*read_columns(path, 7)).items():
        emit(name, value)


if __name__ == "__main__":
    run("measure.rf_power_step", main)
