# ikaria

ikaria is the RF energy-harvesting front end of a passive UHF RFID tag in
IHP SG13G2. A Darlington-pair bridge rectifies the 915 MHz carrier from the
antenna into a rail VRECT of 1.10 to 1.32 V on a 200 pF store, a shunt
limiter clamps that rail near 1.26 V, an LDO regulates it to the 1.0 V tag
supply VREG, and a power-on reset holds rst_n low until VREG is up. A
wafer-sort tester drives it without RF through three test pins, a force pad on
the rail and an analog test mux. Every block is a hand-written SPICE
subcircuit on the kit's sg13_lv devices, resistors and capacitors.

```
             bench (outside the IP)                         ikaria
 50 ohm source ── L-match (Q_L = 20) ──┬─ rfa ─┐
                                       └─ rfb ─┴─ bridge ── vrect ─┬─ limiter (shunt to vss)
                                                  (C_store)        ├─ ldo ── vreg ──┬─ tag core (10 uA)
 vref 0.6 V ─────────────────────────────────────────────────────┤   (100 pF)     ├─ por ── rst_n
 force pad = vrect (DC-force and leg test)                         ├─ bias          │
 tm[2:0] ── testmode ── ldo_en, lim_test, sel_* ─────────────────┴─ amux ── atest ── tester 100 Mohm || 10 pF
```

## Results

Every figure below is from one whole `signoff run signoff/ikaria.toml` on
2026-12-24 (the run of the committed tree before CI), on the schematics with junction areas and estimated wire loads
(marked schematic); nothing is extracted yet and the model is not built. The
run column names the bench, corner and parameters of the run (build folder
`build/signoff/ikaria/spec/BENCH/RUN`) that gave the worst value.

| row | limit | worst figure | run | from |
|---|---|---|---|---|
| main_typical | at most 50 mV | 2.80 mV | rf, tt, 0 dBm | schematic |
| main_corners | at most 50 mV | 4.59 mV | rf, slow_cold, 0 dBm | schematic |
| regulation | at most 50 mV | 18.7 mV | rf, slow_cold, -6 dBm | schematic (the row asks for the extracted core) |
| regulation_mismatch | at most 50 mV | 7.67 mV | rf, tt, -6 dBm, sample 8 of 8 | schematic |
| clamp | at most 1.32 V | 1.270 V | rf, fast_hot, +10 dBm | schematic |
| clamp_mismatch | at most 1.32 V | 1.271 V | rf, tt, +10 dBm, sample 3 of 8 | schematic |
| limiter_phase_margin | at least 45 deg | 58.1 deg | limiter_loop, fast_hot, 10 uA in the shunt | schematic |
| efficiency | at least 15 % | 21.2 % | efficiency, tt, -6 dBm | schematic (the row asks for the extracted core) |
| ldo_phase_margin | at least 45 deg | 64.3 deg | ldo_loop, tt, no extra load | schematic |
| reset_rise | 0.85 to 0.95 V | 0.900 to 0.902 V | por, all three corners | schematic |
| reset_hysteresis | at least 40 mV | 64.2 mV | por, fast_hot | schematic |
| reset_rise_mismatch | 0.85 to 0.95 V | 0.896 to 0.908 V | por, tt, 30 samples | schematic |
| reset_hysteresis_mismatch | at least 40 mV | 63.7 mV | por, tt, sample 13 of 30 | schematic |
| startup | at most 100 us | 33.1 us | startup, slow_cold | schematic |
| quiescent | at most 8 uA | 3.70 uA | iq, tt | schematic |
| readback | at most 20 mV | 1.53 mV | readback, tt, leg 2 | schematic |
| carrier_step (own) | at most 1.32 V | 0.635 V, met only because the rail stalls | rf_step, tt | schematic |
| carrier_step_rail (own) | at least 1.10 V | **0.635 V, unmet** | rf_step, tt | schematic |
| sensitivity (stretch) | at most 50 mV | 426 mV, missed | rf, slow_cold, -10 dBm | schematic |
| efficiency_stretch (stretch) | at least 20 % | 21.2 % | efficiency, tt, -6 dBm | schematic |
| regulation_model, model_agreement | at most 50 mV, 40 mV | not built | | |
| logic_bench, logic_reset, flow_* | | not built | | |

Other figures of the same run: the largest voltage across any bridge or shunt
device (rf stress_v) is 2.20 V at typical and 2.34 V at slow_cold, both at
+10 dBm, above the 1.5 V that the lv devices allow; the shunt leaks 0.26 uA at
a 1.20 V rail at fast_hot (limiter_loop shunt_leak_ua); the differential port
amplitude is 2.09 V at -6 dBm, typical; the LDO-off rail is 1.03 V in the
efficiency run. What is not met or not built is listed in `signoff/pending`,
which CI prints. The main open fault is that the rail stalls at 0.64 V when
the carrier arrives on an empty store (doc/failures.md).

## Set-up and use

The project needs `signoff`, the sign-off tool installed on this machine,
with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`. The measurement scripts
need numpy and scipy, and the tests pytest; both commands below install them
from PyPI first.

    make demo    # the whole circuit at typical, 0 dBm: prints VRECT, VREG and the reset state
    make test    # unit tests of the measurements, then signoff run on every configuration

`.ci/run` calls `make test`. CPU time of one run of each bench at typical
(ngspice, one thread, measured by rerunning each deck of the whole run):

| bench | CPU time |
|---|---|
| rf (0 dBm) | 143 s |
| rf_step | 134 s |
| efficiency | 234 s |
| por | 23 s |
| startup | 5.0 s |
| iq | 4.0 s |
| limiter_loop (10 uA) | 1.8 s |
| readback (leg 1) | 2.7 s |
| ldo_loop (no extra load) | 1.1 s |

The whole `.ci/run` took 774 s (12.9 minutes) of wall time on 8 cores, from a
clean clone, and ended with SIGNOFF OPEN; an earlier clean-clone run with an
empty HOME also passed. The whole `signoff run` that gave the table took 13.3
minutes of wall time and 93.2 minutes of CPU time.

## Layout of the project

| folder | holds |
|---|---|
| circuit/ | one block a file: bridge, limiter, ldo, por, amux, bias, testmode (a hand netlist of sg13g2 cells), and the top level ikaria.spice |
| bench/ | plain ngspice decks, one for each bench; bench/fixture/ holds the antenna source and L-match, and the tester's inputs and drivers |
| measure/ | the post scripts that read each deck's waveforms and print its figures |
| tests/ | tests of the measurements on waveforms with known answers; tests/faults/ holds the planted faults |
| signoff/ | ikaria.toml (cells, benches, own rows, faults), the locked ikaria.limits.toml, and pending, the list of what is not met or not built |
| doc/ | design_review.rst (faults found in the plan and what covers them), failures.md (design failures, cause and fix) |
