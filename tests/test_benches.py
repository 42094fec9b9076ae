import numpy as np
import pytest

from measure import efficiency, iq, por, readback, rf, rf_power_step, rf_step, startup
from measure.data import MeasureError
from tests.benchdata import column_missing_fails, figures, ramp, write


def rf_waves(vreg_step=0.0, vrect_drift=0.0, vreg_drift=0.0):
    time = np.linspace(2e-6, 4e-6, 40001)
    carrier = np.sin(2 * np.pi * 915e6 * time)
    # drifts in V/us over the whole run
    vrect = 1.26 + 0.01 * carrier + vrect_drift * 1e6 * (time - 3e-6)
    # a 50 ns dip or bump centred in the measuring window, so it moves no slope
    vreg = 1.0 + np.where((time > 3.725e-6) & (time < 3.775e-6), vreg_step, 0.0) + vreg_drift * 1e6 * (time - 3e-6)
    rfa = 0.63 + 0.8 * carrier
    rfb = 0.63 - 0.8 * carrier
    xa = -0.1 * np.clip(carrier, 0, None)
    xb = -0.05 * np.clip(-carrier, 0, None)
    rst_n = vreg.copy()
    return time, vrect, vreg, rfa, rfb, xa, xb, rst_n


def test_rf_known_answers():
    result = rf.figures(*rf_waves(vreg_step=-0.03))
    assert result["vreg_error_mv"] == pytest.approx(30, abs=0.01)
    assert result["vrect_max_v"] == pytest.approx(1.27, abs=1e-4)
    assert result["vrect_mean_v"] == pytest.approx(1.26, abs=1e-4)
    assert result["port_amplitude_v"] == pytest.approx(1.6, abs=1e-3)
    assert result["xa_min_v"] == pytest.approx(-0.1, abs=1e-4)
    assert result["xb_min_v"] == pytest.approx(-0.05, abs=1e-4)
    # M1 on rfa: its gate xa sits at -0.1 V while its source rfa peaks at 1.43 V
    assert result["stress_v"] == pytest.approx(1.53, abs=2e-3)
    assert result["reset_released"] == 1


def test_rf_window_is_the_last_half_microsecond():
    time, vrect, vreg, *rest = rf_waves()
    # a 2 ns dip of 30 mV 0.6 us before the end lies outside the window, one 0.4 us before lies inside
    outside = vreg - np.where((time > 3.399e-6) & (time < 3.401e-6), 0.03, 0.0)
    inside = vreg - np.where((time > 3.599e-6) & (time < 3.601e-6), 0.03, 0.0)
    assert rf.figures(time, vrect, outside, *rest)["vreg_error_mv"] == pytest.approx(0, abs=0.01)
    assert rf.figures(time, vrect, inside, *rest)["vreg_error_mv"] == pytest.approx(30, abs=0.01)


def test_rf_error_sign_either_way():
    assert rf.figures(*rf_waves(vreg_step=0.02))["vreg_error_mv"] == pytest.approx(20, abs=0.01)
    assert rf.figures(*rf_waves(vreg_step=-0.02))["vreg_error_mv"] == pytest.approx(20, abs=0.01)


def test_rf_settled_run_reports_its_capacitor_currents():
    result = rf.figures(*rf_waves(vrect_drift=0.5e-3, vreg_drift=-0.5e-3))
    # 0.5 mV/us on the 200 pF store and on the 120 pF at vreg
    assert result["store_current_ua"] == pytest.approx(0.1, rel=0.05)
    assert result["vreg_cap_current_ua"] == pytest.approx(-0.06, rel=0.05)


@pytest.mark.parametrize("drift", [3e-3, -3e-3])
def test_rf_run_on_a_drifting_store_fails(drift):
    with pytest.raises(MeasureError):
        rf.figures(*rf_waves(vrect_drift=drift))


@pytest.mark.parametrize("drift", [3e-3, -3e-3])
def test_rf_run_with_vreg_drifting_fails(drift):
    with pytest.raises(MeasureError):
        rf.figures(*rf_waves(vreg_drift=drift))


def test_rf_file_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        rf.main(["rf", str(tmp_path / "rf.dat")])


def test_rf_file_with_a_column_missing_fails(tmp_path):
    column_missing_fails(tmp_path, rf, "rf", rf_waves())


def step_waves(vrect_peak=1.30, rst_end=1.0, vreg_early=0.95, vreg_late=1.0):
    time = np.linspace(0, 2e-6, 20001)
    carrier = np.sin(2 * np.pi * 915e6 * time)
    vrect = ramp(time, [(0, 0), (1e-6, vrect_peak), (1.5e-6, 1.26), (2e-6, 1.26)])
    vreg = ramp(time, [(0, 0), (1e-6, vreg_early), (1.5e-6, 0.99), (2e-6, vreg_late)])
    rst_n = ramp(time, [(0, 0), (1.9e-6, 0), (1.95e-6, rst_end), (2e-6, rst_end)])
    rfa = 0.5 * vrect + 0.7 * carrier
    rfb = 0.5 * vrect - 0.7 * carrier
    xa = -0.1 * np.clip(carrier, 0, None)
    xb = -0.1 * np.clip(-carrier, 0, None)
    return time, vrect, vreg, rst_n, rfa, rfb, xa, xb


def test_rf_step_known_answers():
    result = rf_step.figures(*step_waves())
    assert result["vrect_max_v"] == pytest.approx(1.30, abs=1e-3)
    assert result["vrect_final_v"] == pytest.approx(1.26, abs=1e-4)
    assert result["vreg_final_v"] == pytest.approx(1.0, abs=1e-4)
    assert result["vreg_max_v"] == pytest.approx(1.0, abs=1e-4)
    assert result["reset_released"] == 1
    # M1 on rfa near the rail's peak: its source rfa at 0.65 + 0.7 V, its gate xa at -0.1 V
    assert result["stress_v"] == pytest.approx(0.65 + 0.7 + 0.1, abs=0.01)


def test_rf_step_reset_held_low():
    assert rf_step.figures(*step_waves(rst_end=0.02))["reset_released"] == 0


def test_rf_step_peak_after_a_lower_ramp():
    # the ramp tops out at 0.64 V and the settled rail at 1.26 V comes later
    assert rf_step.figures(*step_waves(vrect_peak=0.64))["vrect_max_v"] == pytest.approx(1.26, abs=1e-3)


def test_rf_step_vreg_peak_early_or_late():
    # an overshoot on arrival that VREG later falls back from, and the other order
    assert rf_step.figures(*step_waves(vreg_early=1.18))["vreg_max_v"] == pytest.approx(1.18, abs=1e-3)
    assert rf_step.figures(*step_waves(vreg_early=0.9, vreg_late=1.04))["vreg_max_v"] == pytest.approx(1.04, abs=1e-3)


def test_rf_step_vreg_peak_is_not_the_rail():
    result = rf_step.figures(*step_waves(vrect_peak=1.40, vreg_early=0.52))
    assert result["vreg_max_v"] == pytest.approx(1.0, abs=1e-3)
    assert result["vrect_max_v"] == pytest.approx(1.40, abs=1e-3)


def test_rf_step_file_with_a_column_missing_fails(tmp_path):
    column_missing_fails(tmp_path, rf_step, "rf_step", step_waves())


def test_rf_step_garbled_file_fails(tmp_path):
    time, *columns = step_waves()
    write(tmp_path / "rf_step.dat", time, *columns)
    lines = (tmp_path / "rf_step.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "rf_step.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        rf_step.main(["rf_step", str(tmp_path / "rf_step.dat")])


def arrival_waves(vreg_early=0.95, vreg_drift=0.0):
    """A 4 us arrival whose VREG is flat from 2 us unless it drifts (V/us) over the last microsecond."""
    time = np.linspace(0, 4e-6, 40001)
    carrier = np.sin(2 * np.pi * 915e6 * time)
    vrect = ramp(time, [(0, 0), (1e-6, 1.30), (1.5e-6, 1.26), (4e-6, 1.26)])
    vreg = ramp(time, [(0, 0), (1e-6, vreg_early), (1.5e-6, 0.99), (2e-6, 1.0), (4e-6, 1.0)])
    vreg = vreg + vreg_drift * 1e6 * (time - 3e-6).clip(0)
    rst_n = ramp(time, [(0, 0), (1.9e-6, 0), (1.95e-6, 1.0), (4e-6, 1.0)])
    rfa = 0.5 * vrect + 0.7 * carrier
    rfb = 0.5 * vrect - 0.7 * carrier
    xa = -0.1 * np.clip(carrier, 0, None)
    xb = -0.1 * np.clip(-carrier, 0, None)
    return time, vrect, vreg, rst_n, rfa, rfb, xa, xb


def test_rf_step_file_prints_the_vreg_peak(tmp_path, capsys):
    time, *columns = arrival_waves(vreg_early=1.12)
    write(tmp_path / "rf_step.dat", time, *columns)
    rf_step.main(["rf_step", str(tmp_path / "rf_step.dat")])
    assert figures(capsys.readouterr().out)["vreg_max_v"] == pytest.approx(1.12, abs=1e-3)


def test_rf_step_settled_run_gives_the_later_of_two_peaks():
    # a peak of 1.0 V that comes after an arrival at 0.95 V
    assert rf_step.arrival(*arrival_waves())["vreg_max_v"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("drift", [3e-3, -3e-3])
def test_rf_step_vreg_still_moving_gives_no_peak(tmp_path, capsys, drift):
    # 3 mV/us on 120 pF is 0.36 uA, above the 0.2 uA that a settled VREG may carry
    time, *columns = arrival_waves(vreg_early=0.9, vreg_drift=drift)
    write(tmp_path / "rf_step.dat", time, *columns)
    rf_step.main(["rf_step", str(tmp_path / "rf_step.dat")])
    captured = capsys.readouterr()
    printed = figures(captured.out)
    assert "vreg_max_v" not in printed
    assert printed["vrect_max_v"] == pytest.approx(1.30, abs=1e-3)
    assert "vreg_max_v is not given" in captured.err


def por_waves(rise=0.90, fall=0.84):
    time = np.linspace(0, 1100e-6, 22001)
    pad = ramp(time, [(0, 0), (10e-6, 1.3), (60e-6, 1.3), (560e-6, 0.8), (1060e-6, 1.3), (1100e-6, 1.3)])
    vreg = np.minimum(pad - 0.05, 1.0)
    down = time < 560e-6
    released = np.where(down, vreg > fall, vreg > rise)
    released[time < 60e-6] = time[time < 60e-6] > 15e-6
    rst_n = np.where(released, vreg, 0.0)
    ipad = -3.5e-6 * np.ones_like(time)
    return time, vreg, rst_n, vreg, ipad


def test_por_known_thresholds():
    result = por.figures(*por_waves())
    assert result["rise_v"] == pytest.approx(0.90, abs=2e-3)
    assert result["fall_v"] == pytest.approx(0.84, abs=2e-3)
    assert result["hysteresis_mv"] == pytest.approx(60, abs=3)
    assert result["pad_ua_at_1v3"] == pytest.approx(3.5, abs=1e-3)


def test_por_negative_hysteresis_keeps_its_sign():
    result = por.figures(*por_waves(rise=0.86, fall=0.88))
    assert result["hysteresis_mv"] == pytest.approx(-20, abs=3)


def test_por_without_a_fall_fails():
    time, atest, rst_n, vreg, ipad = por_waves()
    with pytest.raises(MeasureError):
        por.figures(time, atest, vreg.copy(), vreg, ipad)


def test_startup_release_after_the_pad():
    time = np.linspace(0, 150e-6, 15001)
    pad = ramp(time, [(0, 0), (10e-6, 1.2), (150e-6, 1.2)])
    vreg = np.minimum(pad, 1.0)
    rst_n = np.where(time > 34e-6, vreg, 0.0)
    result = startup.figures(time, pad, rst_n, vreg, -3e-6 * np.ones_like(time))
    assert result["release_us"] == pytest.approx(24, abs=0.1)
    assert result["pad_ua"] == pytest.approx(3, abs=1e-3)


def test_startup_never_released_fails():
    time = np.linspace(0, 150e-6, 1501)
    pad = ramp(time, [(0, 0), (10e-6, 1.2), (150e-6, 1.2)])
    with pytest.raises(MeasureError):
        startup.figures(time, pad, 0 * time, np.minimum(pad, 1.0), 0 * time)


def test_iq_mean_of_the_last_window():
    time = np.linspace(0, 100e-6, 10001)
    ipad = np.where(time < 80e-6, -50e-6, -4e-6)
    vreg = np.ones_like(time)
    result = iq.figures(time, ipad, vreg, vreg)
    assert result["iq_ua"] == pytest.approx(4, abs=0.01)


def test_iq_in_reset_fails():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(MeasureError):
        iq.figures(time, -4e-6 * np.ones_like(time), 0 * time, np.ones_like(time))


@pytest.mark.parametrize("leg, expected", [(1, 3.0), (2, 7.0), (3, 5.0), (4, 2.0)])
def test_readback_reads_the_right_port(leg, expected):
    time = np.linspace(0, 60e-6, 601)
    one = np.ones_like(time)
    rfa = (-0.3 if leg == 1 else 1.5) * one
    rfb = (-0.3 if leg == 3 else 1.5) * one
    port = rfa if leg <= 2 else rfb
    atest = port + expected * 1e-3
    result = readback.figures(time, atest, rfa, rfb, 1.2 * one, -5e-6 * one, leg)
    assert result["error_mv"] == pytest.approx(expected, abs=1e-6)
    assert result["leg_drop_v"] == pytest.approx(0.3, abs=1e-6)


def test_readback_unknown_leg_fails():
    time = np.linspace(0, 60e-6, 601)
    one = np.ones_like(time)
    with pytest.raises(MeasureError):
        readback.figures(time, one, one, one, one, one, 5)


def test_efficiency_of_a_known_load():
    time = np.linspace(2e-6, 4e-6, 20001)
    vrect = 1.0 + 0.005 * np.sin(2 * np.pi * 915e6 * time)
    iload = vrect / 20e3
    result = efficiency.figures(time, vrect, iload, -6.0)
    # 50 uW of 251.2 uW available
    assert result["efficiency_pct"] == pytest.approx(100 * 50e-6 / 251.19e-6, rel=1e-3)
    assert result["store_current_ua"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("drift", [10e-3, -10e-3])
def test_efficiency_on_a_drifting_store_fails(drift):
    # 10 mV/us on 200 pF is 2 uA, 4% of the 50 uA load
    time = np.linspace(2e-6, 4e-6, 20001)
    vrect = 1.0 + drift * 1e6 * (time - 3e-6)
    with pytest.raises(MeasureError):
        efficiency.figures(time, vrect, vrect / 20e3, -6.0)


def test_efficiency_needs_its_power(monkeypatch, tmp_path):
    time = np.linspace(2e-6, 4e-6, 201)
    write(tmp_path / "efficiency.dat", time, np.ones_like(time), np.ones_like(time) / 20e3)
    monkeypatch.delenv("SIGNOFF_PIN_DBM", raising=False)
    with pytest.raises(MeasureError):
        efficiency.main(["efficiency", str(tmp_path / "efficiency.dat")])


def test_efficiency_from_file(monkeypatch, tmp_path, capsys):
    time = np.linspace(2e-6, 4e-6, 201)
    write(tmp_path / "efficiency.dat", time, np.ones_like(time), np.ones_like(time) / 20e3)
    monkeypatch.setenv("SIGNOFF_PIN_DBM", "-6")
    efficiency.main(["efficiency", str(tmp_path / "efficiency.dat")])
    assert figures(capsys.readouterr().out)["efficiency_pct"] == pytest.approx(19.905, abs=0.01)


def start_waves(release=6e-6, vreg_end=1.0, vreg_drift=0.0):
    time = np.linspace(0, 12e-6, 120001)
    carrier = np.sin(2 * np.pi * 915e6 * time)
    vrect = ramp(time, [(0, 0), (5e-6, 1.25), (12e-6, 1.25)])
    vreg = ramp(time, [(0, 0), (5e-6, 0.95), (8e-6, vreg_end), (12e-6, vreg_end)]) + vreg_drift * 1e6 * (time - 11e-6).clip(0)
    rst_n = np.where(time > release, vreg, 0.0)
    rfa = 0.5 * vrect + 0.6 * carrier
    rfb = 0.5 * vrect - 0.6 * carrier
    xa = -0.1 * np.clip(carrier, 0, None)
    xb = -0.1 * np.clip(-carrier, 0, None)
    return time, vrect, vreg, rst_n, rfa, rfb, xa, xb


def test_rf_start_known_answers():
    result = rf_step.start_up(*start_waves(vreg_end=0.97))
    assert result["release_us"] == pytest.approx(6.0, abs=0.01)
    assert result["vreg_error_mv"] == pytest.approx(30, abs=0.1)
    assert result["vrect_final_v"] == pytest.approx(1.25, abs=1e-4)
    assert result["vrect_max_v"] == pytest.approx(1.25, abs=1e-4)
    assert result["vreg_max_v"] == pytest.approx(0.97, abs=1e-4)


def test_rf_start_release_is_the_last_rising_edge():
    time, vrect, vreg, rst_n, *ports = start_waves(release=3e-6)
    # a glitch at 1 us before the true release at 3 us
    rst_n = np.where((time > 1e-6) & (time < 1.2e-6), vreg + 0.5, rst_n)
    assert rf_step.start_up(time, vrect, vreg, rst_n, *ports)["release_us"] == pytest.approx(3.0, abs=0.01)


def test_rf_start_never_released_fails():
    with pytest.raises(MeasureError):
        rf_step.start_up(*start_waves(release=13e-6))


def test_rf_start_released_in_the_last_microsecond_fails():
    with pytest.raises(MeasureError):
        rf_step.start_up(*start_waves(release=11.5e-6))


@pytest.mark.parametrize("drift", [3e-3, -3e-3])
def test_rf_start_with_vreg_still_moving_fails(drift):
    with pytest.raises(MeasureError):
        rf_step.start_up(*start_waves(vreg_drift=drift))


def power_step_waves(vreg_bump=0.0, vrect_bump=0.0):
    time = np.linspace(0, 5e-6, 100001)
    carrier = np.sin(2 * np.pi * 915e6 * time)
    vrect = 1.25 + ramp(time, [(0, 0), (1e-6, 0), (1.5e-6, vrect_bump), (2.5e-6, 0), (5e-6, 0)]) + 0.005 * carrier
    vreg = 1.0 + ramp(time, [(0, 0), (1e-6, 0), (1.6e-6, vreg_bump), (2.6e-6, 0), (5e-6, 0)])
    rst_n = vreg.copy()
    rfa = 0.6 + 0.8 * carrier
    rfb = 0.6 - 0.8 * carrier
    xa = -0.1 * np.clip(carrier, 0, None)
    xb = -0.1 * np.clip(-carrier, 0, None)
    return time, vrect, vreg, rst_n, rfa, rfb, xa, xb


@pytest.mark.parametrize("bump", [0.04, -0.07])
def test_rf_power_step_sees_a_bump_either_way(bump):
    result = rf_power_step.figures(*power_step_waves(vreg_bump=bump, vrect_bump=0.06))
    assert result["vreg_error_mv"] == pytest.approx(1000 * abs(bump), abs=0.1)
    assert result["vrect_max_v"] == pytest.approx(1.315, abs=1e-3)


def test_rf_power_step_ignores_the_start():
    time, vrect, vreg, *rest = power_step_waves()
    vreg = np.where(time < 20e-9, 0.5, vreg)
    assert rf_power_step.figures(time, vrect, vreg, *rest)["vreg_error_mv"] == pytest.approx(0, abs=0.1)


def test_rf_power_step_file_with_a_column_missing_fails(tmp_path):
    column_missing_fails(tmp_path, rf_power_step, "rf_power_step", power_step_waves())


def test_rf_rail_swing_sees_an_oscillation_under_the_ripple():
    time, vrect, *rest = rf_waves()
    assert rf.figures(time, vrect, *rest)["rail_swing_mv"] < 0.05
    # a 20 MHz swing of 4 mV, nearly whole after the one-period mean, even about
    # the middle of the window so that it moves no slope
    oscillating = vrect + 4e-3 * np.cos(2 * np.pi * 20e6 * (time - 3.75e-6))
    assert rf.figures(time, oscillating, *rest)["rail_swing_mv"] == pytest.approx(4.0, rel=0.02)
