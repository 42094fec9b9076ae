"""Figures of the efficiency bench: DC power in the load over available power."""

import numpy as np

from measure.data import MeasureError, emit, parameter, read_columns, run, run_dir
from measure import settle, waveform

SETTLED = 1e-6


def available_power(pin_dbm):
    return 1e-3 * 10 ** (pin_dbm / 10)


def figures(time, vrect, iload, pin_dbm):
    last = time[-1] - SETTLED
    load_power = waveform.time_mean(time, vrect * iload, last)
    if load_power <= 0:
        raise MeasureError("no power reaches the load")
    load_current = waveform.time_mean(time, iload, last)
    store_current = settle.require_settled("vrect", time, vrect, settle.STORE_F, load_current, last)
    return {
        "efficiency_pct": 100 * load_power / available_power(pin_dbm),
        "load_power_uw": 1e6 * load_power,
        "vrect_mean_v": waveform.time_mean(time, vrect, last),
        "store_current_ua": 1e6 * store_current,
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else run_dir() / "efficiency.dat"
    time, vrect, iload = read_columns(path, 2)
    for name, value in figures(time, vrect, iload, parameter("pin_dbm")).items():
        emit(name, value)


if __name__ == "__main__":
    run("measure.efficiency", main)
