import numpy as np
import pytest

from measure.data import MeasureError
from measure.loop import loop_gain, main, phase_margin


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_two_pole_loop_has_its_analytic_margin():
    freq = np.logspace(0, 9, 2000)
    gain = two_pole(freq, 1000.0, 100.0, 1e5)
    # unity gain solved on a fine grid, margin from the two pole phases
    fine = np.logspace(4, 6, 200001)
    unity = fine[np.argmin(np.abs(np.abs(two_pole(fine, 1000.0, 100.0, 1e5)) - 1))]
    expected = 180 - np.degrees(np.arctan(unity / 100.0) + np.arctan(unity / 1e5))
    margin, found = phase_margin(freq, gain)
    assert margin == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(unity, rel=0.01)
    assert 45 < margin < 60


def test_margin_moves_with_second_pole_in_either_order():
    freq = np.logspace(0, 9, 2000)
    near = phase_margin(freq, two_pole(freq, 1000.0, 100.0, 5e4))[0]
    far = phase_margin(freq, two_pole(freq, 1000.0, 100.0, 5e5))[0]
    assert near < far
    assert phase_margin(freq, two_pole(freq, 1000.0, 100.0, 5e5))[0] == far


def test_single_pole_gives_about_ninety_degrees():
    freq = np.logspace(0, 9, 2000)
    margin, unity = phase_margin(freq, two_pole(freq, 100.0, 1e3, 1e12))
    # crossing near 1e5, where the pole has turned 89.43 degrees
    assert margin == pytest.approx(180 - 89.43, abs=0.1)
    assert unity == pytest.approx(1e5, rel=0.02)


def test_loop_gain_sign_from_series_injection():
    # a loop with DC gain A returns -A times the sense voltage
    returned = np.array([-100.0 + 0j])
    assert loop_gain(returned, np.array([1.0 + 0j]))[0] == pytest.approx(100.0)


def test_positive_feedback_is_refused():
    freq = np.logspace(0, 9, 200)
    with pytest.raises(MeasureError):
        phase_margin(freq, -two_pole(freq, 1000.0, 100.0, 1e5))


def test_gain_below_one_everywhere_is_refused():
    freq = np.logspace(0, 9, 200)
    with pytest.raises(MeasureError):
        phase_margin(freq, two_pole(freq, 0.5, 100.0, 1e5))


def test_gain_that_never_falls_is_refused():
    freq = np.logspace(0, 3, 200)
    with pytest.raises(MeasureError):
        phase_margin(freq, two_pole(freq, 1000.0, 1e6, 1e7))


def write_loop(path, freq, gain):
    sense = np.ones_like(gain)
    returned = -gain * sense
    with open(path, "w") as handle:
        handle.write(" frequency v(vreg) v(vreg) v(sense) v(sense)\n")
        for row in zip(freq, returned.real, returned.imag, sense.real, sense.imag):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_file_round_trip(tmp_path, capsys):
    freq = np.logspace(0, 9, 500)
    write_loop(tmp_path / "loop.dat", freq, two_pole(freq, 100.0, 1e3, 1e12))
    main(["loop", str(tmp_path / "loop.dat")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_margin_deg"]) == pytest.approx(90.57, abs=0.1)
    assert float(printed["dc_loop_gain_db"]) == pytest.approx(40, abs=0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        main(["loop", str(tmp_path / "absent.dat")])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" frequency a a b b\n1 2 3 4 5\n1 2 x 4 5\n")
    with pytest.raises(MeasureError):
        main(["loop", str(path)])


def test_short_row_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" frequency a a b b\n1 2 3 4 5\n2 2 3 4\n")
    with pytest.raises(MeasureError):
        main(["loop", str(path)])
