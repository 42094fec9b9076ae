import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import curves
from measure.data import MeasureError
from tests.benchdata import write

CASES = Path(__file__).parent / "cases" / "datasheet"
SWEEP = np.arange(-10.0, 11.0, 2.0)


def bell(x, centre, height=25.0, width=5.0):
    return height * np.exp(-((x - centre) / width) ** 2)


def post_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    return folder


# reading run folders

def test_run_figures_and_failure_message():
    good = curves.read_run(CASES / "por" / "tt")
    assert good.figures["rise_v"] == pytest.approx(0.9011)
    assert good.figures["hysteresis_mv"] == pytest.approx(64.5)
    assert not good.notes
    failed = curves.read_run(CASES / "rf" / "tt_pin_dbm_-10")
    assert not failed.figures
    assert "not settled" in failed.reason(["vrect_mean_v"])


@pytest.mark.parametrize("text", ["rise_v = 0.9\nrise_v: 0.9\n", "rise_v = high\n", "rise_v = nan\n", "\n"])
def test_garbled_or_empty_post_log_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        curves.read_run(post_log(tmp_path / "tt", text))


def test_run_without_post_log_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(MeasureError):
        curves.read_run(tmp_path / "tt")


def test_command_bench_run_reads_its_command_log(tmp_path):
    folder = tmp_path / "tt_ishunt_0.001"
    folder.mkdir()
    (folder / "command.log").write_text("phase_margin_deg = 65.8\nmeasure.loop: the phase stays short of -180 deg\n")
    run = curves.read_run(folder)
    assert run.figures == {"phase_margin_deg": pytest.approx(65.8)}
    assert run.notes == ["measure.loop: the phase stays short of -180 deg"]
    (folder / "command.log").write_text("bench.loop: the netlist defines subcircuit limiter 0 times, not once\n")
    assert not curves.read_run(folder).figures
    (folder / "command.log").write_text("phase_margin_deg = 65.8\nTraceback (most recent call last):\n")
    with pytest.raises(MeasureError):
        curves.read_run(folder)


def test_sweep_is_in_numeric_order_and_keeps_failed_levels_aside():
    result = curves.sweep(curves.bench_runs(CASES / "rf", "pin_dbm"), ["vrect_mean_v", "vreg_mean_v"])
    assert list(result.values) == [0, 2, 10]
    assert list(result["vrect_mean_v"]) == pytest.approx([1.2575, 1.2590, 1.2610])
    assert list(result.failed) == [-10]
    assert "not settled" in result.failed[-10]


def test_sweep_of_a_figure_no_run_printed_keeps_every_level_aside():
    result = curves.sweep(curves.bench_runs(CASES / "rf", "pin_dbm"), ["stress_v"])
    assert result.values.size == 0
    assert sorted(result.failed) == [-10, 0, 2, 10]


def test_bench_folder_missing_or_foreign_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        curves.bench_runs(tmp_path / "rf", "pin_dbm")
    post_log(tmp_path / "rf" / "tt_pin_dbm_0", "vrect_mean_v = 1.25\n")
    post_log(tmp_path / "rf" / "tt_pin_dbm_0_sample_1", "vrect_mean_v = 1.25\n")
    with pytest.raises(MeasureError):
        curves.bench_runs(tmp_path / "rf", "pin_dbm")


def test_runs_of_a_second_parameter_are_skipped_only_when_named(tmp_path):
    post_log(tmp_path / "ldo_loop" / "tt_iload_1e-05", "phase_margin_deg = 36.8\n")
    post_log(tmp_path / "ldo_loop" / "tt_iload_1e-05_vdd_1.32", "phase_margin_deg = 35.4\n")
    post_log(tmp_path / "ldo_loop" / "tt_iload_2e-05", "phase_margin_deg = 33.7\n")
    runs = curves.bench_runs(tmp_path / "ldo_loop", "iload", skip=("vdd",))
    assert sorted(runs) == [("tt", 1e-05), ("tt", 2e-05)]
    assert runs[("tt", 1e-05)].figures["phase_margin_deg"] == 36.8
    with pytest.raises(MeasureError):
        curves.bench_runs(tmp_path / "ldo_loop", "iload")
    with pytest.raises(MeasureError):
        curves.bench_runs(tmp_path / "ldo_loop", "iload", skip=("temp",))


def test_sweep_at_a_corner_without_runs_fails():
    with pytest.raises(MeasureError):
        curves.sweep(curves.bench_runs(CASES / "rf", "pin_dbm"), ["vrect_mean_v"], corner="slow_cold")


# efficiency peak and the level at which it first reaches 15%

@pytest.mark.parametrize("centre", [-6.7, 3.3])
def test_peak_between_samples(centre):
    where, height = curves.peak(SWEEP, bell(SWEEP, centre))
    assert where == pytest.approx(centre, abs=0.1)
    assert height == pytest.approx(25.0, abs=0.3)


def test_peak_at_the_end_of_the_sweep_fails():
    with pytest.raises(MeasureError):
        curves.peak(SWEEP, bell(SWEEP, -12.0))
    with pytest.raises(MeasureError):
        curves.peak(SWEEP, bell(SWEEP, 12.0))


@pytest.mark.parametrize("x, y", [
    (SWEEP[::-1], bell(SWEEP, -6.7)),
    (SWEEP[:3], bell(SWEEP[:3], -8.0)),
    (SWEEP, bell(SWEEP, -6.7)[:-1]),
    (SWEEP, np.where(SWEEP == 0, np.nan, bell(SWEEP, -6.7))),
])
def test_peak_of_a_malformed_curve_fails(x, y):
    with pytest.raises(MeasureError):
        curves.peak(x, y)


def test_first_reaching_takes_the_rising_side():
    # 10 + 2.5 (x + 10) reaches 15 at -8, falls back through it at +4
    y = np.interp(SWEEP, [-10, -4, 10], [10, 25, 11])
    assert curves.first_reaching(SWEEP, y, 15.0) == pytest.approx(-8.0, abs=1e-9)
    assert curves.first_reaching(SWEEP, y, 20.0) == pytest.approx(-6.0, abs=1e-9)


def test_first_reaching_below_or_beyond_the_sweep_fails():
    with pytest.raises(MeasureError):
        curves.first_reaching(SWEEP, bell(SWEEP, -10.0), 15.0)
    with pytest.raises(MeasureError):
        curves.first_reaching(SWEEP, bell(SWEEP, 0.0, height=14.0), 15.0)


def test_held_from_needs_every_higher_point():
    x = np.array([-10.0, -8.0, -6.0, -4.0])
    assert curves.held_from(x, [90.0, 30.0, -20.0, 1.0], 50.0) == -8.0
    assert curves.held_from(x, [1.0, 90.0, 1.0, 1.0], 50.0) == -6.0
    assert curves.held_from(x, [1.0, 1.0, -90.0, 1.0], 50.0) == -4.0
    assert curves.held_from(x, [1.0, 1.0, 1.0, 1.0], 50.0) == -10.0
    assert curves.held_from(x, [1.0, 1.0, 1.0, 60.0], 50.0) is None


# reset thresholds and margins over the corners

def test_reset_table_worst_of_each():
    rows, spread = curves.corner_table(curves.bench_runs(CASES / "por"), ["rise_v", "fall_v", "hysteresis_mv"])
    assert set(rows) == {"tt", "slow_cold", "fast_hot"}
    assert spread["rise_v"] == ((pytest.approx(0.9006), "fast_hot"), (pytest.approx(0.9019), "slow_cold"))
    assert spread["hysteresis_mv"][0] == (pytest.approx(64.1), "fast_hot")
    assert spread["fall_v"][1] == (pytest.approx(0.8366), "tt")


def test_extremes_in_either_order():
    first = {"a": {"margin": 50.0}, "b": {"margin": 70.0}}
    second = {"b": {"margin": 50.0}, "a": {"margin": 70.0}}
    assert curves.extremes(first, "margin") == ((50.0, "a"), (70.0, "b"))
    assert curves.extremes(second, "margin") == ((50.0, "b"), (70.0, "a"))


def test_table_with_a_failed_run_fails(tmp_path):
    post_log(tmp_path / "por" / "tt", "rise_v = 0.90\nfall_v = 0.84\nhysteresis_mv = 60\n")
    post_log(tmp_path / "por" / "slow_cold", "measure.por: rst_n never falls on the down ramp\n")
    with pytest.raises(MeasureError):
        curves.corner_table(curves.bench_runs(tmp_path / "por"), ["rise_v", "hysteresis_mv"])
    with pytest.raises(MeasureError):
        curves.extremes({"tt": {"rise_v": 0.9}, "slow_cold": {}}, "rise_v")


# loop gain and the model sweep's table

def test_bode_of_a_missing_or_short_run_fails(tmp_path):
    from tests.test_loop import network, write_double
    with pytest.raises(MeasureError):
        curves.bode(tmp_path)
    freq = np.logspace(1, 3, 2)
    write_double(tmp_path, freq, *network(freq)[1:])
    with pytest.raises(MeasureError):
        curves.bode(tmp_path)


def test_table_by_column_name(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("vreg_v pin_dbm vrect_v\n0.99 -6 1.10\n1.00 4 1.26\n")
    table = curves.read_table(path, ["pin_dbm", "vrect_v"])
    assert list(table["pin_dbm"]) == [-6, 4]
    assert list(table["vrect_v"]) == [1.10, 1.26]


@pytest.mark.parametrize("text", [
    "pin_dbm vreg_v\n-6 0.99\n",
    "pin_dbm vrect_v\n-6 1.10 0.99\n",
    "pin_dbm vrect_v\n-6 high\n",
    "pin_dbm vrect_v\n",
])
def test_table_garbled_or_short_fails(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        curves.read_table(path, ["pin_dbm", "vrect_v"])
    with pytest.raises(MeasureError):
        curves.read_table(tmp_path / "absent.dat", ["pin_dbm"])


def test_plot_script_fails_on_a_model_sweep_asked_for_and_missing(tmp_path):
    spec = importlib.util.spec_from_file_location("plots", Path(__file__).parent.parent / "doc" / "plots.py")
    plots = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plots)
    assert plots.main([str(CASES), str(tmp_path / "plots"), "--model", str(tmp_path / "absent.dat")]) == 1
    assert not (tmp_path / "plots").exists()


def test_bode_of_a_run_broken_by_double_injection(tmp_path):
    from tests.test_loop import network, write_double
    freq = np.logspace(0, 10, 500)
    gain, v_returned, v_sense, through = network(freq)
    write_double(tmp_path, freq, v_returned, v_sense, through)
    found, magnitude_db, phase = curves.bode(tmp_path)
    assert np.allclose(magnitude_db, 20 * np.log10(np.abs(gain)), atol=1e-6)
    assert phase[0] == pytest.approx(0, abs=1e-3)
    assert phase[-1] == pytest.approx(-180, abs=1)
