import numpy as np
import pytest

from measure import ring
from measure.data import MeasureError
from tests.benchdata import DAMAGES, figures, garble, write

STEP = 0.2e-6
PERIOD = 1 / 20e6


def waves(decay, amplitude=2e-3, stop=3.4e-6, positive=1.0, negative=1.0, drift=0.0):
    """A rail that rings at 20 MHz after a step at 0.2 us, and the step marker.

    decay is the ratio of the ring's envelope at the start of the late
    window to its start. positive and negative scale the two halves of each swing.
    """
    time = np.linspace(0, stop, 34001)
    after = np.clip(time - STEP, 0, None)
    envelope = amplitude * decay ** (after / ring.LATE[0])
    wave = np.sin(2 * np.pi * after / PERIOD)
    wave = np.where(wave > 0, positive * wave, negative * wave)
    rail = 1.25 + np.where(time > STEP, envelope * wave + drift * after, 0.0)
    marker = np.clip((time - STEP) / 2e-9, 0, 1)
    return time, rail, marker


def test_a_ring_that_falls_to_a_quarter_gives_a_quarter():
    result = ring.figures(*waves(0.25))
    assert result["ring_early_mv"] == pytest.approx(2.0, rel=0.02)
    assert result["ring_late_mv"] == pytest.approx(0.5, rel=0.03)
    assert result["ring_ratio"] == pytest.approx(0.25, rel=0.05)


def test_a_growing_ring_gives_a_ratio_above_one():
    result = ring.figures(*waves(2.0))
    assert result["ring_ratio"] == pytest.approx(2.0, rel=0.05)


def test_the_step_is_found_at_the_marker():
    time, rail, marker = waves(0.25)
    assert ring.step_time(time, marker) == pytest.approx(STEP + 1e-9, abs=1e-11)


def test_a_slow_drift_is_not_counted():
    plain = ring.figures(*waves(0.25))
    drifting = ring.figures(*waves(0.25, drift=2e3))
    assert drifting["ring_late_mv"] == pytest.approx(plain["ring_late_mv"], rel=0.01)


@pytest.mark.parametrize("halves", [(1.0, 0.5), (0.5, 1.0)])
def test_uneven_halves_in_either_order(halves):
    result = ring.figures(*waves(0.25, positive=halves[0], negative=halves[1]))
    assert result["ring_early_mv"] == pytest.approx(1.5, rel=0.02)
    assert result["ring_ratio"] == pytest.approx(0.25, rel=0.05)


def test_a_run_that_stops_short_fails():
    with pytest.raises(MeasureError, match="short of"):
        ring.figures(*waves(0.25, stop=2.9e-6))


def test_a_rail_that_does_not_move_fails():
    time, rail, marker = waves(0.25, amplitude=0.0)
    with pytest.raises(MeasureError, match="does not move"):
        ring.figures(time, rail, marker)


def test_a_marker_that_never_rises_fails():
    time, rail, marker = waves(0.25)
    with pytest.raises(MeasureError, match="never rises"):
        ring.figures(time, rail, 0 * marker)


def test_file_round_trip(tmp_path, capsys):
    write(tmp_path / "ring.dat", *waves(0.25))
    ring.main(["ring", str(tmp_path / "ring.dat")])
    printed = figures(capsys.readouterr().out)
    assert printed["ring_ratio"] == pytest.approx(0.25, rel=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        ring.main(["ring", str(tmp_path / "ring.dat")])


@pytest.mark.parametrize("damage", DAMAGES)
def test_garbled_file_fails(tmp_path, damage):
    write(tmp_path / "ring.dat", *waves(0.25))
    garble(tmp_path / "ring.dat", damage, 5)
    with pytest.raises(MeasureError):
        ring.main(["ring", str(tmp_path / "ring.dat")])


def test_missing_column_fails(tmp_path):
    time, rail, marker = waves(0.25)
    write(tmp_path / "ring.dat", time, rail)
    with pytest.raises(MeasureError):
        ring.main(["ring", str(tmp_path / "ring.dat")])
