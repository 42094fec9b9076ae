"""Reading the column files that the benches write with wrdata."""

import os
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_columns(path, count):
    """Return the data columns of a wrdata file as arrays, scale first.

    Each named vector stands in its own column (wr_singlescale); complex
    vectors take two columns, real then imaginary, and count them as two.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                if number == 1:
                    continue
                raise MeasureError(f"{path}:{number}: not a row of numbers")
    if not rows:
        raise MeasureError(f"{path} holds no data")
    widths = {len(row) for row in rows}
    if widths != {count + 1}:
        raise MeasureError(f"{path}: expected {count + 1} columns, found {sorted(widths)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not finite")
    return [table[:, column] for column in range(count + 1)]


def emit(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run(module, main):
    """Run a post script's main, turning a measurement error into exit status 1."""
    import sys

    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"{module}: {error}", file=sys.stderr)
        sys.exit(1)


def parameter(name):
    """An at-parameter of the run, which signoff passes as SIGNOFF_<NAME>."""
    key = "SIGNOFF_" + name.upper()
    text = os.environ.get(key)
    if text is None:
        raise MeasureError(f"{key} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{key} is not a number: {text!r}")
