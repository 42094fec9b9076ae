# Crossings of the ranges

Each block's shortest bench was run once, outside CI, at the crossings of the
specification's ranges that the three signoff corners do not reach. The
corners are defined in crossings/ikaria.toml, which includes the whole
configuration and adds these four:

| corner | devices | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | -40 C | wcs |
| fast_hot_low | ff | 1.10 V | 85 C | bcs |
| slow_passives_fast | ss | 1.10 V | -40 C | bcs |
| fast_passives_slow | ff | 1.32 V | 85 C | wcs |

`make crossings` runs them (`signoff sim crossings/ikaria.toml BENCH --corner
...`) into build/crossings/BENCH. The figures below are from one such run on
2026-12-25, made with the equivalent `signoff sim` calls in two streams, on the
drawn and extracted bridge and limiter and the schematics of the other
blocks.

| bench (block) | figure | limit | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|---|
| startup (bias, reset) | release_us | at most 100 | 0.68 | 0 | 2.53 | 0 |
| por (reset) | rise_v | 0.85 to 0.95 | 0.902 | 0.901 | 0.902 | 0.901 |
| por (reset) | hysteresis_mv | at least 40 | 66.5 | 64.1 | 66.0 | 64.4 |
| iq (whole, DC force) | iq_ua | at most 8 at typical | 2.77 | 6.43 | 3.70 | 5.42 |
| readback (amux), worst leg | error_mv | at most 20 | 0.16 | 1.42 | 0.39 | 1.44 |
| limiter_loop, worst of 10 uA, 1 mA, 8 mA | phase_margin_deg | at least 45 | 69.1 | 54.4 | 66.5 | 56.2 |
| ldo_loop, worst of 0, 10, 20 uA | phase_margin_deg | at least 45 | 81.8 | 77.5 | 81.9 | 77.0 |
| ldo_loop | vreg_v | 0.985 to 1.015 | 0.9995 to 1.0000 | 0.9973 to 1.0002 | 0.9994 to 0.9999 | 0.9983 to 1.0003 |
| rf_step (bridge, limiter) | vrect_max_v | at most 1.32 | 1.258 | 1.311 | 1.261 | 1.278 |
| rf_step (bridge, limiter) | vrect_final_v | at least 1.10 | 1.257 | 1.258 | 1.259 | 1.246 |

No block stopped working and no row was missed at a crossing. The quiescent
row holds at typical only; at fast_hot_low the pad draws 6.43 uA, inside the
8 uA that the row allows there too. Two figures are worth a note. The
carrier step at fast_hot_low peaks at 1.311 V, 9 mV under the clamp limit,
the least margin of any corner. And at the two slow corners VREG ends the
2 us carrier step at 1.15 V (slow_cold_high) and 1.18 V (slow_passives_fast),
because VREG follows the rail up before the LDO's amplifier is biased; the
reset is still asserted at slow_cold_high then. That start-up overshoot is
held by the own row carrier_step_vreg, which stays unmet and out of reach
after three recorded attempts (doc/attempts/carrier_step_vreg.md).
