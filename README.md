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

When the carrier arrives on an empty store, a capacitor from the rail kicks
the bias start-up, so the bias runs from a rail of 0.6 to 0.7 V, and a hold
keeps the shunt gate at vss until a comparator on the limiter's divider sees
the rail above about 0.97 V. The limiter's amplifier speeds up with the shunt
current (a 1/50 replica feeds its tail) and on a positive error, so the clamp
follows a carrier that rises from -6 to +10 dBm in 1 us. The LDO's
compensation capacitor drives the cascode source of its amplifier rather than
the pass gate, so the pass gate follows the rail and VREG holds through steps
of the rail.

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
| main_typical | at most 50 mV | 0.56 mV (judged in that run as lacking its unit prefix; the bench now declares it as printed) | rf, tt, 0 dBm | extracted core |
| main_corners | at most 50 mV | 1.06 mV (as main_typical) | rf, fast_hot, 0 dBm | extracted core |
| regulation | at most 50 mV | 1.11 mV at +10 dBm (fast_hot), 0.42 mV at -6 dBm (slow_cold); -6 dBm at tt and fast_hot failed the settled check in that run (start table since corrected) | rf, fast_hot, +10 dBm | extracted core |
| regulation_mismatch | at most 50 mV | 2.10 mV (in the clean-clone CI run of the final tree; in the whole run every sample had failed the settled check before the start was corrected) | rf, tt, -6 dBm, sample 6 of 8 | extracted core |
| clamp | at most 1.32 V | 1.261 V | rf, slow_cold, +10 dBm | extracted core |
| clamp_mismatch | at most 1.32 V | 1.261 V | rf, tt, +10 dBm, 8 samples | extracted core |
| limiter_phase_margin | at least 45 deg | 54.4 deg | limiter_loop, fast_hot, 10 uA | extracted limiter |
| efficiency | at least 15 % | 24.6 % | efficiency, tt, -6 dBm | extracted core |
| efficiency_stretch | at least 20 % | 24.6 % | efficiency, tt, -6 dBm | extracted core |
| ldo_phase_margin | at least 45 deg | 78.1 deg | ldo_loop, fast_hot, no extra load | schematic |
| reset_rise | 0.85 to 0.95 V | 0.901 to 0.902 V | por, all three corners | schematic |
| reset_hysteresis | at least 40 mV | 64.1 mV | por, fast_hot | schematic |
| reset_rise_mismatch | 0.85 to 0.95 V | 0.895 to 0.907 V in 28 samples; samples 10 and 21 stopped in the CI run (pending) | por, tt, 30 samples | schematic |
| reset_hysteresis_mismatch | at least 40 mV | 62.9 mV in 28 samples; samples 10 and 21 stopped in the CI run (pending) | por, tt, 30 samples | schematic |
| startup | at most 100 us | 4.09 us (CI run of 2026-12-25 with the synthesised test-mode netlist; 3.63 us with the hand netlist) | startup, slow_cold | schematic |
| quiescent | at most 8 uA | 3.97 uA | iq, tt | schematic |
| readback | at most 20 mV | 1.49 mV | readback, tt, leg 4 | schematic |
| carrier_step (own) | at most 1.32 V | 1.311 V | rf_step, fast_hot | extracted core |
| carrier_step_rail (own) | at least 1.10 V | 1.257 V | rf_step, slow_cold | extracted core |
| cold_start_release (own) | at most 100 us | 8.93 us (7.38 us at tt) | rf_start, slow_cold | extracted core |
| cold_start_regulation (own) | at most 50 mV | 3.5 mV | rf_start, slow_cold | extracted core |
| power_step_up (own) | at most 50 mV | 10.4 mV | rf_power_step, slow_cold, +10 dBm | extracted core |
| power_step_up_clamp (own) | at most 1.32 V | 1.311 V | rf_power_step, slow_cold, +10 dBm | extracted core |
| power_step_down (own) | at most 50 mV | 8.6 mV (in the clean-clone CI run of the final tree, 8 us; the 6.5 us run of the whole run had failed the settled check at slow_cold) | rf_power_step, slow_cold, -6 dBm | extracted core |
| power_step_down_clamp (own) | at most 1.32 V | 1.271 V (1.270 V at slow_cold in the CI run, as above) | rf_power_step, tt, -6 dBm | extracted core |
| device_stress (own) | at most 1.5 V | **2.15 V, unmet**, out of reach after three recorded attempts (doc/attempts/device_stress.md; pending) | rf, slow_cold, +10 dBm | extracted core |
| sensitivity (stretch) | at most 50 mV | not measured: every -10 dBm run failed its settled check (rail still rising) | rf, -10 dBm | extracted core |
| regulation_model | at most 50 mV | 0.608 mV (tt 0.312, slow_cold 0.288; 0.608 again in the CI run) | model, fast_hot (`signoff sim`) | model fitted at the corner to the extracted bridge and limiter and the other blocks' schematics |
| model_agreement | at most 40 mV | 2.99 mV (tt 0.729, fast_hot 1.45; 2.985 in the CI run) | model_agreement, slow_cold, -6 dBm (`signoff sim`) | model against the extracted core |
| logic_bench | 0 mismatches | 0 | logic (`signoff sim`, tt) | RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | logic (`signoff sim`, tt) | RTL in Icarus |
| flow_violations | 0 | 0 | flow (`signoff sim`, tt) | stock flow |
| flow_setup_slow, flow_setup_fast | at least 0 ns | 5.348 ns, 5.739 ns | flow (`signoff sim`, tt) | stock flow, 5% derate |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 4.338 ns, 4.136 ns | flow (`signoff sim`, tt) | stock flow, 5% derate |

The drawn blocks have their own configurations, signoff/bridge.toml and
signoff/limiter.toml, each with DRC, LVS, extraction, one row on the block
alone and our own check of two kit rules (layout/rules.py). Both ended with
SIGNOFF PASS in runs of 2026-12-25: the bridge rectifies 0.799 V at slow_cold
into 5 kohm from a 2.0 V drive (row rectified, at least 0.78 V), and the
limiter sinks 1 mA at 1.255 to 1.258 V (row clamp_1ma). The drawn bridge is
310.7 x 457.1 um and loads each port with 50 fF of wiring; the drawn limiter
covers 9,533 um2.
`signoff run --release` on both (2026-12-25, this tree) ended SIGNOFF PASS:
the bridge with DRC, LVS, extraction, its rows and its layout fault caught,
the limiter with DRC, LVS, extraction and its rows. It was not run on
signoff/ikaria.toml, whose pending list (device stress, the reset mismatch
sample, the datasheet's gaps and the open items) still stands, so no release
of the whole circuit can be cut yet.

Other figures of the same run: device stress at -6 dBm is 1.68 to 1.86 V, so
+10 dBm stays higher than -6 dBm (port shunts with a drive of their own
brought +10 dBm to 1.749 V against 1.705 V at -6 dBm at typical in scratch
runs, with a limiter loop close to instability, and were not built); the match puts 47% of the available power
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

`.ci/run` calls `make test`, which first writes the drawn blocks' GDS to
build/layout (`make layout`, KLayout with the kit's PCells; the GDS is never
committed). `make crossings` runs each block's shortest bench at the
crossings of the ranges, outside CI (doc/crossings.md). `make datasheet` runs the datasheet's
sweeps outside CI and draws the plots in doc/plots (doc/datasheet.md); one
run took 74 minutes on two cores.

Wall time of single runs inside the whole run of 2026-12-25 (ngspice, one
thread a run, 8 cores with up to ten runs at once, so about a fifth slower
than alone):

| bench | simulated | wall time |
|---|---|---|
| rf (0 dBm) | 2.5 us | 6.8 min |
| rf_step | 2 us | 5.5 min |
| rf_power_step | 6.5 us (8 us since) | 11.8 min |
| rf_start | 16 us | over 22 min |
| efficiency | 4 us | 8.7 min |
| por, startup, iq, readback, loops | DC force or .ac | seconds to half a minute |

The last clean-clone CI run (2026-12-25, empty HOME, on the tree before the
rf_start bench was given 60 minutes) failed: unit tests 207 passed,
signoff/bridge.toml SIGNOFF PASS, and signoff/ikaria.toml SIGNOFF FAIL after
60 minutes of its spec check, because both rf_start runs (16 us of carrier)
had not finished after the tool's default 30 minutes, with the model benches
and two release runs of the drawn blocks sharing the cores. Every other row
passed or failed as listed in signoff/pending, and all three faults were
caught. The rf_start bench now allows 60 minutes; no CI run has been made
since.

The whole `signoff run signoff/ikaria.toml` took 53 minutes of wall
time on 8 cores, longer than the 30 minutes that CI aims at: the rf_start runs
only begin once most rf runs are done, and each takes over 20 minutes.

## Layout of the project

| folder | holds |
|---|---|
| circuit/ | one block a file: bridge, limiter, ldo, por, amux, bias, and the top level ikaria.spice |
| rtl/ | testmode.sv, the test-mode decode, and netlist.py, which synthesises it with Yosys into the kit's cells and writes the SPICE netlist that every deck simulates (build/logic/testmode.spice, `make logic`) |
| model/ | ikaria.va, the Verilog-A model of the front end (legs by their I-V law, ports and store by their capacitance, the limiter by its clamp law, the LDO by its set point and dropout), fit.py, which fits its parameters to block runs with numpy and scipy, and bench.py, the command of the model benches; bench/model/ holds the block decks |
| flow/ | the kit's stock OpenROAD flow on the decode (run.py, config.mk, testmode.sdc with a virtual clock and a 5% derate); the flow's `make lvs` fails as installed and is left out |
| layout/ | bridge.py and limiter.py, which place the kit's PCells and draw the wiring of the two drawn blocks, and rules.py, our own check of the kit's LU.b and wide-metal spacing rules |
| bench/ | plain ngspice decks, one for each bench; bench/fixture/ holds the antenna source and L-match, the settled start of the RF benches, and the tester's inputs, drivers and tag loads |
| measure/ | the post scripts that read each deck's waveforms and print its figures |
| tests/ | tests of the measurements on waveforms with known answers; tests/logic/ holds the self-checking logic bench and the reset run; tests/faults/ holds the planted faults |
| signoff/ | ikaria.toml (cells, benches, own rows, faults), the locked ikaria.limits.toml, bridge.toml and limiter.toml (the drawn blocks alone), and pending, the list of what is not met or not built |
| crossings/ | ikaria.toml, the whole configuration with the four crossing corners added, for `make crossings` |
| doc/ | datasheet.md, design_review.rst (faults found in the plan and what covers them), failures.md (design failures, cause and fix), crossings.md (the crossings run), attempts/ (the analysis and attempt records of rows out of reach) |
