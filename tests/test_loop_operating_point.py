import re
from pathlib import Path

import pytest

from measure.data import MeasureError
from measure.loop import MISSED_OPERATING_POINT, check_log

BENCH = Path(__file__).resolve().parent.parent / "bench"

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
SET_POINT_MISSED = "ldo_loop: VREG of 0.9612 V or quiescent current of 1.46 uA out of range\n"


def write_log(folder, text):
    path = folder / "limiter_loop.log"
    path.write_text(text)
    return path


def test_good_run_passes(tmp_path):
    check_log(write_log(tmp_path, GOOD_LOG))


@pytest.mark.parametrize("message, words", [(IDLE_MISSED, "idle rail not at 1.20 V"),
                                            (SHUNT_MISSED, "shunt current not reached"),
                                            (SET_POINT_MISSED, "VREG of 0.9612 V")])
def test_a_missed_operating_point_fails(tmp_path, message, words):
    with pytest.raises(MeasureError, match=words):
        check_log(write_log(tmp_path, GOOD_LOG + message))


@pytest.mark.parametrize("log", [IDLE_MISSED + SHUNT_MISSED, SHUNT_MISSED + IDLE_MISSED])
def test_both_misses_are_named_in_either_order(tmp_path, log):
    with pytest.raises(MeasureError) as failure:
        check_log(write_log(tmp_path, GOOD_LOG + log))
    assert "idle rail not at 1.20 V" in str(failure.value)
    assert "shunt current not reached" in str(failure.value)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="limiter_loop.log is missing"):
        check_log(tmp_path / "limiter_loop.log")


@pytest.mark.parametrize("deck, count", [("limiter_loop", 2), ("ldo_loop", 1)])
def test_every_message_of_the_deck_is_caught(deck, count):
    # each echo of the deck, its ngspice values filled in, must stop the measure
    echoes = re.findall(rf'^\s*echo "({deck}: [^"]*)"', (BENCH / f"{deck}.spice").read_text(), re.MULTILINE)
    assert len(echoes) == count
    for echo in echoes:
        line = re.sub(r"\$&\w+", "1.234", echo)
        assert MISSED_OPERATING_POINT.search(line + "\n")
