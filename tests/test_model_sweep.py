import numpy as np
import pytest

from measure import curves
from measure.data import MeasureError
from model import bench

CSTORE = 200e-12
CVREG = 100e-12
TIME = np.arange(0, 2e-6, 50e-12)
CARRIER = 2 * np.pi * 915e6 * TIME


def rf_waves(vrect=1.25, vreg=0.98, amplitude=0.7, rail_slope=0.0):
    rail = vrect + rail_slope * TIME + 2e-3 * np.sin(2 * CARRIER)
    half = 0.5 * amplitude * np.sin(CARRIER)
    return TIME, rail, np.full_like(TIME, vreg), 0.6 + half, 0.6 - half


# known answers

def test_rf_figures_of_known_rails():
    found = bench.rf_figures(*rf_waves(vreg=0.98, amplitude=0.7), CSTORE, CVREG)
    assert found["vrect_v"] == pytest.approx(1.25, abs=1e-4)
    assert found["vreg_v"] == pytest.approx(0.98)
    assert found["vreg_error_mv"] == pytest.approx(20.0)
    assert found["port_amplitude_v"] == pytest.approx(0.7, rel=1e-3)
    above = bench.rf_figures(*rf_waves(vreg=1.03), CSTORE, CVREG)
    assert above["vreg_error_mv"] == pytest.approx(30.0)


def test_efficiency_of_a_known_load():
    # 1.0 V on 20 kohm is 50 uW, against 251.2 uW available at -6 dBm
    vrect = np.full_like(TIME, 1.0)
    found = bench.efficiency_figures(TIME, vrect, vrect / 20e3, -6, CSTORE)
    assert found["load_power_uw"] == pytest.approx(50.0)
    assert found["efficiency_pct"] == pytest.approx(100 * 50e-6 / 251.19e-6, rel=1e-4)
    assert found["vrect_load_v"] == pytest.approx(1.0)
    weaker = bench.efficiency_figures(TIME, vrect, vrect / 20e3, -10, CSTORE)
    assert weaker["efficiency_pct"] == pytest.approx(found["efficiency_pct"] * 10 ** 0.4, rel=1e-6)


def test_table_written_lowest_first_and_read_back(tmp_path):
    points = {}
    for dbm in (4, -10, 0):
        points[dbm] = {name: float(dbm) + index for index, name in enumerate(bench.TABLE_COLUMNS)}
    path = tmp_path / bench.SWEEP_TABLE
    bench.write_table(path, points)
    table = curves.read_table(path, ["pin_dbm", "vrect_v", "efficiency_pct"])
    assert list(table["pin_dbm"]) == [-10, 0, 4]
    assert list(table["vrect_v"]) == [-10, 0, 4]
    assert list(table["efficiency_pct"]) == [-10 + 6, 6, 4 + 6]


# runs that must fail

def test_drifting_rail_fails():
    # 1 mV/us on 200 pF is 0.2 uA, the most that 2% of the 10 uA tag load allows
    with pytest.raises(MeasureError, match="not settled"):
        bench.rf_figures(*rf_waves(rail_slope=2e3), CSTORE, CVREG)
    with pytest.raises(MeasureError, match="not settled"):
        bench.rf_figures(*rf_waves(rail_slope=-2e3), CSTORE, CVREG)


def test_drifting_load_rail_fails():
    vrect = 0.6 - 10e3 * TIME
    with pytest.raises(MeasureError, match="not settled"):
        bench.efficiency_figures(TIME, vrect, vrect / 20e3, -10, CSTORE)


def test_no_power_in_the_load_fails():
    vrect = np.full_like(TIME, 1.0)
    with pytest.raises(MeasureError, match="no power"):
        bench.efficiency_figures(TIME, vrect, -vrect / 20e3, -6, CSTORE)


# rounds of a level that settles slowly

FITTED = {"cstore": CSTORE, "cvreg": CVREG, "ldo_vset": 1.0004}


def fake_runs(monkeypatch, waves):
    decks = []
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(bench, "simulate", lambda folder, name, title, body: decks.append(body))
    monkeypatch.setattr(bench, "read_columns", lambda path, count: waves[len(decks) - 1])
    return decks


def test_a_level_runs_again_from_where_it_ended(tmp_path, monkeypatch):
    drifting = rf_waves(vrect=0.95, rail_slope=-5e3)
    decks = fake_runs(monkeypatch, [drifting, rf_waves(vrect=0.918)])
    found = bench.settled_run(tmp_path, FITTED, -10, "rf_model", "v(vrect) v(vreg) v(rfa) v(rfb)",
                              lambda columns: bench.rf_figures(*columns, CSTORE, CVREG))
    assert found["vrect_v"] == pytest.approx(0.918, abs=1e-4)
    assert len(decks) == 2
    assert ".param rail_start = 1.25\n" in decks[0]
    # the second round starts at the mean rail of the first one's last microsecond
    assert ".param rail_start = 0.9425\n" in decks[1]
    assert ".param vreg_start = 0.98\n" in decks[1]


def test_a_level_that_never_settles_fails(tmp_path, monkeypatch):
    waves = [rf_waves(rail_slope=5e3)] * bench.SWEEP_ROUNDS
    decks = fake_runs(monkeypatch, waves)
    with pytest.raises(MeasureError, match="not settled"):
        bench.settled_run(tmp_path, FITTED, -10, "rf_model", "v(vrect) v(vreg) v(rfa) v(rfb)",
                          lambda columns: bench.rf_figures(*columns, CSTORE, CVREG))
    assert len(decks) == bench.SWEEP_ROUNDS
