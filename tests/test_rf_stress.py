import numpy as np
import pytest

from measure import rf

# Quiet nodes give 1.2 V across the shunt and 0.6 V elsewhere. Each event below sits
# in its own 50 ns slot and stresses one device more than any other, with a figure
# of its own, so the picked figure also tells which device and side it came from.
QUIET = {"vrect": 1.2, "rfa": 0.6, "rfb": 0.6, "xa": 0.0, "xb": 0.0}
SLOT = 100e-9

EVENTS = {
    # M1 on rfa (vss, xa, rfa): rfa high against xa below vss
    "m1_rfa": ({"rfa": 1.5, "rfb": 0.0, "xa": -0.12}, 1.62),
    # M2 on rfa (vss, rfb, xa): rfb high against xa below vss
    "m2_rfa": ({"rfa": 0.0, "rfb": 1.5, "xa": -0.17}, 1.67),
    "m1_rfb": ({"rfb": 1.5, "rfa": 0.0, "xb": -0.14}, 1.64),
    "m2_rfb": ({"rfb": 0.0, "rfa": 1.5, "xb": -0.19}, 1.69),
    # upper PMOS: a port below vss against the rail
    "upper_rfa": ({"rfa": -0.51}, 1.71),
    "upper_rfb": ({"rfb": -0.53}, 1.73),
    # shunt: the rail itself, with both ports at its middle
    "shunt": ({"vrect": 1.75, "rfa": 0.875, "rfb": 0.875}, 1.75),
}

RAISED = {
    "m1_rfa": ({"rfa": 1.5, "rfb": 0.0, "xa": -0.32}, 1.82),
    "m2_rfa": ({"rfa": 0.0, "rfb": 1.5, "xa": -0.33}, 1.83),
    "m1_rfb": ({"rfb": 1.5, "rfa": 0.0, "xb": -0.34}, 1.84),
    "m2_rfb": ({"rfb": 0.0, "rfa": 1.5, "xb": -0.35}, 1.85),
    "upper_rfa": ({"rfa": -0.66}, 1.86),
    "upper_rfb": ({"rfb": -0.67}, 1.87),
    "shunt": ({"vrect": 1.88, "rfa": 0.94, "rfb": 0.94}, 1.88),
}


def stress_waves(*events, count=10):
    """Node waveforms with each event held in its own slot, in the order given."""
    time = np.linspace(0, count * SLOT, 20 * count + 1)
    nodes = {name: np.full_like(time, level) for name, level in QUIET.items()}
    for index, levels in enumerate(events):
        slot = (time > (index + 1) * SLOT) & (time < (index + 1.5) * SLOT)
        for name, level in levels.items():
            nodes[name][slot] = level
    return time, nodes["vrect"], nodes["rfa"], nodes["rfb"], nodes["xa"], nodes["xb"]


def stress(*events, start=0.0):
    time, vrect, rfa, rfb, xa, xb = stress_waves(*events)
    return rf.device_stress(time, vrect, rfa, rfb, xa, xb, start)


def rfa_peak(peak, gate=-0.1):
    return {"rfa": peak, "rfb": 0.0, "xa": gate}


def rfb_peak(peak, gate=-0.1):
    return {"rfb": peak, "rfa": 0.0, "xb": gate}


def test_quiet_nodes_give_the_rail():
    assert stress() == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("device", sorted(EVENTS))
def test_each_device_worst_in_turn(device):
    levels, expected = EVENTS[device]
    assert stress(levels) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("device", sorted(EVENTS))
def test_each_device_worst_among_all_events(device, order):
    # the device's own event raised above 1.8 V, every other event as in the table
    levels, expected = RAISED[device]
    events = [RAISED[name][0] if name == device else EVENTS[name][0] for name in EVENTS][::order]
    assert stress(*events) == pytest.approx(expected, abs=1e-9)


def test_rfa_side_worst_in_both_orders():
    # M1 on rfa at 1.70 V against M1 on rfb at 1.60 V
    assert stress(rfa_peak(1.60), rfb_peak(1.50)) == pytest.approx(1.70, abs=1e-9)
    assert stress(rfb_peak(1.50), rfa_peak(1.60)) == pytest.approx(1.70, abs=1e-9)


def test_rfb_side_worst_in_both_orders():
    # M1 on rfb at 1.75 V against M1 on rfa at 1.65 V
    assert stress(rfa_peak(1.55), rfb_peak(1.65)) == pytest.approx(1.75, abs=1e-9)
    assert stress(rfb_peak(1.65), rfa_peak(1.55)) == pytest.approx(1.75, abs=1e-9)


def test_gate_below_vss_counts_on_either_side():
    # the same port peak, with the deeper gate on one side and then the other
    assert stress(rfa_peak(1.5, gate=-0.2), rfb_peak(1.5, gate=-0.05)) == pytest.approx(1.70, abs=1e-9)
    assert stress(rfa_peak(1.5, gate=-0.05), rfb_peak(1.5, gate=-0.25)) == pytest.approx(1.75, abs=1e-9)


def test_events_before_the_start_are_left_out():
    time, vrect, rfa, rfb, xa, xb = stress_waves(rfa_peak(1.8), rfb_peak(1.5))
    # the rfa event sits in the first slot, the rfb event in the second
    assert rf.device_stress(time, vrect, rfa, rfb, xa, xb, 1.9 * SLOT) == pytest.approx(1.60, abs=1e-9)
    assert rf.device_stress(time, vrect, rfa, rfb, xa, xb, 0.0) == pytest.approx(1.90, abs=1e-9)
