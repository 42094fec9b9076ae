"""Datasheet curves and tables from the run folders of `signoff sim`."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import minimize_scalar

from measure.data import MeasureError, read_columns
from measure.loop import double_injection_gain, magnitude_and_phase

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
NOTE_LINE = re.compile(r"^(measure|bench)\.\w+: ")
NUMBER = r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"


@dataclass
class Run:
    folder: Path
    figures: dict
    notes: list = field(default_factory=list)

    @property
    def name(self):
        return self.folder.name

    def has(self, names):
        return all(name in self.figures for name in names)

    def reason(self, names):
        """What the post script said, or which figures it left out."""
        said = "; ".join(NOTE_LINE.sub("", note) for note in self.notes)
        missing = [name for name in names if name not in self.figures]
        return said or f"{', '.join(missing)} not printed"


def run_log(folder):
    """The log that holds a run's figures: post.log of a deck, command.log of a command bench."""
    folder = Path(folder)
    for name in ("post.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise MeasureError(f"{folder / 'post.log'} is missing, and so is command.log")


def read_run(folder):
    """Figures and messages of one run from its post.log or command.log.

    A post script or command that fails prints its message as `measure.NAME: ...`
    or `bench.NAME: ...` and no figures, so such a run is returned with its
    notes. Any other line that is not `name = number` is an error.
    """
    folder = Path(folder)
    path = run_log(folder)
    figures, notes = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}:{number}: {match.group(2)!r} is not a number")
            if not np.isfinite(value):
                raise MeasureError(f"{path}:{number}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
        elif NOTE_LINE.match(line):
            notes.append(line)
        else:
            raise MeasureError(f"{path}:{number}: not a figure or a post-script message: {line!r}")
    if not figures and not notes:
        raise MeasureError(f"{path} is empty")
    return Run(folder, figures, notes)


def bench_runs(bench_folder, parameter=None, skip=()):
    """Runs of one bench, keyed by (corner, parameter value) or by corner.

    Run folders are named CORNER or CORNER_PARAMETER_VALUE; a folder that
    does not fit (a mismatch sample, another parameter) is an error, except
    one that ends in _NAME_VALUE for a NAME in skip, the runs of another row
    at a second parameter, which is left out.
    """
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise MeasureError(f"{bench_folder} is missing")
    if parameter is None:
        pattern = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)$")
    else:
        pattern = re.compile(rf"^(?P<corner>[a-z][a-z0-9_]*?)_{re.escape(parameter)}_(?P<value>{NUMBER})$")
    runs = {}
    skipped = [re.compile(rf"_{re.escape(name)}_{NUMBER}$") for name in skip]
    for folder in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
        if any(other.search(folder.name) for other in skipped):
            continue
        match = pattern.match(folder.name)
        if not match:
            raise MeasureError(f"{folder} is not a run folder of the form expected")
        key = match.group("corner") if parameter is None else (match.group("corner"), float(match.group("value")))
        runs[key] = read_run(folder)
    if not runs:
        raise MeasureError(f"{bench_folder} holds no runs")
    return runs


@dataclass
class Sweep:
    values: np.ndarray
    figures: dict
    failed: dict
    runs: list

    def __getitem__(self, name):
        return self.figures[name]


def sweep(runs, names, corner="tt"):
    """Figures against the swept parameter at one corner, lowest first.

    A run that did not print every named figure is kept aside with its reason,
    so a plot can leave its level out and say so.
    """
    points = sorted((value, run) for (run_corner, value), run in runs.items() if run_corner == corner)
    if not points:
        raise MeasureError(f"no runs at {corner}")
    kept = [(value, run) for value, run in points if run.has(names)]
    failed = {value: run.reason(names) for value, run in points if not run.has(names)}
    values = np.array([value for value, _ in kept], dtype=float)
    figures = {name: np.array([run.figures[name] for _, run in kept]) for name in names}
    return Sweep(values, figures, failed, [run for _, run in kept])


def _checked_curve(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError("a curve needs one value for each point")
    if x.size < least:
        raise MeasureError(f"a curve needs at least {least} points, not {x.size}")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the points of a curve must rise")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a curve holds values that are not finite")
    return x, y


def peak(x, y):
    """(x, y) at the highest point of a cubic spline through the samples.

    The search spans the two intervals beside the highest sample. A highest
    sample at either end of the sweep is an error, since the peak may lie
    beyond it.
    """
    x, y = _checked_curve(x, y, 4)
    best = int(np.argmax(y))
    if best in (0, x.size - 1):
        raise MeasureError(f"the highest sample lies at the end of the sweep ({x[best]:g}), so the peak is not inside it")
    spline = CubicSpline(x, y)
    found = minimize_scalar(lambda point: -spline(point), bounds=(x[best - 1], x[best + 1]), method="bounded",
                            options={"xatol": 1e-4 * (x[-1] - x[0])})
    return float(found.x), float(spline(found.x))


def first_reaching(x, y, level):
    """Lowest x at which y rises through level, interpolated linearly.

    An error when the first sample is already at the level (it is reached
    below the sweep) or when no sample reaches it.
    """
    x, y = _checked_curve(x, y, 2)
    if y[0] >= level:
        raise MeasureError(f"{level:g} is already reached at the lowest point ({x[0]:g}), so it is reached below the sweep")
    above = np.nonzero(y >= level)[0]
    if not above.size:
        raise MeasureError(f"{level:g} is never reached up to {x[-1]:g}")
    index = above[0]
    share = (level - y[index - 1]) / (y[index] - y[index - 1])
    return float(x[index - 1] + share * (x[index] - x[index - 1]))


def held_from(x, error, limit):
    """Lowest x from which every higher point has |error| within limit, or None."""
    x, error = _checked_curve(x, error, 1)
    inside = np.abs(error) <= limit
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    return float(x[outside[-1] + 1] if outside.size else x[0])


def extremes(rows, name):
    """((least, where), (greatest, where)) of one figure over named rows.

    rows maps a place (a corner, a load) to its figures; a row without the
    figure is an error, so a failed run cannot drop out of the worst.
    """
    if not rows:
        raise MeasureError(f"no rows for {name}")
    values = []
    for where, figures in rows.items():
        if name not in figures:
            raise MeasureError(f"{where} has no {name}")
        values.append((figures[name], str(where)))
    return min(values), max(values)


def corner_table(runs, names):
    """Rows of figures by run folder, and the least and greatest of each figure."""
    rows = {}
    for run in runs.values():
        if not run.has(names):
            raise MeasureError(f"run {run.name}: {run.reason(names)}")
        rows[run.name] = {name: run.figures[name] for name in names}
    return rows, {name: extremes(rows, name) for name in names}


def bode(folder):
    """(frequency, |T| in dB, phase of T in degrees) of a loop broken by double
    injection, from the run folder that holds loop_v.dat and loop_i.dat, with
    the input checks of the phase-margin measure."""
    folder = Path(folder)
    freq, gain = double_injection_gain(folder / "loop_v.dat", folder / "loop_i.dat")
    freq, magnitude, phase = magnitude_and_phase(freq, gain)
    return freq, 20 * np.log10(magnitude), phase


def read_table(path, names):
    """Named columns of a whitespace table whose first line names them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    header, body = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in row] for row in body if len(row) == len(header)])
    except ValueError:
        raise MeasureError(f"{path}: a row is not all numbers")
    if len(table) != len(body):
        raise MeasureError(f"{path}: a row has not {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not finite")
    return {name: table[:, header.index(name)] for name in names}
