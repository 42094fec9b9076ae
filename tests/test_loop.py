import numpy as np
import pytest

from measure.data import MeasureError
from measure.loop import double_injection, double_injection_figures, figures, gain_margin, loop_gain, phase_margin


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def shaped(freq, magnitude_db, phase_deg):
    """A loop gain whose dB and phase are piecewise linear in log f, given as (log f, value) points."""
    log_f = np.log10(freq)
    magnitude = 10 ** (np.interp(log_f, *zip(*magnitude_db)) / 20)
    return magnitude * np.exp(1j * np.radians(np.interp(log_f, *zip(*phase_deg))))


def three_pole(freq, gain, pole):
    return gain / (1 + 1j * freq / pole) ** 3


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


def two_pole_margin(gain, pole1, pole2):
    """Phase margin of two_pole, with unity gain from its quadratic in f squared."""
    square = np.roots([1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2])
    unity = np.sqrt(square[square > 0][0].real)
    return 180 - np.degrees(np.arctan(unity / pole1) + np.arctan(unity / pole2))


@pytest.mark.parametrize("seconds", [(5e4, 5e5), (5e5, 5e4)])
def test_margin_moves_with_second_pole_in_either_order(seconds):
    freq = np.logspace(0, 9, 2000)
    margins = {}
    for second in seconds:
        margins[second] = phase_margin(freq, two_pole(freq, 1000.0, 100.0, second))[0]
        assert phase_margin(freq, two_pole(freq, 1000.0, second, 100.0))[0] == pytest.approx(margins[second], abs=1e-9)

    # 38.76 deg with the second pole at 50 kHz, 78.95 deg at 500 kHz
    assert two_pole_margin(1000.0, 100.0, 5e4) == pytest.approx(38.76, abs=0.01)
    assert two_pole_margin(1000.0, 100.0, 5e5) == pytest.approx(78.95, abs=0.01)
    assert margins[5e4] == pytest.approx(two_pole_margin(1000.0, 100.0, 5e4), abs=0.05)
    assert margins[5e5] == pytest.approx(two_pole_margin(1000.0, 100.0, 5e5), abs=0.05)
    assert margins[5e4] < margins[5e5]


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


def peaking_loop(freq):
    """One pole at 100 Hz, then a gain peak to 2 at 1 MHz where the phase dips to -178 deg."""
    log_f = np.log10(freq)
    peak_db = np.interp(log_f, [5.7, 5.9, 6.1, 6.3], [0, 26.0206, 26.0206, 0])
    dip_deg = np.interp(log_f, [5.4, 5.6, 6.4, 6.6], [0, 88, 88, 0])
    return (1000 / (1 + 1j * freq / 100)) * 10 ** (peak_db / 20) * np.exp(-1j * np.radians(dip_deg))


def test_gain_peak_back_above_one_sets_the_margin():
    freq = np.logspace(0, 9, 4000)
    gain = peaking_loop(freq)
    at_peak = peaking_loop(np.array([1e6]))[0]
    assert abs(at_peak) == pytest.approx(2, rel=1e-3)
    assert np.degrees(np.angle(at_peak)) == pytest.approx(-178, abs=0.05)
    margin, unity = phase_margin(freq, gain)
    # the first crossing alone, near 100 kHz, would give about 90 deg
    assert margin == pytest.approx(180 - 90 - 88, abs=0.05)
    assert 3e5 < unity < 3e6


def test_worst_crossing_wins_in_either_order():
    freq = np.logspace(0, 9, 4000)
    magnitude = [(0, 60), (3, 0), (3.5, -20), (4.5, -20), (5, 10), (5.5, 10), (6, -40), (9, -100)]

    def phase(first, later):
        return [(0, 0), (1, -90), (2.5, -90), (2.8, first), (3.2, first), (3.5, -90), (4.5, -90),
                (4.7, later), (5.7, later), (6, -90), (9, -90)]

    margin, unity = phase_margin(freq, shaped(freq, magnitude, phase(-150, -120)))
    assert margin == pytest.approx(30, abs=0.05)
    assert unity == pytest.approx(1e3, rel=0.01)
    margin, unity = phase_margin(freq, shaped(freq, magnitude, phase(-120, -150)))
    assert margin == pytest.approx(30, abs=0.05)
    assert unity == pytest.approx(10 ** (4.5 + 0.5 * 20 / 30), rel=0.01)


def test_three_pole_gain_margin_and_its_sign():
    # the phase reaches -180 deg at sqrt(3) times the pole, where |T| = gain / 8
    freq = np.logspace(0, 8, 3000)
    margin, crossover = gain_margin(freq, three_pole(freq, 4.0, 1e4))
    assert margin == pytest.approx(20 * np.log10(2), abs=0.02)
    assert crossover == pytest.approx(np.sqrt(3) * 1e4, rel=0.01)
    assert gain_margin(freq, three_pole(freq, 16.0, 1e4))[0] == pytest.approx(-20 * np.log10(2), abs=0.02)


def test_worst_gain_margin_wins_in_either_order():
    freq = np.logspace(0, 8, 4000)

    def loop(first_db, later_db):
        magnitude = [(0, 40), (2, 0), (2.5, first_db), (3.5, first_db), (4, later_db), (5, later_db), (8, -100)]
        phase = [(0, 0), (1, -90), (2.6, -90), (3, -200), (3.2, -90), (4.2, -90), (4.5, -200), (8, -200)]
        return shaped(freq, magnitude, phase)

    margin, crossover = gain_margin(freq, loop(-10, -20))
    assert margin == pytest.approx(10, abs=0.05)
    assert 10 ** 2.6 < crossover < 10 ** 3.2
    margin, crossover = gain_margin(freq, loop(-20, -10))
    assert margin == pytest.approx(10, abs=0.05)
    assert 10 ** 4.2 < crossover < 10 ** 4.5


def test_no_gain_margin_when_the_phase_stays_above_minus_180():
    freq = np.logspace(0, 9, 2000)
    assert gain_margin(freq, two_pole(freq, 1000.0, 100.0, 1e5)) is None


def test_falling_frequencies_are_refused():
    freq = np.logspace(0, 9, 200)[::-1]
    with pytest.raises(MeasureError):
        phase_margin(freq, two_pole(freq, 1000.0, 100.0, 1e5))
    with pytest.raises(MeasureError):
        gain_margin(freq, two_pole(freq, 1000.0, 100.0, 1e5))


def test_a_phase_risen_through_180_is_folded_back():
    # falls to 10 dB at +200 deg and then to unity at +215 deg: 35 deg from -145
    freq = np.logspace(1, 7, 601)
    gain = shaped(freq, [(1, 60), (3, 60), (3.5, 10), (5, 0), (7, -40)],
                  [(1, 0), (3, 0), (3.5, 200), (5, 215), (7, 215)])
    assert phase_margin(freq, gain)[0] == pytest.approx(35, abs=0.5)
    low = shaped(freq, [(1, 60), (3, 60), (3.5, 10), (5, 0), (7, -40)],
                 [(1, 0), (3, 0), (3.5, -160), (5, -145), (7, -145)])
    assert phase_margin(freq, low)[0] == pytest.approx(35, abs=0.5)
    # a phase that has fallen past -180 deg is not folded: -200 deg is -20 deg
    unstable = shaped(freq, [(1, 60), (3, 60), (3.5, 10), (5, 0), (7, -40)],
                      [(1, 0), (3, 0), (3.5, -150), (5, -200), (7, -200)])
    assert phase_margin(freq, unstable)[0] == pytest.approx(-20, abs=0.5)


def test_figures_of_a_known_loop():
    freq = np.logspace(0, 9, 500)
    printed = figures(freq, two_pole(freq, 100.0, 1e3, 1e12))
    assert printed["phase_margin_deg"] == pytest.approx(90.57, abs=0.1)
    assert printed["dc_loop_gain_db"] == pytest.approx(40, abs=0.1)
    assert "gain_margin_db" not in printed


def test_figures_with_gain_margin():
    freq = np.logspace(0, 8, 1000)
    printed = figures(freq, three_pole(freq, 4.0, 1e4))
    assert printed["gain_margin_db"] == pytest.approx(6.02, abs=0.05)
    assert printed["phase_crossover_hz"] == pytest.approx(np.sqrt(3) * 1e4, rel=0.01)


# double injection at a break whose sense side loads the returned side

def network(freq, gm=2e-3, pole=1e6, returned_g=1e-6, returned_c=0.5e-12, sense_g=20e-6, sense_c=2e-12):
    """A driver of transconductance gm with one pole into its own load, and a heavy load beyond the break.

    Returns the loop gain T = G / (Yr + Ys) and the two runs' readings: V(returned)
    and V(sense) with 1 V in series, and the current through the series
    source with 1 A injected into the sense node.
    """
    s = 2j * np.pi * freq
    drive = gm / (1 + s / (2 * np.pi * pole))
    returned = returned_g + s * returned_c
    sense = sense_g + s * sense_c
    voltage_ratio = (drive + sense) / returned
    v_sense = 1 / (1 + voltage_ratio)
    v_returned = -voltage_ratio * v_sense
    through = (returned + drive) / (returned + sense + drive)
    return drive / (returned + sense), v_returned, v_sense, through


def write_double(folder, freq, v_returned, v_sense, through, current_freq=None):
    with open(folder / "loop_v.dat", "w") as handle:
        handle.write(" frequency v(gate) v(gate) v(gate_load) v(gate_load)\n")
        for row in zip(freq, v_returned.real, v_returned.imag, v_sense.real, v_sense.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(folder / "loop_i.dat", "w") as handle:
        handle.write(" frequency i(vbreak) i(vbreak)\n")
        for row in zip(freq if current_freq is None else current_freq, through.real, through.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return folder / "loop_v.dat", folder / "loop_i.dat"


def test_double_injection_returns_the_loop_gain():
    freq = np.logspace(0, 10, 500)
    gain, v_returned, v_sense, through = network(freq)
    found = double_injection(loop_gain(v_returned, v_sense), through / (1 - through))
    assert np.allclose(found, gain, rtol=1e-9)
    # DC gain gm / (gr + gs): 2 mS over 21 uS
    assert abs(found[0]) == pytest.approx(2e-3 / 21e-6, rel=1e-6)


def test_series_injection_alone_misses_a_loaded_break():
    freq = np.logspace(0, 10, 500)
    gain, v_returned, v_sense, _ = network(freq)
    series = loop_gain(v_returned, v_sense)
    # the load beyond the break adds its own admittance to the driver's output
    assert abs(series[0]) == pytest.approx((2e-3 + 20e-6) / 1e-6, rel=1e-6)
    assert phase_margin(freq, series)[0] != pytest.approx(phase_margin(freq, gain)[0], abs=5)


def test_double_injection_file_round_trip(tmp_path):
    freq = np.logspace(0, 10, 800)
    gain, v_returned, v_sense, through = network(freq)
    found = double_injection_figures(*write_double(tmp_path, freq, v_returned, v_sense, through))
    margin, unity = phase_margin(freq, gain)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=1e-6)
    assert found["unity_gain_hz"] == pytest.approx(unity, rel=1e-6)
    assert found["dc_loop_gain_db"] == pytest.approx(20 * np.log10(2e-3 / 21e-6), abs=1e-4)
    # two poles: the driver's at 1 MHz, and 21 uS against 2.5 pF at the node
    node_pole = 21e-6 / (2 * np.pi * 2.5e-12)
    assert found["phase_margin_deg"] == pytest.approx(two_pole_margin(2e-3 / 21e-6, 1e6, node_pole), abs=0.05)


def test_double_injection_margin_moves_with_the_driver_pole():
    freq = np.logspace(0, 10, 800)
    margins = []
    for pole in (1e6, 1e8):
        gain, *readings = network(freq, pole=pole)
        margins.append(phase_margin(freq, double_injection(loop_gain(*readings[:2]),
                                                           readings[2] / (1 - readings[2])))[0])
    assert margins[0] < margins[1]


def test_double_injection_files_on_other_frequencies_fail(tmp_path):
    freq = np.logspace(0, 10, 500)
    _, v_returned, v_sense, through = network(freq)
    paths = write_double(tmp_path, freq, v_returned, v_sense, through, current_freq=freq * 1.01)
    with pytest.raises(MeasureError, match="same frequencies"):
        double_injection_figures(*paths)


@pytest.mark.parametrize("missing", ["loop_v.dat", "loop_i.dat"])
def test_double_injection_missing_file_fails(tmp_path, missing):
    freq = np.logspace(0, 10, 500)
    _, v_returned, v_sense, through = network(freq)
    paths = write_double(tmp_path, freq, v_returned, v_sense, through)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError, match=f"{missing} is missing"):
        double_injection_figures(*paths)


def test_double_injection_garbled_current_file_fails(tmp_path):
    freq = np.logspace(0, 10, 500)
    _, v_returned, v_sense, through = network(freq)
    voltage_path, current_path = write_double(tmp_path, freq, v_returned, v_sense, through)
    lines = current_path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    current_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        double_injection_figures(voltage_path, current_path)


def test_a_sense_side_that_draws_nothing_fails(tmp_path):
    freq = np.logspace(0, 10, 500)
    _, v_returned, v_sense, through = network(freq)
    through[3] = 1
    with pytest.raises(MeasureError, match="draws none"):
        double_injection_figures(*write_double(tmp_path, freq, v_returned, v_sense, through))


def test_double_injection_short_voltage_row_fails(tmp_path):
    freq = np.logspace(0, 10, 500)
    _, v_returned, v_sense, through = network(freq)
    voltage_path, current_path = write_double(tmp_path, freq, v_returned, v_sense, through)
    lines = voltage_path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:4])
    voltage_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="expected 5 columns"):
        double_injection_figures(voltage_path, current_path)
