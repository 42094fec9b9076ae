#!/usr/bin/env python3
"""Datasheet plots and figures from the run folders of `make datasheet`."""

import argparse
import sys
import textwrap
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import curves  # noqa: E402
from measure.data import MeasureError, read_columns  # noqa: E402

try:
    import matplotlib
except ImportError:
    sys.exit("doc/plots.py needs matplotlib (make deps installs it)")
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

EXTRACTED = "bridge and limiter extracted (C only), other blocks schematic"
DPI = 100
SIZE = (6.4, 4.8)


class Provenance:
    """Caption text naming the runs behind a plot."""

    def __init__(self, runs):
        self.runs = runs
        tree_file = runs / "tree.txt"
        self.tree = tree_file.read_text().strip() if tree_file.is_file() else "not recorded"

    def caption(self, folders, netlist):
        stamps = [path.stat().st_mtime for folder in folders for name in ("post.log", "command.log")
                  for path in folder.glob(f"*/{name}")]
        if not stamps:
            raise MeasureError(f"no post.log or command.log under {', '.join(str(folder) for folder in folders)}")
        day = datetime.fromtimestamp(max(stamps), timezone.utc).strftime("%Y-%m-%d")
        where = ", ".join(str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder)
                          for folder in folders)
        return f"make datasheet: {where}, runs of {day}, tree {self.tree}; {netlist}"


def finish(figure, path, caption, notes=()):
    lines = [caption] + list(notes)
    text = "\n".join(textwrap.fill(line, 110) for line in lines)
    figure.text(0.01, 0.01, text, fontsize=6.5, va="bottom", ha="left")
    height = figure.get_size_inches()[1]
    figure.subplots_adjust(bottom=(0.62 + 0.11 * (text.count("\n") + 1)) / height)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def left_out(sweep, unit="dBm"):
    notes = []
    for value, reason in sweep.failed.items():
        notes.append(f"Note: {value:+g} {unit} left out, its run failed: {reason}")
    return notes


def spline_line(axes, x, y, **style):
    if x.size >= 4:
        fine = np.linspace(x[0], x[-1], 400)
        axes.plot(fine, CubicSpline(x, y)(fine), **style)


def efficiency_plot(runs, provenance, out, model):
    folder = runs / "power" / "spec" / "efficiency"
    sweep = curves.sweep(curves.bench_runs(folder, "pin_dbm"), ["efficiency_pct", "vrect_mean_v"])
    power, efficiency = sweep.values, sweep["efficiency_pct"]
    notes = left_out(sweep)

    print("efficiency, tt, LDO off, 20 kohm")
    print("  pin_dbm  efficiency_pct  vrect_mean_v")
    for row in zip(power, efficiency, sweep["vrect_mean_v"]):
        print("  {:+7.1f}  {:14.3f}  {:12.4f}".format(*row))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(power, efficiency, "o", color="C0", label="run")
    spline_line(axes, power, efficiency, color="C0", linewidth=1, label="cubic spline")
    axes.axhline(15, color="grey", linestyle=":", linewidth=1, label="15 %")

    if model is None:
        notes.append("Note: model curve not drawn, since no model sweep was given (--model)")
    else:
        table = curves.read_table(model, ["pin_dbm", "efficiency_pct"])
        order = np.argsort(table["pin_dbm"])
        axes.plot(table["pin_dbm"][order], table["efficiency_pct"][order], "--", color="C7", label="model")
        notes.append(f"Model curve from {model}. The model has the LDO-off quiescent law of its own block run; "
                     "its limiter law is fitted from 1.05 V up and extrapolated below.")

    try:
        peak_dbm, peak_pct = curves.peak(power, efficiency)
        print(f"  peak {peak_pct:.2f} % at {peak_dbm:+.2f} dBm (cubic spline)")
        axes.plot(peak_dbm, peak_pct, "^", color="C3", label=f"peak {peak_pct:.1f} % at {peak_dbm:+.1f} dBm")
    except MeasureError as error:
        print(f"  peak not found: {error}")
        notes.append(f"Note: peak not found: {error}")
    try:
        reach = curves.first_reaching(power, efficiency, 15.0)
        print(f"  first reaches 15 % at {reach:+.2f} dBm")
        axes.axvline(reach, color="C2", linestyle="--", linewidth=1, label=f"15 % first reached at {reach:+.1f} dBm")
    except MeasureError as error:
        print(f"  15 % point not found: {error}")
        notes.append(f"Note: 15 % point not found: {error}")

    axes.set_xlabel("available power (dBm)")
    axes.set_ylabel("efficiency (%)")
    axes.set_xlim(-10.5, 10.5)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Efficiency against available power, tt, LDO off, 20 kohm load")
    finish(figure, out / "efficiency.png", provenance.caption([folder], EXTRACTED), notes)


def draw_model(axes, path):
    """Model curves of VRECT and VREG from a model sweep's table.

    The table has a header line naming its columns, of which pin_dbm, vrect_v
    and vreg_v are drawn (python3 -m model.bench model_sweep writes it).
    """
    table = curves.read_table(path, ["pin_dbm", "vrect_v", "vreg_v"])
    order = np.argsort(table["pin_dbm"])
    axes.plot(table["pin_dbm"][order], table["vrect_v"][order], "--", color="C0", label="VRECT, model")
    axes.plot(table["pin_dbm"][order], table["vreg_v"][order], "--", color="C1", label="VREG, model")


def rails_plot(runs, provenance, out, model):
    folder = runs / "power" / "spec" / "rf"
    names = ["vrect_mean_v", "vrect_max_v", "vreg_mean_v", "vreg_error_mv"]
    sweep = curves.sweep(curves.bench_runs(folder, "pin_dbm"), names)
    power = sweep.values
    notes = left_out(sweep)

    print("rf, tt, 10 uA on VREG")
    print("  pin_dbm  vrect_mean_v  vrect_max_v  vreg_mean_v  vreg_error_mv")
    for row in zip(power, *(sweep[name] for name in names)):
        print("  {:+7.1f}  {:12.4f}  {:11.4f}  {:11.4f}  {:13.3f}".format(*row))
    if power.size:
        start = curves.held_from(power, sweep["vreg_error_mv"], 50.0)
        told = "no level" if start is None else f"{start:+g} dBm and above"
        print(f"  VREG within 50 mV of 1.0 V from: {told} (of the levels that ran)")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(power, sweep["vrect_mean_v"], "o-", color="C0", label="VRECT mean, transistors")
    axes.plot(power, sweep["vrect_max_v"], "v:", color="C0", markersize=4, label="VRECT peak, transistors")
    axes.plot(power, sweep["vreg_mean_v"], "s-", color="C1", label="VREG mean, transistors")
    axes.axhspan(0.95, 1.05, color="C1", alpha=0.08, label="VREG 1.0 V +-5 %")

    # model curve, drawn only from a model sweep's table given with --model
    if model is None:
        notes.append("Note: model curve not drawn, since no model sweep was given (--model)")
    else:
        draw_model(axes, model)
        notes.append(f"Model curve from {model}")

    axes.set_xlabel("available power (dBm)")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(-10.5, 10.5)
    axes.grid(alpha=0.3)
    axes.set_ylim(0.85, 1.3)
    axes.legend(fontsize=8, loc="center right")
    axes.set_title("VRECT and VREG against available power, tt, 10 uA load")
    finish(figure, out / "rails.png", provenance.caption([folder], EXTRACTED), notes)


def reset_plot(runs, provenance, out):
    folder = runs / "blocks" / "spec" / "por"
    names = ["rise_v", "fall_v", "hysteresis_mv"]
    rows, spread = curves.corner_table(curves.bench_runs(folder), names)

    print("reset thresholds from the pad ramp")
    print("  corner      rise_v  fall_v  hysteresis_mv")
    for corner, row in rows.items():
        print(f"  {corner:10s}  {row['rise_v']:.4f}  {row['fall_v']:.4f}  {row['hysteresis_mv']:13.2f}")
    for name in names:
        (least, low_at), (greatest, high_at) = spread[name]
        print(f"  {name}: least {least:.4g} ({low_at}), greatest {greatest:.4g} ({high_at})")

    if "tt" not in rows:
        raise MeasureError(f"{folder} has no run at tt")
    time, atest, rst_n, vreg, _ = read_columns(folder / "tt" / "por.dat", 4)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e6 * time, vreg, color="C1", label="vreg")
    axes.plot(1e6 * time, rst_n, color="C2", label="rst_n")
    for name, style in (("rise_v", "--"), ("fall_v", ":")):
        level = rows["tt"][name]
        axes.axhline(level, color="grey", linestyle=style, linewidth=1, label=f"{name} {level:.3f} V")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="center right")
    axes.set_title("Reset on the pad ramp (1.3 to 0.8 V and back, 1 V/ms), tt")
    (rise_low, _), (rise_high, _) = spread["rise_v"]
    (hysteresis, where), _ = spread["hysteresis_mv"]
    notes = [f"Thresholds over {', '.join(rows)}: rise {rise_low:.3f} to {rise_high:.3f} V, "
             f"least hysteresis {hysteresis:.1f} mV ({where})"]
    finish(figure, out / "reset.png", provenance.caption([folder], EXTRACTED), notes)


def loop_plot(runs, provenance, out):
    benches = [("ldo_loop", "iload", "LDO", lambda value: f"{1e6 * value:g} uA load"),
               ("limiter_loop", "ishunt", "limiter", lambda value: f"{1e3 * value:g} mA shunt")]
    figure, grid = plt.subplots(2, 2, figsize=(SIZE[0], SIZE[1] + 0.6), sharex="col")
    folders, notes = [], []
    for column, (bench, parameter, label, legend) in enumerate(benches):
        folder = runs / "blocks" / "spec" / bench
        folders.append(folder)
        # ldo_loop also runs at the ends of the rail (ldo_phase_margin_rail)
        runs_at = curves.bench_runs(folder, parameter, skip=("vdd",))
        sweep = curves.sweep(runs_at, ["phase_margin_deg", "unity_gain_hz"])
        notes += [f"Note: {label} at {parameter} {value:g} left out, {reason}" for value, reason in sweep.failed.items()]
        print(f"{bench}, tt")
        for value, margin, unity, run in zip(sweep.values, sweep["phase_margin_deg"], sweep["unity_gain_hz"],
                                             sweep.runs):
            print(f"  {parameter} {value:g}: phase margin {margin:.1f} deg at {unity:.4g} Hz")
            freq, gain_db, phase = curves.bode(run.folder)
            grid[0, column].semilogx(freq, gain_db, label=f"{legend(value)}, PM {margin:.0f} deg")
            grid[1, column].semilogx(freq, phase)
        rows, spread = curves.corner_table(runs_at, ["phase_margin_deg"])
        (least, where), _ = spread["phase_margin_deg"]
        print(f"  least phase margin over {len(rows)} runs: {least:.1f} deg ({where})")
        grid[0, column].set_title(f"{label} loop gain, tt", fontsize=10)
        grid[0, column].axhline(0, color="grey", linewidth=0.8)
        grid[1, column].axhline(-180, color="grey", linewidth=0.8)
        grid[0, column].legend(fontsize=7)
        grid[1, column].set_xlabel("frequency (Hz)")
        for row in range(2):
            grid[row, column].grid(alpha=0.3)
    grid[0, 0].set_ylabel("|T| (dB)")
    grid[1, 0].set_ylabel("phase of T (deg)")
    caption = provenance.caption(folders, "loops broken by double injection, the LDO's at its pass gate (schematic), "
                                          "the limiter's at the shunt's gate, with bridge and limiter extracted (C only)")
    finish(figure, out / "loops.png", caption, notes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the datasheet runs")
    parser.add_argument("runs", type=Path, help="folder of make datasheet (build/datasheet)")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--model", type=Path, help="model sweep table (pin_dbm, vrect_v, vreg_v, efficiency_pct) to draw")
    arguments = parser.parse_args(argv)

    if arguments.model is not None and not arguments.model.is_file():
        print(f"doc/plots.py: the model sweep {arguments.model} is missing", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    provenance = Provenance(arguments.runs.resolve())
    failed = False
    for plot, extra in ((efficiency_plot, (arguments.model,)), (rails_plot, (arguments.model,)), (reset_plot, ()),
                        (loop_plot, ())):
        try:
            plot(provenance.runs, provenance, arguments.out, *extra)
        except MeasureError as error:
            print(f"doc/plots.py: {plot.__name__}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
