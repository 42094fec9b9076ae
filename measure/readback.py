"""Figures of the readback bench: mux output against the leg's own node."""

from measure.data import MeasureError, emit, parameter, read_columns, run, run_dir
from measure import waveform

WINDOW = 10e-6
LEGS = {1: ("a", "lower"), 2: ("a", "upper"), 3: ("b", "lower"), 4: ("b", "upper")}


def figures(time, atest, rfa, rfb, vrect, ipad, leg):
    if leg not in LEGS:
        raise MeasureError(f"leg {leg} is not one of 1 to 4")
    port_name, side = LEGS[leg]
    port = rfa if port_name == "a" else rfb
    start = time[-1] - WINDOW
    if start < time[0]:
        raise MeasureError(f"the run is shorter than its {1e6 * WINDOW:g} us window")
    node = waveform.time_mean(time, port, start)
    read = waveform.time_mean(time, atest, start)
    reference = 0.0 if side == "lower" else waveform.time_mean(time, vrect, start)
    return {
        "error_mv": 1000 * abs(read - node),
        "leg_drop_v": abs(node - reference),
        "pad_ua": -1e6 * waveform.time_mean(time, ipad, start),
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else run_dir() / "readback.dat"
    leg = parameter("leg")
    if leg != int(leg):
        raise MeasureError(f"leg {leg} is not a whole number")
    for name, value in figures(*read_columns(path, 5), int(leg)).items():
        emit(name, value)


if __name__ == "__main__":
    run("measure.readback", main)
