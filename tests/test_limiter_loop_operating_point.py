import re
from pathlib import Path

import numpy as np
import pytest

from measure.data import MeasureError
from measure.loop import MISSED_OPERATING_POINT, main

DECK = Path(__file__).resolve().parent.parent / "bench" / "limiter_loop.spice"

# ngspice output of a limiter_loop run at the set point, trimmed
GOOD_LOG = """
Circuit: * run at tt, 1.2 v, 27 c
vrect_v = 1.21563
idle_ua = 2.08417
shunt_ua = 999.912
No. of Data Rows : 201
"""

IDLE_MISSED = "limiter_loop: idle rail not at 1.20 V but 1.2604 V\n"
SHUNT_MISSED = "limiter_loop: shunt current not reached, 812.3 uA\n"


def write_run(folder, log, with_data=True):
    """A run folder as signoff leaves it: run.log, and loop.dat of a one-pole loop of gain 100."""
    (folder / "run.log").write_text(log)
    if with_data:
        freq = np.logspace(0, 10, 201)
        gain = 100.0 / (1 + 1j * freq / 1e3)
        returned = -gain
        with open(folder / "loop.dat", "w") as handle:
            handle.write(" frequency v(vrect) v(vrect) v(sense) v(sense)\n")
            for row in zip(freq, returned.real, returned.imag, np.ones_like(freq), np.zeros_like(freq)):
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(folder / "loop.dat")


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_good_run_passes(tmp_path, capsys):
    main(["loop", write_run(tmp_path, GOOD_LOG)])
    printed = figures(capsys)
    # one pole at 1 kHz, unity near 100 kHz, where the pole has turned 89.43 deg
    assert printed["phase_margin_deg"] == pytest.approx(90.57, abs=0.1)
    assert printed["unity_gain_hz"] == pytest.approx(1e5, rel=0.02)
    assert printed["dc_loop_gain_db"] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("with_data", [True, False])
def test_idle_rail_off_fails(tmp_path, with_data):
    with pytest.raises(MeasureError, match="idle rail not at 1.20 V"):
        main(["loop", write_run(tmp_path, GOOD_LOG + IDLE_MISSED, with_data)])


@pytest.mark.parametrize("with_data", [True, False])
def test_shunt_current_missed_fails(tmp_path, with_data):
    with pytest.raises(MeasureError, match="shunt current not reached"):
        main(["loop", write_run(tmp_path, GOOD_LOG + SHUNT_MISSED, with_data)])


@pytest.mark.parametrize("log", [IDLE_MISSED + SHUNT_MISSED, SHUNT_MISSED + IDLE_MISSED])
def test_both_misses_are_named_in_either_order(tmp_path, log):
    with pytest.raises(MeasureError) as failure:
        main(["loop", write_run(tmp_path, GOOD_LOG + log)])
    assert "idle rail not at 1.20 V" in str(failure.value)
    assert "shunt current not reached" in str(failure.value)


def test_missing_data_fails(tmp_path):
    with pytest.raises(MeasureError, match="loop.dat is missing"):
        main(["loop", write_run(tmp_path, GOOD_LOG, with_data=False)])


def test_missing_log_fails(tmp_path):
    path = write_run(tmp_path, GOOD_LOG)
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError, match="run.log is missing"):
        main(["loop", path])


def test_garbled_data_fails(tmp_path):
    path = write_run(tmp_path, GOOD_LOG)
    with open(path, "a") as handle:
        handle.write("2e10 -1.0 0.5 nonsense 0\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        main(["loop", path])


def test_every_message_of_the_deck_is_caught():
    # each echo of the deck, its ngspice values filled in, must stop the measure
    echoes = re.findall(r'^\s*echo "(limiter_loop: [^"]*)"', DECK.read_text(), re.MULTILINE)
    assert len(echoes) == 2
    for echo in echoes:
        line = re.sub(r"\$&\w+", "1.234", echo)
        assert MISSED_OPERATING_POINT.search(line + "\n")
