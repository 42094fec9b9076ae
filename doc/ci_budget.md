# CI budget

Nearly all of CI's CPU time goes into ngspice transient runs of the whole
circuit on the 915 MHz carrier. Such a run takes a 50 ps step, about 22 points
a carrier period, and each point costs 3.45 Newton iterations over 157 PSP
transistors (117 in the analog blocks, 40 in the decode's standard cells). A
perf profile of the rf deck at typical, -6 dBm, put 60% of the time in the PSP
model's evaluation and another 18% in the maths library that it calls, so the
cost of a run is close to proportional to the carrier time it simulates. On
this machine that was 42 to 48 CPU-seconds a simulated microsecond in the
clean-clone CI run of tree 5ab4c9b and 50 to 57 in the run of tree 27307f8
after a restart of the machine, with the same benches and circuit. The
machine's speed alone thus moves the total by a fifth, from 128.3 to
156.0 CPU-minutes. The run of tree cedc3fb, whose limiter_loop breaks the
loop by double injection at five shunt currents and runs the ringing
transient at 1 mA (0.8 CPU-minutes for its 15 runs), took 146.7 CPU-minutes
at 49 to 57 CPU-seconds a simulated microsecond (README).

## Candidates

Each candidate was measured before it was kept. The runs are `signoff sim`
runs or ngspice runs of a deck that signoff had written, on 2026-12-26 and 27.

| candidate | run | before | after | kept |
|---|---|---|---|---|
| Magic's fingers merged into one device with m (layout/merge_fingers.py) | rf, tt, -6 dBm, 2.5 us | 177 CPU-s | 110 CPU-s, every figure equal to 5 digits | yes |
| maximum step 100 ps | rf, tt, -6 dBm | 50 ps | stopped at 0.25 us, "timestep too small" on la | no |
| maximum step 75 ps | rf at 8 points, 1.8 us | 50 ps | two thirds of the time; stress_v moved by -0.8 to +3.2%, fast_hot at +10 dBm no longer settled | no |
| maximum step 75 ps | rf_start, fast_hot, 10 us | 50 ps | 313 against about 450 CPU-s; clamp -0.6 mV, stress_v -0.6%, release +1% | no, to keep every RF bench on one step |
| looser Newton tolerances (vntol 100 uV, abstol 1 nA; reltol 3e-3) | rf, tt, -6 dBm, 0.2 us | 13,827 iterations, 7.9 s | 12,610 iterations, 7.5 s; reltol moved nothing | no |
| rf runs of 1.5 us, 0.6 us pre-settle, last 0.5 us measured | rf, 12 nominal points | 2.5 us, last 1 us | 0.6 times the CPU; -6 dBm at fast_hot, 0 and +10 dBm at slow_cold and 4 of 8 samples at -6 dBm not settled | no |
| rf runs of 2.5 us from -8 to -4 dBm and 1.8 us elsewhere, last 0.5 us measured | rf, every CI run | 2.5 us, last 1 us | 0.84 times the carrier time, every run settled (worst 0.15 uA against 0.2 uA) | yes |
| start rows for -1 and 0 dBm from the drift of 1.8 us runs | rf, three corners | -1 dBm not settled (+0.30 uA) | +0.09 uA at worst | yes |
| rf_power_step of 5 us | rf_power_step, tt and slow_cold | 8 us | steps up settled, steps down not (+1.41 uA at slow_cold) | up 4 us, down 8 us |
| rf_start of 10 us | rf_start at three corners | 16 us | fast_hot settled; typical (+1.16 uA) and slow_cold (-9.8 uA) not, because VREG recovers for several microseconds after the release | no |
| rf_start as long as each corner needs, picked by the temperature in the deck | rf_start at three corners | 16 us | 7.5 us at fast_hot (0.04 uA of VREG capacitor current), 14 us at typical (0.04 uA), 17 us at slow_cold (0.18 uA at 16 us, 0.09 uA at 17 us) | yes |
| rf_start as long as each corner needs with the LDO's Miller lead, whose start is slower | rf_start at three corners, runs of 16, 20 and 32 us cut afterwards | 7.5, 14 and 17 us | 9 us at fast_hot (0.05 uA of VREG capacitor current), 16 us at typical (0.07 uA), 26 us at slow_cold (0.08 uA); 12.5 us more carrier | yes |
| rf_step run until VREG settles, so that it shows VREG's peak | rf_step at three corners, runs of 10, 16 and 24 us cut afterwards | 2 us | 9, 14 and 22 us (0.05, 0.06 and 0.08 uA); 39 us more carrier, 45 to 52 CPU-minutes | no: CI is over its bound, and carrier_step_vreg stays unmeasured in CI |
| efficiency of 3 us | efficiency, tt, -6 dBm | 4 us | 24.567% against 24.58%, settled (0.20 uA against 1.1 uA) | yes |
| por at a 500 ns step | por, tt and 30 samples | 100 ns, 18 s a run | 7 s a run, thresholds moved by 0.06 mV, but sample 22 stopped with "timestep too small" | no |

The slow part of every RF run is near -6 dBm. There the limiter's speed-up
pair idles at a few nA, and its summing node settles with a time constant
near 1 us from where the operating point left it (doc/failures.md). The
pre-settle, which cancels most of the store, does not speed that node up, so
the runs near -6 dBm and the step down to -6 dBm stay long.

The extracted netlists shrink as follows: the bridge from 88 transistors
(8 of them dummies) to 6, and the limiter from 50 to 31, which is its
schematic's count. Magic extracts with capacitance only, so the fingers of one
device share their four nets exactly, and the kit's mismatch draws each
device's offset with a sigma scaled by 1/sqrt(m w l), the same for one merged
device as for the schematic's multi-finger one.

## Price of the reader-field runs

The runs that the reader-field work adds were priced here at 46 CPU-seconds a
simulated microsecond of carrier, the mean of the rf runs in the clean-clone
CI run of tree 5ab4c9b, before any of them is built. At the 57 of the later
run of tree 27307f8 each figure in the last column is 1.24 times as large.

| run | corners and levels | carrier simulated | CPU-minutes |
|---|---|---|---|
| rf_dip: settled lead-in of 1.8 us, 0.2 us fall, 3.3 us low at 90% depth, 0.2 us rise, 2 us to settle, 0.5 us measured | 0 and +10 dBm at three corners, 6 runs | 8 us a run, 48 us | 37 |
| rf_step with 8 mismatch samples at fast_hot | +10 dBm | 2 us a run, 16 us | 12 |
| rf_ride_through: lead-in of 2.5 us at -6 dBm, 13.125 us with no carrier, 4 us of recovery | three corners | 6.5 us at a 50 ps step a run if the step may grow while the carrier is off, 20 us | 15 |
| rf_start on a store of about 700 pF, release near 20 us at slow_cold | three corners | about 12, 24 and 31 us, 29 us more than today | 22 |
| device_stress_low and device_soa | -6 and +10 dBm | none: rf, rf_step, rf_power_step, rf_start and rf_dip print the figures | 0 |

That is about 86 CPU-minutes on top of the 128 of tree 5ab4c9b, or about
107 on top of the 156 of tree 27307f8 or 147 of tree cedc3fb, more than the
hard bound of 160 allows either way. Two places can give the room. The dip can follow the rf
bench's measuring window in the same run, so that the rf runs at 0 and
+10 dBm at each corner serve the dip rows too and their six lead-ins of
1.8 us (about 8 CPU-minutes) are not paid twice. And a limiter whose summing
node settles faster near -6 dBm would shorten the eleven rf runs there, the
three model_agreement runs at -6 dBm, the two steps down and the
ride-through's lead-in, some 20 us of carrier (about 15 CPU-minutes).
