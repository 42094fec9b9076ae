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
such run on 2026-12-27 on tree 6af78da, whose LDO has the Miller lead across
its pass device (doc/failures.md), on the drawn and extracted bridge and
limiter (fingers merged) and the schematics of the other blocks.
The RF benches pick their start by the corner's temperature, so rf at
slow_cold_high and fast_hot_low starts as at slow_cold and fast_hot. fast_cold
pairs a fast process with -40 C, so it runs rf only at +10 dBm, whose start
is the same at every temperature (tests/test_start_table.py).

| bench (block) | figure | limit | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow | fast_cold |
|---|---|---|---|---|---|---|---|
| startup (bias, reset) | release_us | at most 100 | 1.93 | 0 | 4.59 | 0 | not run |
| por (reset) | rise_v | 0.85 to 0.95 | 0.901 | 0.900 | 0.901 | 0.901 | not run |
| por (reset) | hysteresis_mv | at least 40 | 66.0 | 63.4 | 65.5 | 63.3 | not run |
| iq (whole, DC force) | iq_ua | at most 8 at typical | 2.77 | 6.44 | 3.70 | 5.43 | not run |
| readback (amux), worst leg | error_mv | at most 20 | 0.16 (legs 2 to 4; leg 1 stopped, below) | 1.42 | 0.39 | 1.44 | not run |
| limiter_loop, worst of 10 uA, 1 mA, 8 mA | phase_margin_deg | at least 45 | 57.6 | 53.7 | 58.6 | 55.4 | 54.4 |
| limiter_loop, worst of 0.3 mA and 3 mA | phase_margin_deg | at least 45 (own row) | 57.9 | 50.5 | 60.2 | 47.9 | 54.4 |
| limiter_loop, 1 mA | ring_ratio | at most 0.1 (own row) | 0.00016 | 0.00003 | 0.00003 | 0.00029 | 0.00026 |
| ldo_loop, worst of 0, 10, 20 uA and rails of 1.10 and 1.32 V | phase_margin_deg | at least 45 | 65.7 | 62.0 | 65.7 | 63.2 | 68.7 |
| rf_step (bridge, limiter) | vrect_max_v | at most 1.32 | 1.260 | 1.315 | 1.267 | 1.261 | not run |
| rf_step (bridge, limiter) | vrect_final_v | at least 1.10 | 1.260 | 1.260 | 1.261 | 1.260 | not run |
| rf_step (LDO) | VREG at the end of the 2 us run (no peak given, own row carrier_step_vreg) | | 0.659 | 0.907 | 0.663 | 0.892 | not run |
| rf, -6 dBm (whole circuit) | vreg_error_mv | at most 50 | 0.46 | 1.71 | 0.52 | 1.70 | not run |
| rf, -6 dBm | vrect_max_v | at most 1.32 | 1.258 | 1.261 | 1.257 | 1.262 | not run |
| rf, -6 dBm | stress_v | at most 1.5 (own row, unmet) | 1.863 | 1.674 | 1.862 | 1.675 | not run |
| rf, -6 dBm | store_current_ua (settled check) | within 0.2 | -0.08 | -0.03 | -0.06 | -0.12 | not run |
| rf, +10 dBm | vreg_error_mv | at most 50 | not run | not run | not run | 1.04 | 0.59 |
| rf, +10 dBm | vrect_max_v | at most 1.32 | not run | not run | not run | 1.261 | 1.259 |
| rf, +10 dBm | rail_swing_mv | at most 1 (own row) | not run | not run | not run | 0.026 | 0.013 |
| rf, +10 dBm | store_current_ua (settled check) | within 0.2 | not run | not run | not run | +0.08 | +0.01 |

No block stopped working at a crossing, and every row that is met at the
signoff corners is met at the crossings too. One run did not finish: readback
at slow_cold_high, leg 1, stopped with "timestep too small" on node rfb at
8.4 us, during the pad's ramp. The same deck with its largest step at 50 ns
instead of 100 ns ran through and read 0.16 mV (ngspice on the deck that
signoff wrote). The least limiter margin is 47.9 deg at 0.3 mA at
fast_passives_slow. The quiescent row holds at typical only; at fast_hot_low
the pad draws 6.44 uA, inside the 8 uA that the row allows there too. The
carrier step at fast_hot_low peaks at 1.315 V, 5 mV under the clamp limit,
the least margin of any corner. The LDO keeps at least 62.0 deg (fast_hot_low,
no load, 1.32 V rail). The rows that are unmet at the signoff corners are
unmet here as well: the bridge devices see 1.67 to 1.86 V at -6 dBm
(device_stress, doc/attempts/device_stress.md). On the 2 us carrier step VREG
ends at 0.66 to 0.91 V, still rising under the LDO's loop, so rf_step gives no
VREG peak here either (carrier_step_vreg, doc/attempts/carrier_step_vreg.md).

At slow_cold_high and slow_passives_fast with no load and a 1.32 V rail, as
at slow_cold in CI, the LDO's loop gain broken at the pass gate has a pair of
poles in the right half plane near 1 kHz: with the pass gate held, the
amplifier drives VREG through the Miller lead in a loop of its own, which is
unstable when opened. Its phase passes +180 deg at 6 to 9 kHz with 43 to 61 dB
of gain, where ldo_loop prints a gain margin of -43 to -61 dB. The closed loop
is stable: the gain's two counter-clockwise turns round -1 match the two
poles, and at slow_cold with a 1.32 V rail and no load a load step of 1 uA and
one of 20 uA, both ways, settled without ringing (ngspice on a transient copy
of the ldo_loop deck, tree 6af78da; VREG moved by at most 4.6 and 29.5 mV).

The ldo_loop row is from a later run of ldo_loop alone (signoff sim of
2026-12-27 on tree 19f66a8, at all five crossings). That tree's lead has its
capacitor on the pass gate's side and its resistor on VREG's; tree 6af78da,
which ran the other rows, has the same two elements the other way round. At
fast_cold with a 1.10 V rail and no load, where ngspice found no operating
point for the LDO before the lead, it found one and the margin is 68.7 deg.

With the replica's share unlimited (the tree before, same benches), the +10 dBm
runs at fast_passives_slow and fast_cold did not settle: the rail, averaged
over each carrier period, held a 20 MHz limit cycle of 40 mV half
peak-to-peak at fast_passives_slow, and at fast_cold a ring that grew from
0.05 to 7.7 mV over the last 0.5 us.

`make crossings` exits non-zero, because `signoff sim` judges every row whose
figure a bench prints against each run: the rf runs at either level against
device_stress and the port_limiting rows, which are set at +10 dBm and unmet
there, rf_step against carrier_step_vreg, to which it gives no value, and
readback against its row, for the leg that stopped. Every other run printed
its figures.
