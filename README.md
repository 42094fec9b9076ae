# ikaria

ikaria is the RF energy-harvesting front end of a passive UHF RFID tag in
IHP SG13G2. A Darlington-pair bridge rectifies the 915 MHz carrier from the
antenna into a rail VRECT of 1.10 to 1.32 V on a 200 pF store, a shunt
limiter clamps that rail near 1.26 V, an LDO regulates it to the 1.0 V tag
supply VREG, and a power-on reset holds rst_n low until VREG is up. A
wafer-sort tester drives it without RF through three test pins, a force pad on
the rail and an analog test mux. Every analog block is a hand-written SPICE
subcircuit on the kit's sg13_lv devices, resistors and capacitors; the
test-mode decode is written in SystemVerilog and synthesised with Yosys into
the kit's standard cells, whose transistor netlists every deck simulates.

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
the rail above about 0.97 V. The limiter's amplifier speeds up once the shunt
conducts (a 1/50 replica of the shunt current, held to 4 to 10 uA by a
21 kohm resistor, feeds its tail) and on a positive error, so the clamp
follows a carrier that rises from -6 to +10 dBm in 1 us. The LDO's
compensation capacitor drives the cascode source of its amplifier rather than
the pass gate, and a Miller lead of 2 pF and 0.28 Mohm from the pass gate to
VREG splits the poles of the pass gate and VREG, so the loop through that
capacitor keeps its phase margin.

## Results

The figures below come from the clean-clone CI run of 2026-12-27 (`.ci/run`
with an empty HOME on tree 19f66a8, build folder
`build/signoff/ikaria/spec/BENCH/RUN`), with the bridge and limiter drawn and
extracted by Magic (capacitance only, each device's fingers merged by
layout/merge_fingers.py) and the other blocks as schematics with estimated
wire loads. The run column names the bench, corner and parameters of the
worst value. Rows marked (own) are the project's own, and the rows in bold
stay unmet or unmeasured and are listed in `signoff/pending`.

| row | limit | worst figure | run | from |
|---|---|---|---|---|
| main_typical | at most 50 mV | 0.389 mV | rf, tt, 0 dBm | extracted core |
| main_corners | at most 50 mV | 0.886 mV | rf, fast_hot, 0 dBm | extracted core |
| regulation | at most 50 mV | 1.70 mV (0.719 mV at +10 dBm, fast_hot) | rf, fast_hot, -6 dBm | extracted core |
| regulation_mismatch | at most 50 mV | 2.10 mV | rf, tt, -6 dBm, sample 1 of 8 | extracted core |
| clamp | at most 1.32 V | 1.261 V | rf, slow_cold, +10 dBm | extracted core |
| clamp_mismatch | at most 1.32 V | 1.262 V | rf, tt, +10 dBm, sample 8 of 8 | extracted core |
| limiter_phase_margin | at least 45 deg | 53.7 deg | limiter_loop, fast_hot, 10 uA | extracted limiter, broken at the shunt's gate |
| efficiency | at least 15 % | 24.5 % | efficiency, tt, -6 dBm | extracted core |
| efficiency_stretch | at least 20 % | 24.5 % | efficiency, tt, -6 dBm | extracted core |
| ldo_phase_margin | at least 45 deg | 62.0 deg (64.4 deg at tt, 67.9 deg at slow_cold) | ldo_loop, fast_hot, 0 uA | schematic, broken at the pass device's gate |
| reset_rise | 0.85 to 0.95 V | 0.900 to 0.901 V | por, all three corners | schematic |
| reset_hysteresis | at least 40 mV | 63.4 mV | por, fast_hot | schematic |
| reset_rise_mismatch | 0.85 to 0.95 V | 0.895 to 0.907 V, all 30 samples | por, tt, 30 samples | schematic |
| reset_hysteresis_mismatch | at least 40 mV | 62.9 mV, all 30 samples | por, tt, sample 12 | schematic |
| startup | at most 100 us | 8.78 us | startup, slow_cold | schematic |
| quiescent | at most 8 uA | 3.97 uA | iq, tt | schematic |
| readback | at most 20 mV | 1.49 mV | readback, tt, leg 4 | schematic |
| regulation_model | at most 50 mV | 0.609 mV | model, fast_hot | model fitted at the corner to the extracted bridge and limiter and the other blocks' schematics |
| model_agreement | at most 40 mV | 1.73 mV | model_agreement, fast_hot | model against the extracted core at -6, -1 and +4 dBm |
| logic_bench | 0 mismatches | 0 | logic | RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | logic | RTL in Icarus |
| flow_violations | 0 | 0 | flow | stock flow |
| flow_setup_slow, flow_setup_fast | at least 0 ns | 5.348 ns, 5.739 ns | flow | stock flow, 5% derate |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 4.338 ns, 4.136 ns | flow | stock flow, 5% derate |
| carrier_step (own) | at most 1.32 V | 1.315 V | rf_step, fast_hot | extracted core |
| carrier_step_rail (own) | at least 1.10 V | 1.260 V | rf_step, slow_cold | extracted core |
| cold_start_release (own) | at most 100 us | 16.7 us (7.31 us at tt, 4.80 us at fast_hot) | rf_start, slow_cold | extracted core |
| cold_start_regulation (own) | at most 50 mV | 1.97 mV (1.95 mV at tt, 1.68 mV at fast_hot) | rf_start, slow_cold | extracted core |
| power_step_up (own) | at most 50 mV | 15.2 mV | rf_power_step, slow_cold, +10 dBm | extracted core |
| power_step_up_clamp (own) | at most 1.32 V | 1.309 V | rf_power_step, slow_cold, +10 dBm | extracted core |
| power_step_down (own) | at most 50 mV | 19.3 mV | rf_power_step, slow_cold, -6 dBm | extracted core |
| power_step_down_clamp (own) | at most 1.32 V | 1.261 V | rf_power_step, slow_cold, -6 dBm | extracted core |
| limiter_phase_margin_between (own) | at least 45 deg | 50.5 deg | limiter_loop, fast_hot, 0.3 mA (3 mA: 64.5 deg, slow_cold) | extracted limiter, broken at the shunt's gate |
| limiter_ring (own) | at most 0.1 | 0.00031 | limiter_loop, tt, 1 mA | extracted limiter |
| clamp_ring (own) | at most 1 mV | 0.078 mV | rf, tt, +10 dBm | extracted core |
| **device_stress (own)** | at most 1.5 V | **2.148 V, unmet** (2.048 V at tt, 1.933 V at fast_hot) | rf, slow_cold, +10 dBm | extracted core |
| **port_limiting_tt (own)** | at most 1.764 V (the -6 dBm figure) | **2.048 V, unmet** | rf, tt, +10 dBm | extracted core |
| **port_limiting_slow_cold (own)** | at most 1.862 V (the -6 dBm figure) | **2.148 V, unmet** | rf, slow_cold, +10 dBm | extracted core |
| **port_limiting_fast_hot (own)** | at most 1.674 V (the -6 dBm figure) | **1.933 V, unmet** | rf, fast_hot, +10 dBm | extracted core |
| **carrier_step_vreg (own)** | at most 1.05 V | **not measured**: VREG still rises at the end of the 2 us run (0.657 to 0.903 V) | rf_step, every corner | extracted core |
| **cold_start_clamp (own)** | at most 1.32 V | **1.327 V, unmet** (1.319 V at tt and 1.301 V at fast_hot, met) | rf_start, slow_cold | extracted core |
| ldo_phase_margin_rail (own) | at least 45 deg | 62.0 deg (65.7 deg at slow_cold, 20 uA) | ldo_loop, fast_hot, 0 uA, 1.32 V rail | schematic, broken at the pass device's gate |
| sensitivity (stretch, gates nothing) | at most 50 mV | 266 mV, missed (95.4 mV at tt, 5.48 mV at fast_hot) | rf, slow_cold, -10 dBm | extracted core |

In that run every other row was met, all three planted faults of
signoff/ikaria.toml were caught (por hysteresis tap, test-mode leg codes,
LDO divider segment), and the run ended SIGNOFF OPEN, with only the six rows
above and the CI budget in signoff/pending. signoff/bridge.toml and
signoff/limiter.toml ended SIGNOFF PASS in the same run, the bridge's layout
fault caught. device_stress and cold_start_clamp hold three recorded attempts
each (doc/attempts/). The port_limiting rows share device_stress's attempts,
whose best met two of their three bounds and was stopped for its loop, so
they are not marked out of reach, and neither is carrier_step_vreg, which CI
does not measure.

On a +10 dBm arrival VREG rises under the LDO's loop and no longer follows
the rail: at the end of rf_step's 2 us it is 0.657 V at slow_cold, 0.786 V at
typical and 0.903 V at fast_hot, still rising. measure.rf_step gives VREG's
peak only where VREG has settled in the run's last microsecond, so CI does not
measure carrier_step_vreg. The same runs made 10, 16 and 24 us long outside
CI (with the lead's resistor on the gate's side) settled without overshoot at
0.9988 to 0.9993 V, against 1.05 V; runs that long in CI would add some 45 to
52 CPU-minutes (doc/attempts/carrier_step_vreg.md).

The five unmet rows come in two groups. Each port of the bridge peaks at the
rail plus the upper leg's drop, so the bridge devices see 1.67 to 1.86 V at
-6 dBm and 1.93 to 2.15 V at +10 dBm against the 1.5 V rating of the lv
devices. 1.5 V would need both legs under 0.25 V at their peaks, and the three
attempts at port-side limiting (doc/attempts/device_stress.md), the most it
could give being the -6 dBm figure, did not bring +10 dBm down to -6 dBm
(best, not built: 1.749 V against 1.705 V at typical with a loop close to
instability). On a -6 dBm start the rail overshoots at slow_cold when the
limiter's hold lets go (doc/attempts/cold_start_clamp.md).

The LDO's loop through its compensation capacitor passes a cascode of 6 to
9 uS, which left it 29.7 to 44 deg of phase margin. A Miller lead across the
pass device, 2 pF and 0.28 Mohm from the pass gate to VREG, gives 62.0 deg at
worst over both LDO rows. It slows the start: the reset releases at 4.8, 7.3
and 16.7 us at fast_hot, typical and slow_cold, and rf_start runs 9, 16 and
26 us there so that VREG has settled in its last microsecond. Through the
carrier steps VREG now moves by up to 19.3 mV, against 9.75 mV without the
lead (doc/failures.md). At slow_cold with no load and a 1.32 V rail the loop
gain broken at the pass gate has a pair of right-half-plane poles near 1 kHz,
so ldo_loop prints a gain margin of -43 dB there; the closed loop is stable
(doc/crossings.md).

The drawn blocks have their own configurations, signoff/bridge.toml and
signoff/limiter.toml, each with DRC, LVS, extraction, one row on the block
alone and our own check of two kit rules (layout/rules.py): the bridge
rectifies 0.799 V at slow_cold into 5 kohm from a 2.0 V drive (row rectified,
at least 0.78 V), and the limiter sinks 1 mA at 1.259 to 1.260 V (row
clamp_1ma). The drawn bridge is 310.7 x 457.1 um and loads each port with 50
fF of wiring; the drawn limiter covers 9,533 um2. `signoff run --release`
ended SIGNOFF PASS on the bridge (2026-12-25, tree 0635ba5, whose drawn bridge
and schematic are today's) and on the limiter (2026-12-26, tree cedc3fb, in
the CI run's clean clone).

`signoff run --release signoff/ikaria.toml` was last run on 2026-12-25 (tree
c45a8b6), when the port_limiting rows were still marked out of reach, and
ended SIGNOFF OPEN, not signed off. It was not run again. Those rows are now
unmet without such a mark, so they stop a release of the whole circuit until
they are met or hold attempts that show them out of reach.

Other figures: efficiency read 24.567% at the bench's 50 ps step and 24.515%
at 25 ps (the CI run's efficiency deck run again by ngspice with the step
halved, tree e969835). The datasheet's curves from -10 to +10 dBm, with the
model's, are in doc/datasheet.md; in its run of 2026-12-25 efficiency peaked
at 24.6% near -6 dBm and was already 16.6% at -10 dBm. The crossings of the
ranges are in doc/crossings.md.

## Set-up and use

The project needs `signoff`, the sign-off tool installed on this machine,
with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`. The measurement scripts
need numpy and scipy, and the tests pytest; both commands below install them
from PyPI first.

    make demo    # the whole circuit at typical, 0 dBm: prints its figures and where its waveforms are
    make test    # unit tests of the measurements, then signoff run on every configuration

Both work from a fresh clone with an empty HOME; the demo takes about a
minute and a half. `.ci/run` installs any missing Debian tool it uses, sets an
empty HOME and calls `make test`, which first writes the drawn blocks' GDS to
build/layout (`make layout`, KLayout with the kit's PCells; the GDS is never
committed) and their extracted netlists to build/merged (`make extract`:
Magic's extraction through `signoff extract`, with each device's fingers
merged by layout/merge_fingers.py). `make crossings` runs each block's
shortest bench, and the whole circuit at -6 dBm, at the crossings of the
ranges, outside CI (doc/crossings.md). `make datasheet` runs the datasheet's
sweeps outside CI and draws the plots in doc/plots (doc/datasheet.md); its
run of 2026-12-25 took 74 minutes on two cores.

## CI time

`.ci/run` on a clean clone with an empty HOME (`time bash .ci/run`, tree
3eb3ea1, 2026-12-27, 8 cores and no other work on the machine) passed in 45
min 7 s of wall time and 222.6 CPU-minutes (user 221.0 plus sys 1.6): unit
tests 399 passed, then signoff/bridge.toml SIGNOFF PASS, signoff/ikaria.toml
SIGNOFF OPEN and signoff/limiter.toml SIGNOFF PASS, with each row's worst
figure as in the results table. That misses the hard bound of 160 CPU-minutes
by 62.6, and the aims of 100 CPU-minutes and 20 minutes too; all three stand
in signoff/pending (ci_cpu_minutes). On a machine with 2 cores the same run
would take close to two hours, at the limit of CI's 120 minutes. The run of
tree 19f66a8 earlier that day, with the same circuits and benches, took 47 min
7 s and 230.8 CPU-minutes. The LDO's Miller lead made rf_start 12.5 us longer
(9, 16 and 26 us against 7.5, 14 and 17 us), about 14 CPU-minutes at the speed
of that run; the rest of the rise since tree 7979c65 (206.3 CPU-minutes on the
same day, 151.4 on tree 5033b6d the day before with the benches of 7979c65) is
the machine's speed: in the run of 19f66a8 the rf runs took 78 CPU-seconds a
simulated microsecond, against 70 to 80 near -6 dBm in the run of 7979c65 and
49 to 57 before. An earlier clean-clone run of the lead (tree db08119) took 53
min 25 s and 256.9 CPU-minutes and failed on one mismatch sample of the
reset's ramp (doc/failures.md). doc/ci_budget.md gives what was measured to
get here and the price of the reader-field runs.

Each bench of signoff/ikaria.toml in the run of tree 19f66a8, from the times
of its run folders. Every ngspice run is one thread and no more runs than
cores ran at once, so a run's wall time is close to its CPU time.

| bench | runs | CPU-minutes | longest run (wall) | carrier simulated | CPU-seconds a simulated microsecond |
|---|---|---|---|---|---|
| rf | 28 | 75.6 | 3.6 min (slow_cold, -6 dBm) | 58.1 us (2.5 us near -6 dBm, 1.8 us elsewhere) | 78 |
| rf_start | 3 | 58.4 | 29.8 min (slow_cold) | 51 us (9, 16 and 26 us) | 69 |
| rf_power_step | 4 | 29.0 | 9.3 min (tt, down to -6 dBm) | 24 us (4 us up, 8 us down) | 73 |
| model_agreement | 3 | 23.5 | 8.0 min (slow_cold) | 18.3 us, with the model's block runs and fit | 77 at most |
| por | 33 | 16.5 | 0.6 min | 1.1 ms of pad ramp at a 100 ns step | |
| rf_step | 3 | 7.5 | 2.6 min (slow_cold) | 6 us | 75 |
| efficiency | 1 | 4.1 | 4.1 min | 3 us | 82 |
| model | 3 | 1.3 | 0.5 min (slow_cold) | block runs, fit and model runs | |
| flow | 1 | 0.9 | 0.9 min | | |
| limiter_loop, ldo_loop, readback, startup, iq, logic | 59 | 3.4 | 0.2 min | 3.3 us of current-fed rail in each of the 3 ringing runs | |
| all benches | 138 | 220.3 | | | |

The rest (signoff/bridge.toml and signoff/limiter.toml, the unit tests, the
builds, DRC, LVS, extraction and the planted faults) took the remaining
10.5 CPU-minutes. The runs near -6 dBm are the longest of the rf bench,
because the limiter settles slowly there (doc/failures.md).

## Layout of the project

| folder | holds |
|---|---|
| circuit/ | one block a file: bridge, limiter, ldo, por, amux, bias, and the top level ikaria.spice |
| rtl/ | testmode.sv, the test-mode decode, and netlist.py, which synthesises it with Yosys into the kit's cells and writes the SPICE netlist that every deck simulates (build/logic/testmode.spice, `make logic`) |
| model/ | ikaria.va, the Verilog-A model of the front end (legs by their I-V law, ports and store by their capacitance, the limiter by its clamp law, the LDO by its set point and dropout), fit.py, which fits its parameters to block runs with numpy and scipy, and bench.py, the command of the model benches; bench/model/ holds the block decks |
| flow/ | the kit's stock OpenROAD flow on the decode (run.py, config.mk, testmode.sdc with a virtual clock and a 5% derate); the flow's `make lvs` fails as installed and is left out |
| layout/ | bridge.py and limiter.py, which place the kit's PCells and draw the wiring of the two drawn blocks, rules.py, our own check of the kit's LU.b and wide-metal spacing rules, and merge_fingers.py, which merges the parallel fingers of Magic's extraction into one device each for the simulations |
| bench/ | plain ngspice decks, one for each bench; loop.py, the command bench that breaks the limiter's loop at its shunt's gate inside the drawn block (limiter_loop), and spice.py, which runs the decks of the command benches; bench/fixture/ holds the antenna source and L-match, the settled start of the RF benches, and the tester's inputs, drivers and tag loads |
| measure/ | the post scripts that read each deck's waveforms and print its figures |
| tests/ | tests of the measurements on waveforms with known answers; tests/logic/ holds the self-checking logic bench and the reset run; tests/faults/ holds the planted faults |
| signoff/ | ikaria.toml (cells, benches, own rows, faults), the locked ikaria.limits.toml, bridge.toml and limiter.toml (the drawn blocks alone), and pending, the list of what is not met or not built |
| crossings/ | ikaria.toml, the whole configuration with the four crossing corners added, for `make crossings` |
| doc/ | datasheet.md, design_review.rst (faults found in the plan and the landed tree, and what covers them), failures.md (design failures, cause and fix), crossings.md (the crossings run), ci_budget.md (what CI's CPU time goes into, the candidates measured, and the price of new runs), attempts/ (the analysis and attempt records of the unmet rows) |
