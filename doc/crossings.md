# Crossings of the ranges

Each block's shortest bench, and the whole circuit on the carrier at -6 dBm,
was run once, outside CI, at the crossings of the specification's ranges that
the three signoff corners do not reach. The corners are defined in
crossings/ikaria.toml, which includes the whole configuration and adds these
four:

| corner | devices | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -40 C | wcs |
| fast_hot_low | ff | 1.10 V | 85 C | bcs |
| slow_passives_fast | ss | 1.10 V | -40 C | bcs |
| fast_passives_slow | ff | 1.32 V | 85 C | wcs |

`make crossings` runs them (`signoff sim crossings/ikaria.toml BENCH --corner
...`, and rf with `--at pin_dbm=-6`) into build/crossings/BENCH. The figures
below are from one such run on 2026-12-26 on tree 5ab4c9b, on the drawn and
extracted bridge and limiter (fingers merged) and the schematics of the other
blocks. The RF benches pick their start by the corner's temperature, so rf
at slow_cold_high and fast_hot_low starts as at slow_cold and fast_hot.

| bench (block) | figure | limit | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|
| startup (bias, reset) | release_us | at most 100 | 0.07 | 0 | 0.87 | 0 |
| por (reset) | rise_v | 0.85 to 0.95 | 0.901 | 0.900 | 0.901 | 0.901 |
| por (reset) | hysteresis_mv | at least 40 | 66.0 | 63.4 | 65.5 | 63.3 |
| iq (whole, DC force) | iq_ua | at most 8 at typical | 2.77 | 6.44 | 3.70 | 5.43 |
| readback (amux), worst leg | error_mv | at most 20 | 0.16 | 1.42 | 0.39 | 1.44 |
| limiter_loop, worst of 10 uA, 1 mA, 8 mA | phase_margin_deg | at least 45 | 69.1 | 54.4 | 66.5 | 56.2 |
| ldo_loop, worst of 0, 10, 20 uA | phase_margin_deg | at least 45 | 81.7 | 77.4 | 81.9 | 77.0 |
| ldo_loop | vreg_v | 0.985 to 1.015 | 0.9995 to 1.0000 | 0.9973 to 1.0002 | 0.9994 to 0.9999 | 0.9983 to 1.0003 |
| rf_step (bridge, limiter) | vrect_max_v | at most 1.32 | 1.258 | 1.311 | 1.261 | 1.278 |
| rf_step (bridge, limiter) | vrect_final_v | at least 1.10 | 1.257 | 1.258 | 1.259 | 1.246 |
| rf_step (LDO) | vreg_max_v | at most 1.05 (own row, unmet) | 1.151 | 1.055 | 1.206 | 1.000 |
| rf, -6 dBm (whole circuit) | vreg_error_mv | at most 50 | 0.44 | 1.14 | 0.41 | 1.33 |
| rf, -6 dBm | vrect_max_v | at most 1.32 | 1.258 | 1.261 | 1.257 | 1.262 |
| rf, -6 dBm | stress_v | at most 1.5 (own row, unmet) | 1.863 | 1.674 | 1.862 | 1.675 |
| rf, -6 dBm | store_current_ua (settled check) | within 0.2 | -0.07 | -0.04 | -0.05 | -0.11 |

No block stopped working at a crossing, and every row that is met at the
signoff corners is met at the crossings too. The quiescent row holds at
typical only; at fast_hot_low the pad draws 6.44 uA, inside the 8 uA that the
row allows there too. The carrier step at fast_hot_low peaks at 1.311 V,
9 mV under the clamp limit, the least margin of any corner. The rows that are
unmet at the signoff corners are unmet here as well: at the two slow corners
VREG ends the 2 us carrier step at 1.15 V (slow_cold_high) and 1.18 V
(slow_passives_fast), because VREG follows the rail up before the LDO's
amplifier is biased (carrier_step_vreg, doc/attempts/carrier_step_vreg.md),
and the bridge devices see 1.67 to 1.86 V at -6 dBm (device_stress,
doc/attempts/device_stress.md).

`make crossings` exits non-zero, because `signoff sim` judges every row whose
figure a bench prints against each run: the -6 dBm rf runs against
device_stress and the port_limiting rows, which are set at +10 dBm, and
rf_step against carrier_step_vreg. Every run printed its figures.
