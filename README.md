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

The figures below come from one whole `signoff run signoff/ikaria.toml` on
2026-12-25 (build folder `build/signoff/ikaria/spec/BENCH/RUN`), with the
bridge and limiter drawn and extracted (capacitance only) and the other
blocks as schematics with estimated wire loads. That run was made on the tree
just before the start table gained its per-corner value at -6 dBm and the
power-step run grew from 6.5 to 8 us; the rows that changed with those two
edits are marked. The run column names the bench, corner and parameters of
the worst value.

| row | limit | worst figure | run | from |
|---|---|---|---|---|
| main_typical | at most 50 mV | 0.58 mV | rf, tt, 0 dBm | extracted core |
| main_corners | at most 50 mV | 1.07 mV | rf, fast_hot, 0 dBm | extracted core |
| regulation | at most 50 mV | 0.50 mV at slow_cold; -6 dBm at tt and fast_hot failed the settled check in that run (start table since corrected) | rf, slow_cold, +10 dBm | extracted core |
| regulation_mismatch | at most 50 mV | failed the settled check in that run (rail drift -0.21 to -0.48 uA against 0.2 uA; start table since corrected) | rf, tt, -6 dBm, 8 samples | extracted core |
| clamp | at most 1.32 V | 1.263 V | rf, slow_cold, +10 dBm | extracted core |
| limiter_phase_margin | at least 45 deg | 54.4 deg | limiter_loop, fast_hot, 10 uA | extracted limiter |
| efficiency | at least 15 % | 24.6 % | efficiency, tt, -6 dBm | extracted core |
| efficiency_stretch | at least 20 % | 24.6 % | efficiency, tt, -6 dBm | extracted core |
| ldo_phase_margin | at least 45 deg | 78.1 deg | ldo_loop, fast_hot, no extra load | schematic |
| reset_rise | 0.85 to 0.95 V | 0.901 to 0.902 V | por, all three corners | schematic |
| reset_hysteresis | at least 40 mV | 64.1 mV | por, fast_hot | schematic |
| reset_rise_mismatch | 0.85 to 0.95 V | 0.895 to 0.907 V in 29 samples; sample 21 stopped (pending) | por, tt, 30 samples | schematic |
| reset_hysteresis_mismatch | at least 40 mV | 62.9 mV in 29 samples; sample 21 stopped (pending) | por, tt, 30 samples | schematic |
| startup | at most 100 us | 3.63 us | startup, slow_cold | schematic |
| quiescent | at most 8 uA | 3.97 uA | iq, tt | schematic |
| readback | at most 20 mV | 1.49 mV | readback, tt, leg 4 | schematic |
| carrier_step (own) | at most 1.32 V | 1.311 V | rf_step, fast_hot | extracted core |
| carrier_step_rail (own) | at least 1.10 V | 1.257 V | rf_step, slow_cold | extracted core |
| cold_start_release (own) | at most 100 us | RELEASE | rf_start | extracted core |
| cold_start_regulation (own) | at most 50 mV | STARTREG | rf_start | extracted core |
| power_step_up (own) | at most 50 mV | 10.4 mV | rf_power_step, slow_cold, +10 dBm | extracted core |
| power_step_up_clamp (own) | at most 1.32 V | 1.311 V | rf_power_step, slow_cold, +10 dBm | extracted core |
| power_step_down (own) | at most 50 mV | 7.9 mV at tt; 8.6 mV at slow_cold read from the data, whose 6.5 us run failed the settled check (rail still rising 2 mV/us; the run is now 8 us) | rf_power_step, -6 dBm | extracted core |
| power_step_down_clamp (own) | at most 1.32 V | 1.271 V at tt; 1.270 V at slow_cold from the data, as above | rf_power_step, -6 dBm | extracted core |
| device_stress (own) | at most 1.5 V | **2.15 V, unmet** (pending) | rf, slow_cold, +10 dBm | extracted core |
| sensitivity (stretch) | at most 50 mV | not run by signoff run | | |
| regulation_model, model_agreement | at most 50 mV, 40 mV | not built | | |
| logic_bench, logic_reset, flow_* | | not built | | |

The drawn blocks have their own configurations, signoff/bridge.toml and
signoff/limiter.toml, each with DRC, LVS, extraction, one row on the block
alone and our own check of two kit rules (layout/rules.py). Both ended with
SIGNOFF PASS in runs of 2026-12-25: the bridge rectifies 0.799 V at slow_cold
into 5 kohm from a 2.0 V drive (row rectified, at least 0.78 V), and the
limiter sinks 1 mA at 1.255 to 1.258 V (row clamp_1ma). The drawn bridge is
310.7 x 457.1 um and loads each port with 50 fF of wiring; the drawn limiter
covers 9,533 um2.

Other figures of the same run: device stress at -6 dBm is 1.68 to 1.86 V, so
+10 dBm stays higher than -6 dBm; the match puts 47% of the available power
into the chip at -6 dBm (from the chip's admittance in the efficiency run);
efficiency read 24.39% at a 50 ps step and 24.34% at 25 ps (scratch
efficiency runs at typical before the new LDO and limiter). The crossings of
the ranges are in doc/crossings.md. What is not met or not built is listed in
`signoff/pending`, which CI prints.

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
