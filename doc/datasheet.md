# ikaria datasheet

ikaria turns the 915 MHz carrier of a UHF RFID reader into the 1.0 V supply
of a passive tag. The antenna drives the two RF ports through an off-chip
L-match. A Darlington-pair bridge rectifies the carrier into VRECT on a
200 pF store. In each lower leg two matched NMOS sit in cascade, so their
gate-source capacitances appear in series across the ports and each sees about
half the swing. The upper legs are diode-connected PMOS. A shunt limiter
clamps VRECT near 1.26 V, an LDO regulates it to VREG = 1.0 V on 100 pF, and
a power-on reset holds rst_n low until VREG is up. A wafer-sort tester can
drive the chip without RF through three test pins, a force pad on VRECT and an
analog test mux.

On an empty store the bias starts on the carrier's rise through a small
capacitor from the rail, and a hold keeps the shunt gate at vss until the rail
passes about 0.97 V, so the limiter cannot load the store while it charges.
The limiter's amplifier speeds up once the shunt conducts, by a few
microamperes of tail current from a replica of the shunt, and on a positive
error. The LDO's compensation capacitor drives a cascode source of its
amplifier, and a Miller lead of 2 pF and 0.28 Mohm across its pass device
holds the loop's phase margin; VREG holds within 20 mV through carrier steps
from -6 to +10 dBm in 1 us.

A Verilog-A model (model/ikaria.va) stands for the whole front end in long
sweeps. Each leg follows a diode-connected MOS law with its off current and
junction leakage, the ports and the store are capacitances, the limiter is an
exponential clamp law below its onset and linear above it, and the LDO is its
set point limited by its dropout. Its parameters are fitted at each corner to
block runs of the extracted bridge and limiter and the other blocks'
schematics, and it runs in the same 50 ohm source and L-match as the
transistors. At typical the fit gives 116 fF across the ports, a limiter
onset of 1.2576 V and a set point of 1.0004 V. For the datasheet's curves the
model also runs in the efficiency bench's setup, with 20 kohm on VRECT and
VREG unloaded. The LDO of the model has no off state, so there the quiescent
law comes from a block run of bias, reset and LDO with the LDO disabled
(2.76 uA at 1.2 V at typical), and the model's LDO passes no current once
VREG has settled.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| rfa, rfb | inout | RF, about -0.6 V to VRECT + 0.75 V | antenna ports, differential |
| vrect | inout | 1.10 to 1.32 V | rectified rail and store; force pad in test |
| vreg | out | 1.0 V | regulated tag supply |
| rst_n | out | 0 or VREG | power-on reset: low from power-up until VREG passes its rising threshold (0.90 V), and again when VREG falls slowly, as on the tester's 1 V/ms ramp, below its falling threshold (about 0.84 V; both thresholds from por, every corner); when VREG falls within microseconds it is asserted late, and at slow_cold it can fail to be asserted; edges of about 50 ns (fall) and 100 ns (rise) into its own 216 fF |
| vref | in | 0.6 V | reference, from outside the IP |
| tm2, tm1, tm0 | in | 0 or VRECT | test-mode pins, pulled down on chip by about 500 kohm |
| atest | out | analog | test-mux output to the tester |
| vss | | 0 | ground and substrate |

## Test modes

An open pin reads 0, so a tag in the field is always in run mode.

| tm2 tm1 tm0 | mode | LDO | limiter onset | mux reads |
|---|---|---|---|---|
| 000 | run | on | 1.25 V | nothing |
| 001 | ldo_off | off | 1.25 V | nothing |
| 010 | force | on | 1.40 V | vreg |
| 100 | leg_a | on | 1.40 V | rfa |
| 101 | leg_b | on | 1.40 V | rfb |
| 011, 110, 111 | run | on | 1.25 V | nothing |

The limiter stays armed in every mode. In the force and leg codes its onset
moves to 1.40 V, so the pad can be forced to 1.32 V without clamp current
while the rail is still clamped below the 1.5 V rating of the lv devices.

The decode is rtl/testmode.sv, synthesised by Yosys into eight of the kit's
standard cells on the VRECT rail. Its self-checking bench drives all eight
codes and finds no mismatch against a reference table, and a run from
power-up with the pins at their pull-down defaults leaves no output unknown
(logic bench in Icarus). The stock OpenROAD flow places and routes it with no
violation, and with a 10 ns virtual clock on its pin-to-pin paths and a 5%
derate the worst slacks are 5.35 ns (setup) and 4.14 ns (hold) over the slow
and fast corners (flow bench).

## Wafer-sort procedures

DC force. The tester sets tm = 010 and forces the vrect pad from 0 V to the
test voltage (0.8 to 1.3 V) through its own source. The RF pads are left on
idle channels. The mux reads VREG on atest into the tester's 100 Mohm and
10 pF.

Quiescent current. In DC force at 1.2 V the pad current is the quiescent
current of the whole chip with the LDO on and unloaded. The pin drivers and
the pull-downs are not counted. It is read after the reset has released.

Reset threshold. In DC force the pad is ramped from 1.3 V to 0.8 V and back
at 1 V/ms. The tester reads VREG on atest at each edge of rst_n: the rising
edge gives the rise threshold and the falling edge the fall threshold. Their
difference is the hysteresis.

Leg test. The tester sets tm = 100 (legs on rfa) or 101 (legs on rfb) and
holds the pad at the supply. For a lower leg it pulls 10 uA out of the
selected RF pad and holds the other RF pad at the pad voltage, which turns on
that leg's second NMOS. For an upper leg it pushes 10 uA into the selected
pad and holds the other at 0 V. The mux reads the selected RF node, so the
leg's drop is the pad voltage (upper leg) or 0 V (lower leg) less the
reading.

## Electrical characteristics

Worst figure of every row over the corners tt (1.2 V, 27 C), slow_cold (ss,
1.1 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives) and
over the mismatch samples where a row has them. "Extracted" means the bridge
and limiter from their drawn layout (capacitance only) with the other blocks
as schematics with estimated wire loads; "schematic" means every block as a
schematic. The run names the bench, corner and parameters of the worst figure
in the clean-clone CI run of 2026-12-27 (tree 19f66a8) that the README lists.
The bridge and limiter
are simulated from Magic's extraction with each device's fingers merged into
one (layout/merge_fingers.py).

| quantity | condition | limit | worst figure | view | run |
|---|---|---|---|---|---|
| VREG error | 10 uA load, 0 dBm, tt | at most 50 mV | 0.39 mV | extracted | rf, tt, 0 dBm |
| VREG error | 10 uA load, 0 dBm, every corner | at most 50 mV | 0.89 mV | extracted | rf, fast_hot, 0 dBm |
| VREG error | 10 uA load, -6 and +10 dBm, every corner | at most 50 mV | 1.70 mV | extracted | rf, fast_hot, -6 dBm |
| VREG error | as above, 8 mismatch samples | at most 50 mV | 2.10 mV | extracted | rf, tt, -6 dBm, sample 1 |
| VRECT peak | +10 dBm, every corner | at most 1.32 V | 1.261 V | extracted | rf, slow_cold, +10 dBm |
| efficiency | -6 dBm, LDO off, 20 kohm, match loss counted | at least 15% | 24.5% | extracted | efficiency, tt, -6 dBm |
| limiter phase margin | 10 uA, 1 mA, 8 mA of shunt current, loop broken at the shunt's gate | at least 45 deg | 53.7 deg | extracted | limiter_loop, fast_hot, 10 uA |
| limiter phase margin | 0.3 and 3 mA of shunt current | at least 45 deg | 50.5 deg | extracted | limiter_loop, fast_hot, 0.3 mA |
| limiter ringing | rail fed with 1 mA of shunt current, stepped by 5%: swing in the third microsecond over the first | at most 0.1 | 0.0003 | extracted | limiter_loop, tt, 1 mA |
| LDO phase margin | 0 to 20 uA beyond divider and reset, rail of 1.10 to 1.32 V, loop broken at the pass device's gate | at least 45 deg | 62.0 deg | schematic | ldo_loop, fast_hot, no load |
| reset rise | untrimmed | 0.85 to 0.95 V | 0.900 to 0.901 V (0.895 to 0.907 V in 30 samples) | schematic | por, every corner; por, tt, 30 samples |
| reset hysteresis | untrimmed | at least 40 mV | 63.4 mV (62.9 mV in 30 samples) | schematic | por, fast_hot; por, tt, sample 12 |
| start-up | reset release after the pad ramp | at most 100 us | 8.78 us | schematic | startup, slow_cold |
| quiescent current | DC force at 1.2 V | at most 8 uA | 3.97 uA | schematic | iq, tt |
| leg readback | 10 uA forced, every leg | at most 20 mV | 1.49 mV | schematic | readback, tt, leg 4 |
| VRECT peak on arrival | carrier to +10 dBm on an empty store | at most 1.32 V | 1.315 V | extracted | rf_step, fast_hot |
| VREG peak on arrival | carrier to +10 dBm on an empty store | at most 1.05 V | not measured in CI; 0.9993 V in runs of 10 to 24 us outside CI | extracted | rf_step, every corner |
| reset release from an empty store | -6 dBm, 1 us rise | at most 100 us | 16.7 us | extracted | rf_start, slow_cold |
| VREG error after the start | -6 dBm from an empty store, last microsecond | at most 50 mV | 1.97 mV | extracted | rf_start, slow_cold |
| VRECT peak through the start | -6 dBm from an empty store | at most 1.32 V | 1.327 V, not met (1.319 V at tt, 1.301 V at fast_hot) | extracted | rf_start, slow_cold |
| VREG through a carrier step | -6 to +10 dBm and back in 1 us | at most 50 mV | 19.3 mV | extracted | rf_power_step, slow_cold, down |
| VRECT peak through a carrier step | -6 to +10 dBm and back in 1 us | at most 1.32 V | 1.309 V | extracted | rf_power_step, slow_cold, up |
| VRECT swing, one carrier period's mean, about its trend | +10 dBm, last 0.5 us | at most 1 mV | 0.078 mV | extracted | rf, tt, +10 dBm |
| VREG error, model | 10 uA load, -6 to +10 dBm in 1 dB steps | at most 50 mV | 0.609 mV | model | model, fast_hot |
| VRECT, model against transistors | 10 uA load, -6, -1 and +4 dBm | at most 40 mV | 1.73 mV | model and extracted | model_agreement, fast_hot |
| device voltage | +10 dBm | at most 1.5 V (lv rating) | 2.148 V, not met | extracted | rf, slow_cold, +10 dBm |
| device voltage | -6 dBm | | 1.674 to 1.863 V | extracted | rf, every corner, -6 dBm |
| device voltage | +10 dBm against -6 dBm at the same corner | no higher | 0.26 to 0.28 V higher, not met | extracted | rf, every corner |
| VREG error, stretch | 10 uA load, -10 dBm | at most 50 mV | 266 mV, not met | extracted | rf, slow_cold, -10 dBm |

The device voltage is the largest voltage between two terminals of any bridge
or shunt device. It is not met: each port peaks at the rail plus the upper
leg's drop, 2.0 V at typical and +10 dBm, against the 1.5 V drain-source
rating of the kit's lv devices (doc/attempts/device_stress.md).

The stretch row at -10 dBm gates nothing. In the CI run it gave 95.4 mV at
typical, 266 mV at slow_cold and 5.48 mV at fast_hot. Below the limiter's
onset the rail settles where the bridge's output meets the rail load, and VREG
follows it in dropout: 0.905 V at typical, 0.734 V at slow_cold and 0.995 V
at fast_hot, where the row alone holds.

cold_start_clamp, the rail's peak through the -6 dBm start, is not met at
slow_cold after three recorded attempts: the rail overshoots when the
limiter's hold lets go, because the shunt gate must still charge its Miller
capacitor to the working level (doc/attempts/cold_start_clamp.md). VREG's
peak on a +10 dBm arrival is not measured in CI: the 2 us run ends while VREG
still rises under the LDO's loop (0.66 to 0.90 V). Runs of the same bench
made 10 to 24 us long outside CI settled without overshoot, at 0.9993 V at
most (doc/attempts/carrier_step_vreg.md). The LDO's Miller lead slows the
start from an empty store: the reset releases up to 16.7 us after a -6 dBm
carrier starts (slow_cold) and 13.2 us after a +10 dBm one.

## Typical curves

The plots are drawn by doc/plots.py and doc/layout_plots.py from the runs of
`make datasheet` (build/datasheet), on the tree named in each caption. The
bridge and limiter are extracted in every plot of a simulation. The curves
below come from the run of 2026-12-25 on tree e64054e
(build/datasheet/tree.txt), in which every level from -10 to +10 dBm passed
its settled check. plots/layout_limiter.png was drawn again on 2026-12-26
for the limiter as it is now, and plots/loops.png on 2026-12-27 for the LDO
with its Miller lead, from a run of the datasheet's block benches alone (por,
ldo_loop and limiter_loop at the three corners, tree 19f66a8). With no load
the LDO's pass device carries only the divider's and the reset's current, and
its loop gain has a pair of poles near 2 kHz: at typical the phase dips to
about -170 deg there, a hundredth of the crossover frequency (0.2 MHz), and at slow_cold
with a 1.32 V rail it passes +180 deg from a pair in the right half plane,
where the closed loop is still stable (doc/crossings.md).

| plot | shows | run |
|---|---|---|
| plots/efficiency.png | efficiency against available power, LDO off, 20 kohm, transistors and model | efficiency, tt, -10 to +10 dBm; model_sweep, tt |
| plots/rails.png | VRECT and VREG against available power, 10 uA load, transistors and model | rf, tt, -10 to +10 dBm; model_sweep, tt |
| plots/reset.png | VREG and rst_n on the tester's pad ramp | por, tt |
| plots/loops.png | loop gain and phase of the LDO and the limiter | ldo_loop and limiter_loop, tt |
| plots/layout_bridge.png, plots/layout_limiter.png | the drawn bridge (310.7 x 457.1 um, mostly the 200 pF store) and limiter (141.4 x 67.4 um) | build/layout from layout/bridge.py and layout/limiter.py |

| available power | VRECT, 10 uA load | VREG | efficiency, 20 kohm | VRECT on 20 kohm |
|---|---|---|---|---|
| -10 dBm | 0.918 V | 0.905 V | 16.6% | 0.577 V |
| -8 dBm | 1.255 V | 0.999 V | 20.8% | 0.812 V |
| -6 dBm | 1.257 V | 0.999 V | 24.6% | 1.112 V |
| -4 dBm | 1.257 V | 0.999 V | 19.9% | 1.258 V |
| -2 dBm | 1.257 V | 1.000 V | 12.5% | 1.258 V |
| 0 dBm | 1.257 V | 0.999 V | 7.9% | 1.258 V |
| +2 dBm | 1.258 V | 0.999 V | 5.0% | 1.258 V |
| +4 dBm | 1.258 V | 0.999 V | 3.1% | 1.258 V |
| +6 dBm | 1.258 V | 0.999 V | 2.0% | 1.258 V |
| +8 dBm | 1.258 V | 0.999 V | 1.3% | 1.258 V |
| +10 dBm | 1.258 V | 0.999 V | 0.8% | 1.258 V |

Efficiency rises with the carrier while the rail on 20 kohm is below the
limiter's onset, and falls once the limiter shunts what the load does not
take, since the load's power then stays at 79 uW. A cubic spline through the
levels peaks at 24.6% at -6.05 dBm. Efficiency is already 16.6% at -10 dBm,
the lowest level run, so the power at which it first reaches 15% lies below
the levels run. On the falling side it drops below 15% at about -2.7 dBm
(linear between -4 and -2 dBm).

With the 10 uA tag load the rail reaches the limiter's onset at -8 dBm, and
from there up VREG is held within 0.7 mV of 1.0 V. At -10 dBm the rail
settles at 0.918 V and VREG follows it in dropout to 0.905 V.

The model's curves come from the model_sweep bench in the same run
(build/datasheet/model), fitted at typical. It lies within 2 mV of the
transistors' VRECT from -8 dBm up and 14 mV low at -10 dBm, and within
0.25 points of their efficiency at every level.
