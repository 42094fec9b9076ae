import numpy as np
import pytest

from measure import readback
from measure.data import MeasureError
from tests.benchdata import column_missing_fails, figures, write, DAMAGES, garble

VRECT = 1.2
# each leg forces its port away from a different value, so a swapped port or side is caught
PORTS = {1: (-0.31, 1.43), 2: (1.43, 0.97), 3: (0.97, -0.27), 4: (0.97, 1.53)}
DROPS = {1: 0.31, 2: 0.23, 3: 0.27, 4: 0.33}


def readback_waves(leg, offset_mv=3.0, stop=60e-6):
    """Ports settle from 20 us; the mux reads the leg's port with an offset."""
    time = np.linspace(0, stop, int(stop / 10e-9) + 1)
    settled = np.clip((time - 20e-6) / 1e-6, 0, 1)
    rfa_final, rfb_final = PORTS[leg]
    rfa = 0.6 + (rfa_final - 0.6) * settled
    rfb = 0.6 + (rfb_final - 0.6) * settled
    port = rfa if leg <= 2 else rfb
    atest = port + 1e-3 * offset_mv
    vrect = np.full_like(time, VRECT)
    ipad = np.full_like(time, -14e-6)
    return time, atest, rfa, rfb, vrect, ipad


def readback_file(path, waves):
    write(path, *waves, names=["v(atest)", "v(rfa)", "v(rfb)", "v(vrect)", "i(vpad)"])
    return path


# known answers

@pytest.mark.parametrize("leg", [1, 2, 3, 4])
def test_each_leg_reads_its_own_port_and_side(leg):
    result = readback.figures(*readback_waves(leg), leg)
    assert result["error_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["leg_drop_v"] == pytest.approx(DROPS[leg], abs=1e-6)
    assert result["pad_ua"] == pytest.approx(14.0, abs=1e-6)


@pytest.mark.parametrize("offset", [4.0, -4.0])
def test_error_either_way(offset):
    assert readback.figures(*readback_waves(2, offset_mv=offset), 2)["error_mv"] == pytest.approx(4.0, abs=1e-6)


def test_figures_from_a_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_LEG", "3")
    readback.main(["readback", str(readback_file(tmp_path / "readback.dat", readback_waves(3, offset_mv=7.0)))])
    result = figures(capsys.readouterr().out)
    assert result["error_mv"] == pytest.approx(7.0, abs=1e-4)
    assert result["leg_drop_v"] == pytest.approx(0.27, abs=1e-6)


# runs that must fail

@pytest.mark.parametrize("leg", [0, 5])
def test_unknown_leg_fails(leg):
    with pytest.raises(MeasureError):
        readback.figures(*readback_waves(1), leg)


@pytest.mark.parametrize("text", [None, "two", "2.5"])
def test_leg_parameter_missing_or_garbled_fails(tmp_path, monkeypatch, text):
    path = readback_file(tmp_path / "readback.dat", readback_waves(2))
    if text is None:
        monkeypatch.delenv("SIGNOFF_LEG", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_LEG", text)
    with pytest.raises(MeasureError):
        readback.main(["readback", str(path)])


def test_run_shorter_than_its_window_fails():
    # a run cut at 8 us cannot give a mean over the last 10 us
    with pytest.raises(MeasureError):
        readback.figures(*readback_waves(1, stop=8e-6), 1)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_LEG", "1")
    with pytest.raises(MeasureError):
        readback.main(["readback", str(tmp_path / "readback.dat")])


def test_file_with_a_column_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_LEG", "1")
    column_missing_fails(tmp_path, readback, "readback", readback_waves(1))


@pytest.mark.parametrize("damage", DAMAGES)
def test_garbled_file_fails(tmp_path, monkeypatch, damage):
    monkeypatch.setenv("SIGNOFF_LEG", "1")
    path = readback_file(tmp_path / "readback.dat", readback_waves(1))
    garble(path, damage, 5500, 2)
    with pytest.raises(MeasureError):
        readback.main(["readback", str(path)])
