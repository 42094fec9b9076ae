"""Ringing of a rail after a step of its feed: does it die away?

The deck saves the rail and a marker that rises from 0 to 1 V with the step.
Each window's swing is half the peak-to-peak of the rail about its own
straight-line fit, so the rail's slow move to its new level does not count.
Usage: python3 -m measure.ring [FILE]
"""

from measure.data import MeasureError, emit, read_columns, run, run_dir
from measure import waveform

# windows after the step: the first microsecond, and the third
EARLY = (0.0, 1e-6)
LATE = (2e-6, 3e-6)
# below ngspice's voltage tolerance the first swing is noise, and a ratio to it means nothing
LEAST_SWING = 1e-6


def step_time(time, marker):
    """When the marker first rises through half of its 1 V."""
    edges = waveform.crossings(time, marker, 0.5, 1)
    if not edges:
        raise MeasureError("the step marker never rises through 0.5 V")
    return edges[0]


def figures(time, rail, marker):
    step = step_time(time, marker)
    if time[-1] < step + LATE[1]:
        raise MeasureError(f"the run ends {1e6 * (time[-1] - step):.3g} us after the step, "
                           f"short of the {1e6 * LATE[1]:g} us that the late window needs")
    early = waveform.swing(time, rail, step + EARLY[0], step + EARLY[1])
    late = waveform.swing(time, rail, step + LATE[0], step + LATE[1])
    if not early >= LEAST_SWING:
        raise MeasureError(f"the rail does not move after the step: {1e6 * early:.3g} uV in the first window")
    return {"ring_early_mv": 1e3 * early, "ring_late_mv": 1e3 * late, "ring_ratio": late / early}


def main(argv):
    path = argv[1] if len(argv) > 1 else run_dir() / "ring.dat"
    for name, value in figures(*read_columns(path, 2)).items():
        emit(name, value)


if __name__ == "__main__":
    run("measure.ring", main)
