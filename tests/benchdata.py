"""Writing synthetic wrdata files for the post-script tests."""

import numpy as np


def write(path, time, *columns, names=None):
    names = names or [f"v{index}" for index in range(len(columns))]
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def ramp(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)
