import numpy as np
import pytest

from model import fit
from bench.spice import ROOT, absolute_includes
from model.bench import dbm_tag

VT = fit.thermal_voltage(27.0)
RAIL = 1.25
LOW = (3e-4, 0.38, 1.13, 0.05, 5e-9)
UP = (8e-5, 0.36, 1.14, 0.02, 2e-9)
LIMITER = {"lim_iq": 0.2e-6, "lim_g": 0.9e-6, "lim_is": 1.1e-3, "lim_von": 1.2585, "lim_vs": 0.7e-3}
LDO = {"ldo_vset": 1.0004, "ldo_rout": 60.0, "ldo_vdo": 0.01, "ldo_rdo": 1100.0, "ldo_ismooth": 5e-6}


def leg_sweep():
    voltage = np.arange(-0.8, RAIL + 0.8, 0.01)
    return voltage, fit.port_current(voltage, RAIL, LOW, UP, VT)


def limiter_sweep():
    voltage = np.arange(1.0, 1.34, 0.001)
    return voltage, fit.limiter_current(voltage, *LIMITER.values())


def ldo_sweep():
    rail = np.tile(np.arange(0.9, 1.34, 0.005), 4)
    load = np.repeat([0, 10e-6, 20e-6, 30e-6], rail.size // 4)
    return rail, load, fit.ldo_output(rail, load, *LDO.values())


# known answers

def test_legs_recovered():
    fitted, rms = fit.fit_legs(*leg_sweep(), RAIL, VT)
    assert rms < 1e-3
    for side, known in (("low", LOW), ("up", UP)):
        assert fitted[f"{side}_vth"] == pytest.approx(known[1], abs=2e-3)
        assert fitted[f"{side}_n"] == pytest.approx(known[2], rel=0.01)
        assert fitted[f"{side}_is"] == pytest.approx(known[0], rel=0.05)
        assert fitted[f"{side}_grev"] == pytest.approx(known[4], rel=0.05)


def test_leg_law_directions():
    # the lower leg draws current out of the port below vss, the upper one pushes it in above the rail
    assert fit.port_current(-0.5, RAIL, LOW, UP, VT) < -1e-4
    assert fit.port_current(RAIL + 0.5, RAIL, LOW, UP, VT) > 1e-5
    # the channel's reverse leakage saturates, the junction's grows with the reverse voltage
    channel = LOW[:4] + (0.0,)
    assert fit.leg_current(-1.0, *channel, VT) == pytest.approx(fit.leg_current(-0.5, *channel, VT), rel=1e-3)
    assert fit.leg_current(-0.5, *channel, VT) < 0
    junction = fit.leg_current(-1.0, *LOW, VT) - fit.leg_current(-1.0, *channel, VT)
    assert junction == pytest.approx(-5e-9, rel=1e-6)


def test_limiter_recovered():
    fitted, rms = fit.fit_limiter(*limiter_sweep())
    assert rms < 1e-3
    assert fitted["lim_von"] == pytest.approx(LIMITER["lim_von"], abs=0.1e-3)
    assert fitted["lim_vs"] == pytest.approx(LIMITER["lim_vs"], rel=0.02)
    assert fitted["lim_is"] == pytest.approx(LIMITER["lim_is"], rel=0.02)


def test_ldo_recovered():
    fitted, rms = fit.fit_ldo(*ldo_sweep())
    assert rms < 1e-5
    assert fitted["ldo_vset"] == pytest.approx(LDO["ldo_vset"], abs=0.2e-3)
    assert fitted["ldo_rout"] == pytest.approx(LDO["ldo_rout"], rel=0.05)
    assert fitted["ldo_rdo"] == pytest.approx(LDO["ldo_rdo"], rel=0.05)
    assert fitted["ldo_vdo"] == pytest.approx(LDO["ldo_vdo"], abs=2e-3)


def test_ldo_output_regulates_then_drops_out():
    high = fit.ldo_output(1.25, 10e-6, *LDO.values())
    low = fit.ldo_output(0.95, 10e-6, *LDO.values())
    assert high == pytest.approx(1.0004 - 60 * 10e-6, abs=0.2e-3)
    assert low == pytest.approx(0.95 - 0.01 - 1100 * 10e-6, abs=2e-3)


def test_set_point_of_a_shorter_divider_moves():
    rail, load, vreg = ldo_sweep()
    moved = dict(LDO, ldo_vset=0.8)
    fitted, _ = fit.fit_ldo(rail, load, fit.ldo_output(rail, load, *moved.values()))
    assert fitted["ldo_vset"] == pytest.approx(0.8, abs=0.2e-3)


def test_quiescent_line():
    rail = np.linspace(1.1, 1.32, 23)
    fitted = fit.fit_quiescent(rail, 3e-6 + 0.4e-6 * (rail - 1.2), 1.2)
    assert fitted["rail_iq"] == pytest.approx(3e-6, rel=1e-6)
    assert fitted["rail_g"] == pytest.approx(0.4e-6, rel=1e-6)


def test_capacitance_of_an_admittance():
    frequency = 915e6
    current = 1j * 2 * np.pi * frequency * 110e-15 * 1.0 + 2e-7
    assert fit.capacitance([frequency], [current]) == pytest.approx(110e-15, rel=1e-9)
    assert fit.capacitance([frequency], [current], drive_v=2.0) == pytest.approx(55e-15, rel=1e-9)


# garbled, empty or wrong data

def test_inductive_admittance_fails():
    with pytest.raises(fit.FitError):
        fit.capacitance([1e6], [-1j * 1e-3])


def test_empty_data_fails():
    with pytest.raises(fit.FitError):
        fit.fit_legs([], [], RAIL, VT)
    with pytest.raises(fit.FitError):
        fit.fit_limiter([], [])
    with pytest.raises(fit.FitError):
        fit.fit_ldo([], [], [])
    with pytest.raises(fit.FitError):
        fit.capacitance([], [])


def test_data_with_nan_fails():
    voltage, current = leg_sweep()
    current[40] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_legs(voltage, current, RAIL, VT)
    rail, load, vreg = ldo_sweep()
    vreg[3] = np.inf
    with pytest.raises(fit.FitError):
        fit.fit_ldo(rail, load, vreg)


def test_columns_of_unequal_length_fail():
    voltage, current = limiter_sweep()
    with pytest.raises(fit.FitError):
        fit.fit_limiter(voltage, current[:-1])


def test_swapped_leg_current_fails():
    voltage, current = leg_sweep()
    with pytest.raises(fit.FitError):
        fit.fit_legs(voltage, -current, RAIL, VT)


def test_falling_limiter_current_fails():
    voltage, current = limiter_sweep()
    with pytest.raises(fit.FitError):
        fit.fit_limiter(voltage, current[::-1])


def test_noise_is_no_law():
    generator = np.random.default_rng(7)
    voltage, current = leg_sweep()
    noisy = current * 10 ** generator.uniform(-1.5, 1.5, current.size)
    with pytest.raises(fit.FitError):
        fit.fit_legs(voltage, noisy, RAIL, VT)


def test_one_load_is_not_enough():
    rail, load, vreg = ldo_sweep()
    one = load == 0
    with pytest.raises(fit.FitError):
        fit.fit_ldo(rail[one], load[one], vreg[one])


# worst pickers

@pytest.mark.parametrize("values", [[0.3e-3, -0.8e-3, 0.1e-3], [-0.8e-3, 0.3e-3, 0.1e-3], [0.1e-3, 0.3e-3, -0.8e-3]])
def test_worst_deviation_in_any_order(values):
    assert fit.worst_deviation(values, 0.0) == pytest.approx(0.8e-3)


def test_worst_deviation_from_a_target():
    assert fit.worst_deviation([0.97, 1.01], 1.0) == pytest.approx(0.03)
    assert fit.worst_deviation([1.01, 0.97], 1.0) == pytest.approx(0.03)


def test_worst_difference_in_both_orders():
    model, transistors = [1.250, 1.262, 1.258], [1.257, 1.259, 1.240]
    assert fit.worst_difference(model, transistors) == pytest.approx(0.018)
    assert fit.worst_difference(transistors, model) == pytest.approx(0.018)
    assert fit.worst_difference(model[::-1], transistors[::-1]) == pytest.approx(0.018)


def test_worst_pickers_refuse_bad_input():
    with pytest.raises(fit.FitError):
        fit.worst_deviation([], 1.0)
    with pytest.raises(fit.FitError):
        fit.worst_deviation([1.0, np.nan], 1.0)
    with pytest.raises(fit.FitError):
        fit.worst_difference([1.0, 1.1], [1.0])


# deck helpers

def test_includes_made_absolute():
    text = absolute_includes(".include bench/fixture/antenna.spice\n.include \"/abs/header.spice\"\n")
    assert f".include {ROOT / 'bench/fixture/antenna.spice'}" in text
    assert '.include "/abs/header.spice"' in text


def test_dbm_tags():
    assert [dbm_tag(dbm) for dbm in (-6, 0, 4)] == ["m6", "p0", "p4"]


def test_log_errors_are_found():
    from bench.spice import FAILED
    assert FAILED.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert FAILED.search("Error: no such vector v(vrect)")
    assert not FAILED.search("OSDI(debug) n.xdut.xpor.xrdiv7.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax")
    assert not FAILED.search("Warning: redefinition of .subckt sg13g2_inv_1, ignored")
