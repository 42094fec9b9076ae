"""Figures of the rf_step and rf_start benches: a carrier that ramps up on an
empty store, the peak rail, VREG and device stress on its arrival, and whether
the tag then starts."""

import sys

from measure.data import MeasureError, emit, read_columns, run, run_dir
from measure import settle, waveform
from measure.por import reset_edges
from measure.rf import TAG_LOAD, VREG_TARGET, device_stress

# cold_start_regulation judges the last microsecond of the start
LAST = 1e-6


def figures(time, vrect, vreg, rst_n, rfa, rfb, xa, xb):
    start = time[0]
    end = time[-1]
    return {
        "vrect_max_v": waveform.extreme(time, vrect, start)[1],
        "vrect_final_v": waveform.value_at(time, vrect, end),
        "vreg_max_v": waveform.extreme(time, vreg, start)[1],
        "vreg_final_v": waveform.value_at(time, vreg, end),
        "reset_released": float(waveform.value_at(time, rst_n, end) > 0.5 * VREG_TARGET),
        "stress_v": device_stress(time, vrect, rfa, rfb, xa, xb, start),
    }


def start_up(time, vrect, vreg, rst_n, rfa, rfb, xa, xb):
    """Arrival figures, then the last release of the reset and the settled VREG."""
    result = figures(time, vrect, vreg, rst_n, rfa, rfb, xa, xb)
    rises = reset_edges(time, rst_n, vreg, +1, time[0])
    if not rises or not result["reset_released"]:
        raise MeasureError("the reset is not released by the end of the run")
    last = time[-1] - LAST
    if rises[-1] > last:
        raise MeasureError("the reset is released inside the last microsecond, so VREG cannot be judged")
    result["release_us"] = 1e6 * rises[-1]
    result["vreg_error_mv"] = 1000 * waveform.worst_deviation(time, vreg, VREG_TARGET, last)
    result["vreg_cap_current_ua"] = 1e6 * settle.require_settled("vreg", time, vreg, settle.VREG_F, TAG_LOAD, last)
    return result


def arrival(time, vrect, vreg, rst_n, rfa, rfb, xa, xb):
    """Arrival figures, VREG's peak only where VREG has settled by the run's end.

    While VREG still moves in the last microsecond, its highest value may come
    after the run, so the peak is left out and the reason printed.
    """
    result = figures(time, vrect, vreg, rst_n, rfa, rfb, xa, xb)
    try:
        settle.require_settled("vreg", time, vreg, settle.VREG_F, TAG_LOAD, time[-1] - LAST)
    except MeasureError as error:
        del result["vreg_max_v"]
        print(f"measure.rf_step: vreg_max_v is not given, since the run may end before VREG's peak: {error}",
              file=sys.stderr)
    return result


def main(argv, name="rf_step", measure=arrival):
    path = argv[1] if len(argv) > 1 else run_dir() / f"{name}.dat"
    for key, value in measure(*read_columns(path, 7)).items():
        emit(key, value)


if __name__ == "__main__":
    run("measure.rf_step", main)
