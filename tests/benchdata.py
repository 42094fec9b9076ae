"""Writing synthetic wrdata files for the post-script tests."""

import numpy as np
import pytest

from measure.data import MeasureError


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


DAMAGES = ["letter", "nan", "inf", "short row", "long row", "empty"]


def garble(path, damage, row, column=1):
    """Spoil one row of a written data file in one of the DAMAGES ways, or cut it to its header."""
    lines = path.read_text().splitlines()
    words = lines[row].split()
    if damage == "letter":
        lines[row] = lines[row].replace("e-", "x-", 1)
    elif damage in ("nan", "inf"):
        words[column] = damage
        lines[row] = " ".join(words)
    elif damage == "short row":
        lines[row] = " ".join(words[:-1])
    elif damage == "long row":
        lines[row] += " 1.0"
    elif damage == "empty":
        lines = lines[:1]
    else:
        raise ValueError(f"no such damage: {damage}")
    path.write_text("\n".join(lines) + "\n")


def column_missing_fails(tmp_path, module, name, waves):
    """A run file without its last column must fail the measure."""
    time, *columns = waves
    write(tmp_path / f"{name}.dat", time, *columns[:-1])
    with pytest.raises(MeasureError):
        module.main([name, str(tmp_path / f"{name}.dat")])
