import numpy as np
import pytest

from measure import startup
from measure.data import MeasureError
from tests.benchdata import column_missing_fails, figures, ramp, write, DAMAGES, garble


def startup_waves(released=((34e-6, 150e-6),), supply=1.2, stop=150e-6):
    """Pad ramped to its supply in 10 us; rst_n follows VREG inside each released span."""
    time = np.linspace(0, stop, int(stop / 10e-9) + 1)
    pad = ramp(time, [(0, 0), (10e-6, supply), (150e-6, supply)])
    vreg = np.clip(pad - 0.05, 0.0, 1.0)
    high = np.zeros_like(time, dtype=bool)
    for start, end in released:
        high |= (time >= start) & (time <= end)
    rst_n = np.where(high, vreg, 0.0)
    # 50 uA into the store on the ramp, 3 uA once settled
    ipad = np.where(time < 100e-6, -50e-6, -3e-6)
    return time, pad, rst_n, vreg, ipad


def startup_file(path, waves):
    write(path, *waves, names=["v(pad)", "v(rst_n)", "v(vreg)", "i(vpad)"])
    return path


# known answers

def test_release_after_the_pad_settles():
    result = startup.figures(*startup_waves())
    # the pad reaches 0.999 of 1.2 V at 9.99 us
    assert result["release_us"] == pytest.approx(24.01, abs=0.02)
    assert result["release_from_ramp_us"] == pytest.approx(34.0, abs=0.02)
    assert result["vreg_final_v"] == pytest.approx(1.0, abs=1e-6)


def test_pad_current_keeps_its_sign():
    assert startup.figures(*startup_waves())["pad_ua"] == pytest.approx(3.0, abs=1e-3)


def test_release_on_the_ramp_costs_no_wait():
    result = startup.figures(*startup_waves(released=((9e-6, 150e-6),)))
    assert result["release_us"] == 0
    assert result["release_from_ramp_us"] == pytest.approx(9.0, abs=0.02)


def test_release_is_the_last_rising_edge_either_way():
    # a short release before the true one, and a true release followed by a drop
    early = startup.figures(*startup_waves(released=((12e-6, 13e-6), (30e-6, 150e-6))))
    assert early["release_us"] == pytest.approx(20.01, abs=0.02)
    late = startup.figures(*startup_waves(released=((15e-6, 40e-6), (41e-6, 150e-6))))
    assert late["release_us"] == pytest.approx(31.01, abs=0.02)


def test_figures_from_a_file(tmp_path, capsys):
    startup.main(["startup", str(startup_file(tmp_path / "startup.dat", startup_waves()))])
    assert figures(capsys.readouterr().out)["release_us"] == pytest.approx(24.01, abs=0.02)


# runs that must fail

def test_reset_never_released_fails():
    with pytest.raises(MeasureError):
        startup.figures(*startup_waves(released=()))


def test_reset_released_from_the_start_fails():
    # rst_n follows VREG from 0 V, so it was never asserted and its first sample counts as a release
    with pytest.raises(MeasureError, match="power-up"):
        startup.figures(*startup_waves(released=((0, 150e-6),)))


def test_reset_that_drops_at_the_end_fails():
    with pytest.raises(MeasureError):
        startup.figures(*startup_waves(released=((30e-6, 149e-6),)))


def test_pad_that_never_ramps_fails():
    time, pad, rst_n, vreg, ipad = startup_waves()
    with pytest.raises(MeasureError):
        startup.figures(time, np.full_like(time, 1.2), rst_n, vreg, ipad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        startup.main(["startup", str(tmp_path / "startup.dat")])


def test_file_with_a_column_missing_fails(tmp_path):
    column_missing_fails(tmp_path, startup, "startup", startup_waves())


@pytest.mark.parametrize("damage", DAMAGES)
def test_garbled_file_fails(tmp_path, damage):
    path = startup_file(tmp_path / "startup.dat", startup_waves())
    garble(path, damage, 2000, 3)
    with pytest.raises(MeasureError):
        startup.main(["startup", str(path)])
