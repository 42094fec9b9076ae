# Crossings of the ranges

Each block's shortest bench, and the whole circuit on the carrier at -6 dBm,
was run once, outside CI, at the crossings of the specification's ranges that
the three signoff corners do not reach. The whole circuit also ran at +10 dBm,
and the limiter's loop bench at every shunt current, at the two fast crossings
where the limiter once held a limit cycle on the carrier. The corners are
defined in crossings/ikaria.toml, which includes the whole configuration and
adds these five:

| corner | devices | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -40 C | wcs |
| fast_hot_low | ff | 1.10 V | 85 C | bcs |
| slow_passives_fast | ss | 1.10 V | -40 C | bcs |
| fast_passives_slow | ff | 1.32 V | 85 C | wcs |
| fast_cold | ff | 1.32 V | -40 C | bcs |

`make crossings` runs them (`signoff sim crossings/ikaria.toml BENCH --corner
...`, rf with `--at pin_dbm=-6` and, at fast_cold and fast_passives_slow,
`--at pin_dbm=10`) into build/crossings/BENCH. The figures below are from one
such run on 2026-12-26 on the tree that limits the replica's share of the
limiter's tail to 4 to 10 uA (doc/failures.md), on the drawn and extracted
bridge and limiter (fingers merged) and the schematics of the other blocks.
The RF benches pick their start by the corner's temperature, so rf at
slow_cold_high and fast_hot_low starts as at slow_cold and fast_hot. fast_cold
pairs a fast process with -40 C, so it runs rf only at +10 dBm, whose start
is the same at every temperature (tests/test_start_table.py).

| bench (block) | figure | limit | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow | fast_cold |
|---|---|---|---|---|---|---|---|
| startup (bias, reset) | release_us | at most 100 | 0.07 | 0 | 0.87 | 0 | not run |
| por (reset) | rise_v | 0.85 to 0.95 | 0.901 | 0.900 | 0.901 | 0.901 | not run |
| por (reset) | hysteresis_mv | at least 40 | 66.0 | 63.4 | 65.5 | 63.3 | not run |
| iq (whole, DC force) | iq_ua | at most 8 at typical | 2.77 | 6.44 | 3.70 | 5.43 | not run |
| readback (amux), worst leg | error_mv | at most 20 | 0.16 | 1.42 | 0.39 | 1.44 | not run |
| limiter_loop, worst of 10 uA, 1 mA, 8 mA | phase_margin_deg | at least 45 | 57.6 | 53.7 | 58.6 | 55.4 | 54.4 |
| limiter_loop, worst of 0.3 mA and 3 mA | phase_margin_deg | at least 45 (own row) | 57.9 | 50.5 | 60.2 | 47.9 | 54.4 |
| limiter_loop, 1 mA | ring_ratio | at most 0.1 (own row) | 0.00016 | 0.00003 | 0.00003 | 0.00029 | 0.00026 |
| ldo_loop, worst of 0, 10, 20 uA | phase_margin_deg | at least 45 (unmet) | 29.7 | 46.6 | 32.3 | 36.2 | 28.8 |
| rf_step (bridge, limiter) | vrect_max_v | at most 1.32 | 1.260 | 1.313 | 1.265 | 1.261 | not run |
| rf_step (bridge, limiter) | vrect_final_v | at least 1.10 | 1.260 | 1.260 | 1.262 | 1.261 | not run |
| rf_step (LDO) | vreg_max_v | at most 1.05 (own row, unmet) | 1.162 | 1.065 | 1.209 | 1.024 | not run |
| rf, -6 dBm (whole circuit) | vreg_error_mv | at most 50 | 0.43 | 1.14 | 0.40 | 1.33 | not run |
| rf, -6 dBm | vrect_max_v | at most 1.32 | 1.258 | 1.261 | 1.257 | 1.262 | not run |
| rf, -6 dBm | stress_v | at most 1.5 (own row, unmet) | 1.863 | 1.674 | 1.862 | 1.675 | not run |
| rf, -6 dBm | store_current_ua (settled check) | within 0.2 | -0.07 | -0.04 | -0.04 | -0.11 | not run |
| rf, +10 dBm | vreg_error_mv | at most 50 | not run | not run | not run | 1.14 | 0.69 |
| rf, +10 dBm | vrect_max_v | at most 1.32 | not run | not run | not run | 1.261 | 1.259 |
| rf, +10 dBm | rail_swing_mv | at most 1 (own row) | not run | not run | not run | 0.027 | 0.016 |
| rf, +10 dBm | store_current_ua (settled check) | within 0.2 | not run | not run | not run | +0.08 | +0.01 |

No block stopped working at a crossing, and every row that is met at the
signoff corners is met at the crossings too. The least limiter margin is
47.9 deg at 0.3 mA at fast_passives_slow. The quiescent row holds at typical
only; at fast_hot_low the pad draws 6.44 uA, inside the 8 uA that the row
allows there too. The carrier step at fast_hot_low peaks at 1.313 V, 7 mV
under the clamp limit, the least margin of any corner. The rows that are
unmet at the signoff corners are unmet here as well: at the two slow corners
VREG ends the 2 us carrier step at 1.16 V (slow_cold_high) and 1.18 V
(slow_passives_fast), because VREG follows the rail up before the LDO's
amplifier is biased (carrier_step_vreg, doc/attempts/carrier_step_vreg.md),
and the bridge devices see 1.67 to 1.86 V at -6 dBm (device_stress,
doc/attempts/device_stress.md).

The ldo_loop row is from a later run of ldo_loop alone (signoff sim of
2026-12-26, same LDO), after the bench moved its break to the pass device's
gate, and it stays unmet at every crossing but fast_hot_low, as at the signoff
corners (doc/attempts/ldo_phase_margin.md). That run also covered the own
row's rails of 1.10 and 1.32 V: 28.8 deg at fast_cold with 20 uA, and at
fast_cold with a 1.10 V rail and no load ngspice found no operating point
(gmin stepping, source stepping and its transient fallback all failed), so
that case has no figure.

With the replica's share unlimited (the tree before, same benches), the +10 dBm
runs at fast_passives_slow and fast_cold did not settle: the rail, averaged
over each carrier period, held a 20 MHz limit cycle of 40 mV half
peak-to-peak at fast_passives_slow, and at fast_cold a ring that grew from
0.05 to 7.7 mV over the last 0.5 us.

`make crossings` exits non-zero, because `signoff sim` judges every row whose
figure a bench prints against each run: the rf runs at either level against
device_stress and the port_limiting rows, which are set at +10 dBm and unmet
there, rf_step against carrier_step_vreg, and ldo_loop against both LDO rows. Every run printed its figures.
