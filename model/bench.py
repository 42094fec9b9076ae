"""Command benches model and model_agreement: block runs, fit, model runs."""

import concurrent.futures
from pathlib import Path

import numpy as np

from bench.spice import ROOT, environment, simulate
from measure import efficiency, rf, settle, waveform
from measure.data import MeasureError, emit, read_columns, run
from model import fit

BLOCKS = ROOT / "bench" / "model"
OSDI = ROOT / "build" / "model" / "ikaria.osdi"
SOURCE = ROOT / "model" / "ikaria.va"

# rail and port levels of the block runs: the clamp level, which the rail
# holds from -6 to +10 dBm
RAIL_V = 1.25
# the bench's tag load, and the loads of the LDO block run
TAG_LOAD = 10e-6
LDO_LOADS = ("0u", "10u", "20u", "30u")
# the AC block runs drive 1 V across the ports, on the rail and on vreg
AC_DRIVE_V = 1.0
QUIESCENT_SPAN = (1.10, 1.32)
QUIESCENT_VNOM = 1.2

SWEEP_DBM = list(range(-6, 11))
AGREEMENT_DBM = (-6, -1, 4)
MODEL_STOP = 2e-6
MODEL_STEP = 50e-12
# the model runs measure their last microsecond
SETTLED = 1e-6

# datasheet sweep: the levels of make datasheet, each run from the clamp level
DATASHEET_DBM = list(range(-10, 11, 2))
SWEEP_TABLE = "model_sweep.txt"
# At -10 dBm the rail sits near 0.9 V with VREG in dropout, and the two
# moved together with a time constant of 7 us from the clamp level. The sweep
# cancels 80% of the store for the first 10 us, as the RF benches' pre-settle
# does for 1 us, and measures the last microsecond of 2 us more. A level that
# is still not settled runs again from where the last run ended.
SWEEP_SETTLE = 10e-6
SWEEP_STOP = SWEEP_SETTLE + 2e-6
SETTLE_SHARE = 0.8
SWEEP_ROUNDS = 4
QUIESCENT_OFF_SPAN = (0.4, 1.32)


def dbm_tag(dbm):
    return f"m{-dbm}" if dbm < 0 else f"p{dbm}"


def block_deck(name):
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    body = (BLOCKS / f"{name}.spice").read_text()
    return f'.include "{header}"\n.include "{netlist}"\n.param rail_v = {RAIL_V}\n{body}'


def block_runs(folder):
    """Run the four block decks and fit every parameter of the model."""
    vt = fit.thermal_voltage(float(environment("SIGNOFF_TEMP")))
    fitted, quality = {}, {}

    for name in ("bridge_dc", "blocks_ac", "limiter_dc", "ldo_dc"):
        simulate(folder, name, f"ikaria model block run {name}", block_deck(name))

    voltage, current = read_columns(folder / "bridge_dc.dat", 1)
    legs, quality["legs_rms"] = fit.fit_legs(voltage, current, RAIL_V, vt)
    fitted |= legs

    frequency, port_re, port_im, store_re, store_im, vreg_re, vreg_im = read_columns(folder / "blocks_ac.dat", 6)
    high, low = frequency == frequency.max(), frequency == frequency.min()
    fitted["cport"] = fit.capacitance(frequency[high], port_re[high] + 1j * port_im[high], AC_DRIVE_V)
    fitted["cstore"] = fit.capacitance(frequency[low], store_re[low] + 1j * store_im[low], AC_DRIVE_V)
    fitted["cvreg"] = fit.capacitance(frequency[low], vreg_re[low] + 1j * vreg_im[low], AC_DRIVE_V)

    voltage, current = read_columns(folder / "limiter_dc.dat", 1)
    limiter, quality["limiter_rms"] = fit.fit_limiter(voltage, current)
    fitted |= limiter

    rails, loads, outputs, idle_rail, idle_current = [], [], [], None, None
    for load in LDO_LOADS:
        rail, vreg, current = read_columns(folder / f"ldo_dc_{load}.dat", 2)
        amps = float(load.replace("u", "e-6"))
        rails.append(rail)
        loads.append(np.full_like(rail, amps))
        outputs.append(vreg)
        if amps == 0:
            idle_rail, idle_current = rail, current
    ldo, quality["ldo_rms_mv"] = fit.fit_ldo(np.concatenate(rails), np.concatenate(loads), np.concatenate(outputs))
    quality["ldo_rms_mv"] *= 1e3
    fitted |= ldo
    span = (idle_rail >= QUIESCENT_SPAN[0] - 1e-9) & (idle_rail <= QUIESCENT_SPAN[1] + 1e-9)
    fitted |= fit.fit_quiescent(idle_rail[span], idle_current[span], QUIESCENT_VNOM)
    return fitted, quality


def model_deck(fitted, dbm, setup="rf_model", vectors="v(vrect) v(vreg) v(rfa) v(rfb)", stop=MODEL_STOP,
               settle_until=0.0, start=None):
    """The model in the antenna fixture at dbm available, in one of the fixture decks of bench/model
    (rf_model: the bench's tag load), from the clamp level and the set point or from start (rail, vreg),
    optionally with the store mostly cancelled until settle_until."""
    rail_start, vreg_start = start if start is not None else (RAIL_V, fitted["ldo_vset"])
    temp = float(environment("SIGNOFF_TEMP"))
    instance = " ".join(f"{name}={value:.8g}" for name, value in sorted(fitted.items()))
    body = (BLOCKS / f"{setup}.spice").read_text()
    lines = [
        f".temp {temp:g}",
        f".param pin_dbm = {dbm}",
        f".param rail_start = {rail_start:.6g}",
        f".param vreg_start = {vreg_start:.6g}",
        body,
        f"nfront rfa rfb vrect vreg 0 ikaria_front {instance}",
        ".model ikaria_front ikaria",
    ]
    if settle_until > 0:
        fade = 200e-9
        lines.append(f"bsettle 0 vrect i = {SETTLE_SHARE:g} * {fitted['cstore']:.8g} * ddt(v(vrect)) * "
                     f"(time < {settle_until - fade:g} ? 1 : max(0, ({settle_until:g} - time) / {fade:g}))")
    lines += [
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran {MODEL_STEP:g} {stop:g} 0 {MODEL_STEP:g}",
        f"wrdata {setup}.dat {vectors}",
        ".endc",
    ]
    return "\n".join(lines)


def rf_figures(time, vrect, vreg, rfa, rfb, cstore, cvreg):
    """Mean VRECT and VREG, worst |VREG - 1.0 V| and port amplitude over the last microsecond, settled."""
    last = time[-1] - SETTLED
    settle.require_settled("model vrect", time, vrect, cstore, TAG_LOAD, last)
    settle.require_settled("model vreg", time, vreg, cvreg, TAG_LOAD, last)
    low, high = waveform.extreme(time, rfa - rfb, last)
    return {
        "vrect_v": waveform.time_mean(time, vrect, last),
        "vreg_v": waveform.time_mean(time, vreg, last),
        "vreg_error_mv": 1e3 * waveform.worst_deviation(time, vreg, rf.VREG_TARGET, last),
        "port_amplitude_v": 0.5 * (high - low),
    }


def efficiency_figures(time, vrect, iload, pin_dbm, cstore):
    """Rail and power in the load over available power, over the last microsecond, settled."""
    last = time[-1] - SETTLED
    load_power = waveform.time_mean(time, vrect * iload, last)
    if load_power <= 0:
        raise MeasureError(f"model at {pin_dbm:g} dBm: no power reaches the load")
    settle.require_settled("model vrect, 20 kohm", time, vrect, cstore, waveform.time_mean(time, iload, last), last)
    return {
        "vrect_load_v": waveform.time_mean(time, vrect, last),
        "load_power_uw": 1e6 * load_power,
        "efficiency_pct": 100 * load_power / efficiency.available_power(pin_dbm),
    }


def model_point(folder, fitted, dbm):
    """Mean VRECT, worst |VREG - 1.0 V| and port amplitude of the model over the last microsecond, settled."""
    where = simulate(folder / f"model_{dbm_tag(dbm)}", "rf_model", f"ikaria model at {dbm} dBm", model_deck(fitted, dbm))
    found = rf_figures(*read_columns(where / "rf_model.dat", 4), fitted["cstore"], fitted["cvreg"])
    return found["vrect_v"], 1e-3 * found["vreg_error_mv"], found["port_amplitude_v"]


def transistor_point(folder, dbm):
    """One run of the rf deck on transistors, held to the RF benches' settled check."""
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    deck = (ROOT / "bench" / "rf.spice").read_text().split("\n")
    body = "\n".join(line for line in deck[1:] if line.strip().lower() != ".end")
    text = f'.include "{header}"\n.include "{netlist}"\n.param pin_dbm = {dbm}\n{body}'
    where = simulate(folder / f"rf_{dbm_tag(dbm)}", "rf", f"ikaria rf on transistors at {dbm} dBm", text)
    return rf.figures(*read_columns(where / "rf.dat", 7))


def check_model_build():
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing: build it with 'make model'")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise MeasureError(f"{OSDI} is older than {SOURCE}: rebuild it with 'make model'")


def print_fit(fitted, quality):
    for name, value in sorted(fitted.items()):
        emit(f"fit_{name}", value)
    for name, value in quality.items():
        emit(f"fit_{name}", value)


def model_bench(folder):
    check_model_build()
    fitted, quality = block_runs(folder / "blocks")
    print("view: model, fitted to block runs at this corner")
    print_fit(fitted, quality)
    errors, rails = [], []
    for dbm in SWEEP_DBM:
        vrect, error, _ = model_point(folder, fitted, dbm)
        rails.append(vrect)
        errors.append(error)
        emit(f"vreg_error_{dbm_tag(dbm)}_mv", 1e3 * error)
    emit("vrect_lowest_v", min(rails))
    emit("vrect_highest_v", max(rails))
    emit("vreg_error_mv", 1e3 * fit.worst_deviation(errors, 0.0))


def agreement_bench(folder, jobs):
    check_model_build()
    fitted, quality = block_runs(folder / "blocks")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        transistors = {dbm: pool.submit(transistor_point, folder, dbm) for dbm in AGREEMENT_DBM}
        measured = {dbm: future.result() for dbm, future in transistors.items()}
    models = {dbm: model_point(folder, fitted, dbm) for dbm in AGREEMENT_DBM}
    print("view: model, fitted to block runs at this corner, against transistors")
    print_fit(fitted, quality)
    # The port amplitude shows the bridge and port laws, which the clamp hides from VRECT.
    for dbm in AGREEMENT_DBM:
        tag = dbm_tag(dbm)
        emit(f"vrect_model_{tag}_v", models[dbm][0])
        emit(f"vrect_transistors_{tag}_v", measured[dbm]["vrect_mean_v"])
        emit(f"port_amplitude_model_{tag}_v", models[dbm][2])
        emit(f"port_amplitude_transistors_{tag}_v", measured[dbm]["port_amplitude_v"])
    difference = fit.worst_difference([models[dbm][0] for dbm in AGREEMENT_DBM],
                                      [measured[dbm]["vrect_mean_v"] for dbm in AGREEMENT_DBM])
    emit("vrect_error_mv", 1e3 * difference)


def quiescent_off(folder):
    """Quiescent law of bias, reset and the disabled LDO over the efficiency setup's rails."""
    simulate(folder, "ldo_off_dc", "ikaria model block run ldo_off_dc", block_deck("ldo_off_dc"))
    rail, current = read_columns(folder / "ldo_off_dc.dat", 1)
    span = (rail >= QUIESCENT_OFF_SPAN[0] - 1e-9) & (rail <= QUIESCENT_OFF_SPAN[1] + 1e-9)
    law = fit.fit_quiescent(rail[span], current[span], QUIESCENT_VNOM)
    residual = current[span] - (law["rail_iq"] + law["rail_g"] * (rail[span] - QUIESCENT_VNOM))
    return law, float(np.sqrt(np.mean(residual ** 2)))


def settled_run(folder, fitted, dbm, setup, vectors, figures):
    """Run one setup until figures(columns) passes its settled check, each round from the last one's end.

    The first two columns after time are the rail and, in the rf setup, VREG.
    """
    start = None
    for round_number in range(1, SWEEP_ROUNDS + 1):
        deck = model_deck(fitted, dbm, setup=setup, vectors=vectors, stop=SWEEP_STOP, settle_until=SWEEP_SETTLE,
                          start=start)
        simulate(folder, setup, f"ikaria model at {dbm} dBm, {setup}, round {round_number}", deck)
        columns = read_columns(folder / f"{setup}.dat", len(vectors.split()))
        try:
            return figures(columns)
        except MeasureError:
            if round_number == SWEEP_ROUNDS:
                raise
        ending = columns[0] >= columns[0][-1] - SETTLED
        rail = float(np.mean(columns[1][ending]))
        vreg = float(np.mean(columns[2][ending])) if vectors.split()[1] == "v(vreg)" else fitted["ldo_vset"]
        start = (rail, vreg)


def sweep_point(folder, fitted, fitted_off, dbm):
    """The model at one level: the rf setup with the tag load, then the efficiency setup."""
    where = folder / f"sweep_{dbm_tag(dbm)}"
    point = settled_run(where, fitted, dbm, "rf_model", "v(vrect) v(vreg) v(rfa) v(rfb)",
                        lambda columns: rf_figures(*columns, fitted["cstore"], fitted["cvreg"]))
    point |= settled_run(where, fitted_off, dbm, "efficiency_model", "v(vrect) i(vload)",
                         lambda columns: efficiency_figures(*columns, dbm, fitted_off["cstore"]))
    return point


TABLE_COLUMNS = ("vrect_v", "vreg_v", "vreg_error_mv", "port_amplitude_v", "vrect_load_v", "load_power_uw",
                 "efficiency_pct")


def write_table(path, points):
    """Whitespace table of the sweep, a header line naming the columns, lowest level first."""
    lines = [" ".join(("pin_dbm",) + TABLE_COLUMNS)]
    for dbm in sorted(points):
        lines.append(" ".join([f"{dbm:g}"] + [f"{points[dbm][name]:.6g}" for name in TABLE_COLUMNS]))
    Path(path).write_text("\n".join(lines) + "\n")


def sweep_bench(folder, jobs):
    check_model_build()
    fitted, quality = block_runs(folder / "blocks")
    law, quality["quiescent_off_rms_ua"] = quiescent_off(folder / "blocks")
    quality["quiescent_off_rms_ua"] *= 1e6
    fitted_off = fitted | law
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {dbm: pool.submit(sweep_point, folder, fitted, fitted_off, dbm) for dbm in DATASHEET_DBM}
        points = {dbm: future.result() for dbm, future in futures.items()}
    print("view: model, fitted to block runs at this corner; efficiency with the LDO-off quiescent law")
    print_fit(fitted, quality)
    emit("fit_off_rail_iq", law["rail_iq"])
    emit("fit_off_rail_g", law["rail_g"])
    for dbm in DATASHEET_DBM:
        tag = dbm_tag(dbm)
        emit(f"vrect_{tag}_v", points[dbm]["vrect_v"])
        emit(f"vreg_{tag}_v", points[dbm]["vreg_v"])
        emit(f"efficiency_{tag}_pct", points[dbm]["efficiency_pct"])
    write_table(folder / SWEEP_TABLE, points)
    print(f"table: {folder / SWEEP_TABLE}")


def main(argv):
    if len(argv) < 2 or argv[1] not in ("model", "model_agreement", "model_sweep"):
        raise MeasureError("usage: python3 -m model.bench model|model_agreement|model_sweep [jobs]")
    folder = Path(environment("SIGNOFF_DIR"))
    jobs = int(argv[2]) if len(argv) > 2 else 3
    if argv[1] == "model":
        model_bench(folder)
    elif argv[1] == "model_agreement":
        agreement_bench(folder, jobs)
    else:
        sweep_bench(folder, jobs)


if __name__ == "__main__":
    run("model.bench", main)
