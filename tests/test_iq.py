import numpy as np
import pytest

from measure import iq
from measure.data import MeasureError
from tests.benchdata import column_missing_fails, figures, ramp, write, DAMAGES, garble


def iq_waves(settled_ua=4.0, slope_ua=0.0, stop=100e-6, released=True):
    """50 uA on the ramp, then the settled current from 40 us with a linear slope over the last 20 us."""
    time = np.linspace(0, stop, int(stop / 10e-9) + 1)
    current = np.where(time < 40e-6, 50.0, settled_ua + slope_ua * np.clip(time - (stop - 20e-6), 0, None) / 20e-6)
    ipad = -1e-6 * current
    vreg = ramp(time, [(0, 0), (10e-6, 0.99), (stop, 0.99)])
    rst_n = vreg.copy() if released else np.zeros_like(time)
    return time, ipad, rst_n, vreg


def iq_file(path, waves):
    write(path, *waves, names=["i(vpad)", "v(rst_n)", "v(vreg)"])
    return path


# known answers

def test_current_of_the_last_window():
    result = iq.figures(*iq_waves())
    assert result["iq_ua"] == pytest.approx(4.0, abs=1e-3)
    assert result["iq_drift_ua"] == pytest.approx(0, abs=1e-3)
    assert result["vreg_v"] == pytest.approx(0.99, abs=1e-4)


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_drift_keeps_its_sign(slope):
    # 1 uA over 20 us: the later half's mean is 0.5 uA above the earlier half's
    result = iq.figures(*iq_waves(slope_ua=slope))
    assert result["iq_drift_ua"] == pytest.approx(0.5 * slope, abs=1e-3)
    assert result["iq_ua"] == pytest.approx(4.0 + 0.5 * slope, abs=1e-3)


def test_figures_from_a_file(tmp_path, capsys):
    iq.main(["iq", str(iq_file(tmp_path / "iq.dat", iq_waves(settled_ua=6.5)))])
    assert figures(capsys.readouterr().out)["iq_ua"] == pytest.approx(6.5, abs=1e-3)


# runs that must fail

def test_reset_still_asserted_fails():
    with pytest.raises(MeasureError):
        iq.figures(*iq_waves(released=False))


def test_run_shorter_than_its_window_fails():
    # a run cut at 15 us cannot give a mean over the last 20 us
    with pytest.raises(MeasureError):
        iq.figures(*iq_waves(stop=15e-6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        iq.main(["iq", str(tmp_path / "iq.dat")])


def test_file_with_a_column_missing_fails(tmp_path):
    column_missing_fails(tmp_path, iq, "iq", iq_waves())


@pytest.mark.parametrize("damage", DAMAGES)
def test_garbled_file_fails(tmp_path, damage):
    path = iq_file(tmp_path / "iq.dat", iq_waves())
    garble(path, damage, 9500, 1)
    with pytest.raises(MeasureError):
        iq.main(["iq", str(path)])
