"""Figures of the rf bench: regulation, clamp, ports and device stress."""

from measure.data import emit, read_columns, run, run_dir
from measure import settle, waveform

VREG_TARGET = 1.0
# measuring window at the end of an rf run: the last 0.5 us, some 450 carrier
# periods, over which the settled check fits its slope
SETTLED = 0.5e-6
# the bench's tag load, the least that the rail and vreg can carry
TAG_LOAD = 10e-6
# one carrier period, over which the rail's ripple averages out
CARRIER_PERIOD = 1 / 915e6


def device_stress(time, vrect, rfa, rfb, xa, xb, start):
    """Largest voltage across any two terminals of a bridge device or the shunt."""
    zero = 0 * time
    devices = [
        (zero, xa, rfa), (zero, rfb, xa),  # M1 and M2 on rfa: vss, gate, source
        (zero, xb, rfb), (zero, rfa, xb),
        (vrect, rfa), (vrect, rfb),  # upper PMOS
        (vrect, zero),  # shunt, whose gate lies between its drain and source
    ]
    return max(waveform.largest_difference(time, nodes, start) for nodes in devices)


def require_settled(time, vrect, vreg, start, rail_load=TAG_LOAD, vreg_load=TAG_LOAD):
    """Fail a run whose store or vreg still moves over the measuring window."""
    return {
        "store_current_ua": 1e6 * settle.require_settled("vrect", time, vrect, settle.STORE_F, rail_load, start),
        "vreg_cap_current_ua": 1e6 * settle.require_settled("vreg", time, vreg, settle.VREG_F, vreg_load, start),
    }


def figures(time, vrect, vreg, rfa, rfb, xa, xb, rst_n):
    last = time[-1] - SETTLED
    start = time[0]
    result = {
        "vreg_error_mv": 1000 * waveform.worst_deviation(time, vreg, VREG_TARGET, last),
        "vrect_max_v": waveform.extreme(time, vrect, start)[1],
        "vrect_mean_v": waveform.time_mean(time, vrect, last),
        "vreg_mean_v": waveform.time_mean(time, vreg, last),
        "rail_swing_mv": 1000 * waveform.swing(*waveform.moving_mean(time, vrect, CARRIER_PERIOD), last),
    }
    low, high = waveform.extreme(time, rfa - rfb, last)
    result["port_amplitude_v"] = 0.5 * (high - low)
    result["xa_min_v"], result["xa_max_v"] = waveform.extreme(time, xa, last)
    result["xb_min_v"], result["xb_max_v"] = waveform.extreme(time, xb, last)
    result["stress_v"] = device_stress(time, vrect, rfa, rfb, xa, xb, start)
    result["reset_released"] = float(waveform.extreme(time, rst_n, last)[0] > 0.5 * VREG_TARGET)
    result.update(require_settled(time, vrect, vreg, last))
    return result


def main(argv):
    path = argv[1] if len(argv) > 1 else run_dir() / "rf.dat"
    columns = read_columns(path, 7)
    for name, value in figures(*columns).items():
        emit(name, value)


if __name__ == "__main__":
    run("measure.rf", main)
