import numpy as np
import pytest

from measure import por
from measure.data import MeasureError
from tests.benchdata import column_missing_fails, figures, ramp, write, DAMAGES, garble

PAD = [(0, 0), (10e-6, 1.3), (60e-6, 1.3), (560e-6, 0.8), (1060e-6, 1.3), (1100e-6, 1.3)]


def por_waves(rise=0.91, fall=0.85, asserted_at_power_up=True, stop=1100e-6):
    time = np.linspace(0, stop, int(stop / 50e-9) + 1)
    pad = ramp(time, PAD)
    vreg = np.minimum(pad - 0.05, 1.0)
    # the mux reads VREG 4 mV low, so a figure taken from vreg instead is caught
    atest = vreg - 0.004
    down = time < 560e-6
    released = np.where(down, vreg > fall, vreg > rise)
    power_up = time < 60e-6
    released[power_up] = vreg[power_up] > (rise if asserted_at_power_up else 0.0)
    rst_n = np.where(released, vreg, 0.0)
    # 3.5 uA into the pad at 1.3 V, 50 uA on the ramps
    ipad = np.where((time > 30e-6) & (time < 70e-6), -3.5e-6, -50e-6)
    return time, atest, rst_n, vreg, ipad


def por_file(path, waves):
    write(path, *waves, names=["v(atest)", "v(rst_n)", "v(vreg)", "i(vpad)"])
    return path


# known answers

def test_thresholds_from_the_mux():
    result = por.figures(*por_waves())
    assert result["rise_v"] == pytest.approx(0.906, abs=1e-3)
    assert result["fall_v"] == pytest.approx(0.846, abs=1e-3)
    assert result["hysteresis_mv"] == pytest.approx(60, abs=1)
    assert result["extra_edges"] == 0


def test_pad_current_at_1v3_keeps_its_sign():
    assert por.figures(*por_waves())["pad_ua_at_1v3"] == pytest.approx(3.5, abs=1e-3)


def test_hysteresis_either_way():
    assert por.figures(*por_waves(rise=0.92, fall=0.86))["hysteresis_mv"] == pytest.approx(60, abs=1)
    assert por.figures(*por_waves(rise=0.86, fall=0.88))["hysteresis_mv"] == pytest.approx(-20, abs=1)


def test_a_glitch_on_the_down_ramp_is_counted():
    time, atest, rst_n, vreg, ipad = por_waves()
    # low for 2 us at 0.95 V on the down ramp: the glitch gives the first fall and rise
    glitch = (time > 360e-6) & (time < 362e-6)
    rst_n = np.where(glitch, 0.0, rst_n)
    result = por.figures(time, atest, rst_n, vreg, ipad)
    assert result["extra_edges"] == 2
    assert result["fall_v"] == pytest.approx(0.946, abs=2e-3)
    assert result["hysteresis_mv"] == pytest.approx(0, abs=3)


def test_figures_from_a_file(tmp_path, capsys):
    por.main(["por", str(por_file(tmp_path / "por.dat", por_waves()))])
    result = figures(capsys.readouterr().out)
    assert result["rise_v"] == pytest.approx(0.906, abs=1e-3)
    assert result["hysteresis_mv"] == pytest.approx(60, abs=1)


# runs that must fail

def test_reset_released_at_power_up_fails():
    with pytest.raises(MeasureError, match="power-up"):
        por.figures(*por_waves(asserted_at_power_up=False))


def test_reset_that_never_falls_fails():
    time, atest, rst_n, vreg, ipad = por_waves()
    with pytest.raises(MeasureError):
        por.figures(time, atest, np.where(time > 20e-6, vreg, 0.0), vreg, ipad)


def test_run_that_stops_before_the_up_ramp_fails():
    with pytest.raises(MeasureError):
        por.figures(*por_waves(stop=650e-6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        por.main(["por", str(tmp_path / "por.dat")])


def test_file_with_a_column_missing_fails(tmp_path):
    column_missing_fails(tmp_path, por, "por", por_waves())


@pytest.mark.parametrize("damage", DAMAGES)
def test_garbled_file_fails(tmp_path, damage):
    path = por_file(tmp_path / "por.dat", por_waves())
    garble(path, damage, 9000, 2)
    with pytest.raises(MeasureError):
        por.main(["por", str(path)])
