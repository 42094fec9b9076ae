"""Command benches model and model_agreement: block runs, fit, model runs."""

import concurrent.futures
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import rf, settle, waveform
from measure.data import MeasureError, emit, read_columns, run
from model import fit

ROOT = Path.cwd()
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
SETTLED = rf.SETTLED

# lines of an ngspice log that void its results
FAILED = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|could not find|unable to open|undefined parameter|can't find")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: this command runs under signoff")
    return value


def dbm_tag(dbm):
    return f"m{-dbm}" if dbm < 0 else f"p{dbm}"


def absolute_includes(text):
    """Deck text with its project-relative .include paths made absolute, so it runs from any folder."""
    return re.sub(r"(?im)^(\.include\s+)(?![/$\"'])(\S+)", lambda match: f"{match[1]}{ROOT / match[2]}", text)


def simulate(folder, name, title, body):
    """Write and run one ngspice deck in its own folder; fail on any error in its log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.spice", folder / f"{name}.log"
    deck.write_text(f"{title}\n{absolute_includes(body)}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0 or not text:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    if found := FAILED.search(text):
        raise MeasureError(f"{name}: ngspice reported '{found[0].strip()}'; see {log}")
    return folder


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


def model_deck(fitted, dbm):
    """The model in the antenna fixture at dbm available, with the bench's tag load."""
    temp = float(environment("SIGNOFF_TEMP"))
    instance = " ".join(f"{name}={value:.8g}" for name, value in sorted(fitted.items()))
    body = (BLOCKS / "rf_model.spice").read_text()
    return "\n".join([
        f".temp {temp:g}",
        f".param pin_dbm = {dbm}",
        f".param rail_start = {RAIL_V}",
        f".param vreg_start = {fitted['ldo_vset']:.6g}",
        body,
        f"nfront rfa rfb vrect vreg 0 ikaria_front {instance}",
        ".model ikaria_front ikaria",
        ".control",
        f"pre_osdi {OSDI}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vrect) v(vreg) v(rfa) v(rfb)",
        f"tran {MODEL_STEP:g} {MODEL_STOP:g} 0 {MODEL_STEP:g}",
        "wrdata model_rf.dat v(vrect) v(vreg) v(rfa) v(rfb)",
        ".endc",
    ])


def model_point(folder, fitted, dbm):
    """Mean VRECT, worst |VREG - 1.0 V| and port amplitude of the model over the last microsecond, settled."""
    where = simulate(folder / f"model_{dbm_tag(dbm)}", "model_rf", f"ikaria model at {dbm} dBm", model_deck(fitted, dbm))
    time, vrect, vreg, rfa, rfb = read_columns(where / "model_rf.dat", 4)
    last = time[-1] - SETTLED
    settle.require_settled("model vrect", time, vrect, fitted["cstore"], TAG_LOAD, last)
    settle.require_settled("model vreg", time, vreg, fitted["cvreg"], TAG_LOAD, last)
    low, high = waveform.extreme(time, rfa - rfb, last)
    return (waveform.time_mean(time, vrect, last), waveform.worst_deviation(time, vreg, rf.VREG_TARGET, last),
            0.5 * (high - low))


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


def main(argv):
    if len(argv) < 2 or argv[1] not in ("model", "model_agreement"):
        raise MeasureError("usage: python3 -m model.bench model|model_agreement [jobs]")
    folder = Path(environment("SIGNOFF_DIR"))
    if argv[1] == "model":
        model_bench(folder)
    else:
        agreement_bench(folder, int(argv[2]) if len(argv) > 2 else 3)


if __name__ == "__main__":
    run("model.bench", main)
