# Design failures

Each entry is a failure met while designing, with its cause and its fix.
Unless a bench run of signoff is named, the figures come from scratch runs
made while designing, whose decks were not kept.

## Bias output to the limiter ran 45% above the core current

The NMOS copy that sinks ib_lim had the same size as the core's diode but
carried 1.46 times its current at typical. Its drain sits about 0.7 V above
the diode's, and drain-induced barrier lowering in weak inversion adds that
much current even at L = 4 um. The copy is now 3.2 um wide against the
diode's 4 um, which gives 107 nA at typical.

## Bias current spread 4:1 over the corners with rhigh

With an rhigh resistor the beta multiplier gave 67 nA at slow_cold and
about 300 nA at fast_hot. The kit's rhigh moves by 25% between its wcs and bcs
corners and has a temperature coefficient of -2300 ppm/K, which adds to the
PTAT rise. The resistor is now rppd (10% corners, +170 ppm/K), and the spread
is 67 to 149 nA.

## Bias start-up branch drew 190 nA

Three stacked 0.15/10 um PMOS pulled the start-up node up with 192 nA at
typical, more than the core. The stack is now ten devices, about 60 nA.

## LDO divider mismatch of 4.3 mV

A 0.5 um wide rhigh divider gave a sigma of 4.3 mV at VREG over 40 mismatch
samples, almost the whole 5 mV divider budget at one sigma. The divider is
now 1.5 um wide (1.34 mV sigma from the resistors).

## Reset output followed VREG up during a fast power-up

Without a capacitor on the comparator's release node, the ramp of the rail
lifted that node through the drain junction of the second stage, and rst_n
followed VREG up to 0.44 V at typical before the comparator was biased. A
54 fF MIM capacitor on the node holds it, and rst_n now peaks at 19 mV or
less before VREG reaches 0.9 V.

## RF bench started far from its operating point

The first rf bench set only the store with .ic. At 0 dBm the rail then rose
from 1.24 V to 1.52 V in the first 0.5 us and VREG to 1.17 V, and after 8 us
VREG was still 56 mV low. The limiter and LDO amplifiers slew at about 0.1
and 0.02 V/us, and with the shunt gate and the pass gate starting at the
levels of an unloaded rail both loops took many microseconds to recover. The
bench now feeds the rail from a Norton source at the operating point while the
operating point is found, and fades it out over 10 ns as the carrier rises.

## RF runs took 150 s for each simulated microsecond

With reltol = 1e-4 one microsecond of the whole circuit on the carrier took
150 s. With reltol = 1e-3 it takes about 50 s, and the rail and VREG moved by
under 7 mV in a 0.5 us comparison.

## Gear integration damped the match

With method=gear and a 50 to 100 ps step the port amplitude at 0 dBm read
1.90 V against 2.035 V from a converged run (scratch rf runs at typical): gear's numerical damping eats
into a match with a loaded Q near 20. The RF decks (rf, rf_step, efficiency)
now use trapezoidal integration with a 50 ps step, which stayed within 0.3%
of a 25 ps run. The start table of the rf bench was measured again with it.

## atest pumped up by the off RF gates, and VREG with it

With no channel selected, atest floated. At +10 dBm the off transmission gates
on rfa and rfb charged it toward the port peaks, and it then fed VREG through
the off PMOS of the VREG gate: VREG rose to 1.055 V (rf at typical, +10 dBm,
before the fix). After it, the signoff run rf/tt_pin_dbm_10 reads 0.997 V. Three series
NMOS now hold atest at vss while no channel is selected, and the RF gates are
half as wide (NMOS 0.5 um, PMOS 1 um).

## DC-force runs stopped with a timestep too small at slow_cold

The por and readback runs at slow_cold (signoff runs por/slow_cold,
readback/slow_cold_leg_4, and some por mismatch samples) stopped during the
pad ramp or at the reset's switching, with "timestep too small" on the
Darlington node xa, at a step of 1e-19 s. The cause was not found at first.
With M1 removed the complaint moved to rfb, with M2 removed it stayed, and
with the drain and source of M1 and M2 swapped it moved to rfa. 2 Mohm keepers on xa
and xb, gmin, rshunt of 1e12, itl4, trapezoidal integration and a looser
voltage tolerance did not help, and the keepers were taken out again. rshunt
of 1e9 let one failing sample pass, but it puts 1 nS on every node, which is
not small against the 100 nA bias branches. The DC-force decks (por, readback,
startup, iq) now use backward Euler with a current tolerance of 100 pA and a
100 ns step limit, which runs every nominal corner and every typical mismatch
sample. Over 30 mismatch samples at slow_cold (signoff sim por --corner
slow_cold, not part of signoff run, whose mismatch runs are at typical) one
sample still stops, at the reset's release (24.3 us); gear with 100 pA alone
left three.

Three more attempts looked for the cause, each over the same 30 mismatch
samples at slow_cold (signoff sim por --samples 30, run folders not kept). In
the failing sample 9 the RF ports idle at 2.7 mV through the tester's 1 Gohm
channels, so M2a is off and xa floats at 1.4 mV, and the run stops exactly at
the reset's release (rst_n rising, 24.25 us).

1. Keepers of about 1.9 Mohm rhigh from xa and xb to vss: two of the 30
   samples stopped, still on xa and still at the release. A floating node is
   therefore not the cause.
2. The idle channels returned to 0.6 V instead of 0 V: the ports then sat at
   0.21 V and xa at 81 uV with M2a weakly on, and again two samples stopped on
   xa, one at the release in the ramp back up (665 us).
3. In sample 9 alone, a keeper, a 1 Mohm idle channel, M1 or M2 removed, or
   reltol = 1e-4 each let the run finish, so no single element is to blame.

Every stop falls on the reset's switching, but the node that ngspice names is
not the cause. With `set ngdebug` the stop in typical sample 10 of por (signoff
sim por --corner tt --samples 30, 519.25 us, the reset asserting on the down
ramp) reports every node as NaN, and ngspice names the first node in its list.
That is the first node of the first bridge device: rfb in the extracted bridge
(X1 rfb vrect vrect vrect), xa in the schematic bridge (xm1a vss xa rfa). It
also becomes rfb with M1 removed and rfa with M1's drain and source swapped,
which accounts for each move recorded above.

The NaN was traced in a scratch copy of that run under gdb, with the
invalid-operation trap of the FPU enabled. The first invalid operation of the
whole run is a logarithm of -11.7 inside psp103.osdi, for the tap switch
xmselfp, on the first try of the 100 ns step after 519.25 us. The Newton
iterates of that try, read from the solution vector at each PSP evaluation in
a second run paused at 519.25 us, show how it got there:

| Iteration | Worst node | Value |
|-----------|------------|-------|
| 1 | hold | 0.49 V (from 0.15 V) |
| 2 | rst_n | -4.56 V (from 0.84 V) |
| 5 | hold | -17.5 V |
| 7 | weak1 | -28.4 V |

rst_n is the first to leave the rails. It is the output of the reset
inverter, and the bench left it with nothing but its 5 fF wire load. When hold
swings, the inverter's NMOS turns on with microamperes while the node sees only
the triode conductance of the PMOS at zero drain-source voltage and 5 fF over
100 ns, so one Newton step moves it by volts. The PSP model limits no
voltage between iterations, so the junctions of the inverter then run far
forward and the iterates spread over the whole circuit until a logarithm gets
a negative argument. ngspice then divides the step by 8 and retries, but the
retry starts from the NaN solution (the node voltages handed to the PSP evaluation at 519.2625 us were
all NaN), so every smaller step fails the same way down to 1e-19 s. One
runaway iterate is therefore enough to end a run, and any small change in the
trajectory (a keeper, a parked port, reltol, a removed device, the synthesised
test-mode netlist, a step limit of 90 ns instead of 100 ns) lets one sample
through and stops another.

Two changes that only touched the symptom were tried over the 30 typical
samples with the step limit at 90 ns instead of 100 ns, a perturbation that
stops sample 24 of the unchanged circuit (scratch copies of the signoff run
folders):

- A wire load of 2 fF on hold, which had no estimate, let samples 10 and 21
  finish but stopped sample 18. It only moved the failure.
- The tester's input channel (100 Mohm and 10 pF) on rst_n let all 30 finish,
  but charging 10 pF from VREG's 100 pF pulled VREG down by 30 mV during the
  edge, where the bench reads it. The rise read 0.882 V instead of 0.905 V and
  the hysteresis 42 mV instead of 65 mV in sample 1, so it was not kept.

The fix is in the reset's output stage. Its inverter now has long devices
(0.3/4 um and 0.6/4 um) and drives a 216 fF MIM capacitor on rst_n, so the
edges take 53 ns (fall) and 105 ns (rise) instead of 8 ns and 5 ns (por at
tt), and Newton no longer has to cross a whole edge of a 5 fF node in one
100 ns step. Nothing needs a faster reset edge, and the edge draws 0.2 pC
from VREG, a 2 mV dip of its 100 pF against the 30 mV of the tester's channel.

With it, every run of por finished:

| Run | Samples | Rise (V) | Hysteresis (mV) |
|-----|---------|----------|-----------------|
| signoff sim por --corner tt --samples 30 | 30 of 30 | 0.895 to 0.907 | 62.5 to 65.5 |
| signoff sim por --corner slow_cold --samples 30 | 30 of 30 | 0.896 to 0.908 | 64.5 to 67.5 |
| nominal tt, slow_cold, fast_hot | 3 of 3 | 0.901, 0.901, 0.900 | 63.9, 66.0, 63.4 |

The 30 typical samples with the step limit at 90 ns, the perturbation that
stopped sample 24 of the old output stage, also all finished, and so did the
30 with the limit at 110 ns (scratch copies of the tt run folders).

Note that the hazard itself stays in the simulator. A PSP iterate that leaves
the rails far enough to produce a NaN ends the run, whatever the step, so a
fast edge on a node of a few femtofarads can stop another bench the same way.
The node that ngspice names in such a stop says nothing, and `set ngdebug`
shows whether it is a NaN.

## Rail and VREG overshoot when the shunt starts from an idle gate

In a 5 us rf run at typical, -6 dBm, started at 1.195 V with the shunt gate
near vss (the start table then in rf.spice), the
rail rose to 1.36 V and VREG to 1.14 V before the limiter took over 3 us
later: the limiter OTA slews at about 0.1 V/us, and the LDO cannot sink
current, so VREG follows a rail that rises faster than about 20 mV/us. The rf
bench now starts settled. The weakness itself was mended later by the
limiter's faster amplifier and the LDO's current-buffer compensation (below).

## Rail stalls at 0.64 V on an empty store, even at +10 dBm

rf_step (carrier ramped to +10 dBm in 1 us, store empty) ends with the rail at
0.635 V at typical, so carrier_step (peak at most 1.32 V) is met only because
the rail never rises. Cause: the limiter's 4 pF Miller capacitor is some 30
times the shunt gate's own capacitance, so the gate follows vrect up; near a
gate of 0.45 V the 45 um shunt takes all the bridge gives (1.48 mA at the
stall), and neither the bias nor the OTA runs at 0.64 V to pull the gate
down. Three fixes were simulated at typical (scratch copies of rf_step, and a
DC sweep for the second), and none is in the circuit:

1. A rail detector from a weak PMOS stack and an NMOS on the limiter tap,
   driving a gate pull-down: the stack (five 0.15/10 um devices, then two)
   gave nanoamps at a 0.6 V rail, lost to the NMOS, and hold stayed at 0 V.
2. A threshold stack, an NMOS on vrect over diode-connected NMOS. With one
   diode and two 0.15/10 um loads, in rf_step, hold reached only 0.19 V at
   the stall. With two diodes and one 0.15/20 um load, in a DC sweep at the
   three corners, hold never fell below 0.45 V at typical, so it would have
   held the gate at the operating point too.
3. A bias-running detector (a copy of the limiter's bias PMOS into a diode,
   mirrored against a long load): it releases only when the bias runs. As a
   switch on the gate it freed the stall but the rail ran to 1.88 V; as a
   1 to 7 uA current-limited pull-down the rail still ran to 1.86 V, because
   the bias did not start until the rail passed about 1.8 V.

The stall and the late bias start are one problem: a fix needs a bias that
runs well below 0.6 V, or a clamp that works without it. The fix is in the
next two entries: an 80 fF capacitor from the rail kicks the bias start-up
node, and a hold pulls the shunt gate to vss until a comparator on the
limiter's divider sees the rail above about 0.97 V. rf_step at typical,
slow_cold and fast_hot then peaks at 1.258, 1.255 and 1.257 V and ends in
range (scratch runs of the limiter's first cut).

## Bias start-up lost to MN3 on a fast ramp

With MN3 at 10/0.5 um the start-up node st could not rise on a carrier ramp:
at fast_hot MN3 leaked 100 nA with n1 near 0, which ate the capacitor's kick,
and at slow_cold it lost to the pull-up with the core running (st stayed at
0.28 V). MN3 is now 10/1 um and the kick capacitor 80 fF. The core runs by a
rail of 0.6 V (0.7 V at slow_cold) on a 0.5 us ramp to 1.3 V.

## Hold comparator with an NMOS pair

The first hold comparator had an NMOS pair. At fast_hot, before the bias ran,
leakage through the starved pair lifted its output and released the hold at a
0.7 V rail, and its low level sat at the pair's tail, about 0.35 V, too close
to an inverter threshold on a low rail. It is now a PMOS pair, whose output
rests low without bias, with 5 fF on its output and a 60 fF capacitor that
carries the hold node up with the rail. A latch added to the hold drew 57 nA
at rest, backwards through the comparator's vref device, and was removed.

## Hold released on the run tap

Released from tap_run (a rail of about 1.15 V), the hold came too late on the
carrier step: the Miller capacitor then lifted the gate by the rest of the
rise and the rail peaked at 1.35 to 1.43 V. The release now comes from t3, at
about 0.97 V, so the Miller current flows through the nulling resistor while
the gate is held and the gate starts about 0.2 V up when released.

## Limiter too slow for a carrier step

Neither a larger linear tail nor a boost fed into the gate met the power
steps (scratch whole-circuit runs with the bridge replaced by a current source
fitted to bridge-only RF runs, within 0.2 to 9 mV of the real peaks):

1. A tail forty times larger could not lift the gate above 0.67 V at
   slow_cold, where the tail node runs out of headroom; the step peaked at
   1.48 V.
2. An adaptive tail fed from the pair it biased latched and limit-cycled
   between 1.16 and 1.33 V every 0.5 us, even when settled.
3. An up boost into the gate raised the shunt leakage at fast_hot to 1.12 uA.
4. A proportional path from a 2.4 pF capacitor and a diode moved the settled
   -6 dBm rail to 1.30 V through the mismatch of its halves, and its diode
   needed about 130 mV of rail before it conducted.

The limiter now adds a 1/25 replica of the shunt current to its amplifier's
tail, which speeds the gate both ways once the shunt conducts and vanishes when
it is off, and a separate 100 nA comparator pair with a 9 mV dead zone adds
forty times its output to the tail on a positive error. The up step at
slow_cold then peaks at 1.306 V.

## LDO cascode bias referred to vref

With the cascode bias taken through a PMOS on vref, the pair's drains sat near
0.62 V at every corner, but the tail moves the other way to the devices' Vgs:
at slow_cold and 30 uA the gate-side cascode had 2 mV across it. The cascode
bias now hangs from the tail (two 0.15/10 um NMOS from vcas to the tail, fed
from a copy of the reference), which holds the drains 90 to 220 mV above the
tail.

## VREG followed vcas on a rail ramp

During a 0.24 V/us rail ramp the cascode bias's feed rose 15% and vcas 17 mV,
and VREG followed it by 16 mV with a 20 pF compensation capacitor. A 1 pF
capacitor on vcas cut this to 7 mV but slowed the start at slow_cold to 15 to
20 us, and was not kept. A 5 pF compensation capacitor gave 13 to 14 mV in a
scratch ramp and 16 to 23 mV in the RF step runs.

## LDO start-up limit cycle

A fast rise of VREG pushes more current into dref through the compensation
capacitor than the pair sinks. The cascode turned off, dref climbed to 0.92 V
(0.42 V when balanced), the pass device shut at the target, VREG fell 0.3 V,
and the cycle repeated every 4 us (slow_cold). A clamp from dref, set by a
replica one PMOS drop below dfb, now takes 200 nA once dref is 70 to 110 mV
above balance. Its first version had its wells on vrect, and at slow_cold the
replica could not carry its current; each well is now on its own source.
VREG reaches 0.95 V in 3.6 us (typical) and 4.0 us (slow_cold) in the
DC-force start-up.

## LDO drew current when off

With en low the new LDO drew 103 nA at typical and 180 nA at fast_hot, 64 nA
of it through the dref clamp. A second en switch now opens the cascode-bias
and clamp sinks, and the off LDO draws 0.18 nA (typical).

## Match detuned by the drawn bridge

The drawn bridge loads each port with about 50 fF of wiring, 27 fF across the
ports against the 4 fF of the old estimate. With the match tuned on the
schematic, regulation at slow_cold, -6 dBm, read 54.8 mV and efficiency 17.5%
(whole run on the extracted bridge, before the new LDO and limiter). Retuning
only the fixed capacitor (153 fF) gave 22.6 mV and 20.6%. A search over
both the series L and the capacitor, on the chip's admittance at -6 dBm taken
from the extracted efficiency run (16.5 kohm in parallel with 115 fF), put
47.4% of the available power into the chip against 35.8% with the old match,
at 156 nH and 77 fF. Efficiency then read 24.4% at typical.

## Limiter limit cycle at +10 dBm with a 1/25 replica

With the shunt replica at 1/25 of the shunt current, the rail at +10 dBm
cycled by about +-3 mV every 0.5 to 0.65 us at fast_hot and by +-7 mV at
typical, where it touched 1.322 V (rf and rf_power_step runs at those
corners). Without the error-driven boost it still cycled, and with the replica
at 1/50 the rail at fast_hot, +10 dBm, stayed flat at 1.2587 V. The replica
is now 1/50; the up step at slow_cold peaks at 1.306 V with it (1.3055 V at
1/25).

## RF runs at -6 dBm still drifting

With the new limiter the rf runs at -6 dBm drifted by -0.21 to -0.48 uA of
store current over their measuring window (typical and its 8 mismatch
samples, fast_hot), against the 0.2 uA that the settled check allows: the
start's rail current of 38 uA put the shunt below its settled share, and the
limiter loop is slowest at small shunt currents. Runs at 38, 55 and 65 uA
gave -0.33, +0.14 and +0.36 uA at typical, so the start is now 50 uA at
typical and fast_hot and stays 38 uA at slow_cold, where the drift was
+0.05 uA. A pre-settle that cancels 80% of the store for the first
microsecond did not remove the drift by itself, because the drift is the
loop's and not the store's.

## Power step down still recovering after 6.5 us

At slow_cold the rail comes back from its dip after the step to -6 dBm with
a time constant of about 1 us, and at the end of a 6.5 us run it still rose
by 2 mV/us (0.44 uA of store current). VREG (8.6 mV) and the peak rail
(1.270 V) were well inside their rows. The run is now 8 us long.

## Port shunts leave +10 dBm above -6 dBm in device stress

Shunts from the ports to vss, driven from a replica of the rail shunt,
brought the stress at +10 dBm from 2.05 to 1.75 V at typical, but it stayed
about 40 mV above the -6 dBm figure at every corner, and the limiter loop rang
with a damping ratio of about 0.1 through the port path. A shunt in
saturation sinks a nearly constant current, so the port's peak is not
flattened and the upper PMOS still takes a narrow, high pulse there. A single
shunt across the ports saw the full 2.1 V of differential swing itself. None
of it was built; the runs and the review are in doc/attempts/device_stress.md
and doc/design_review.rst (DR25 to DR29).

## Stock flow's power grid on a 30 um core

The first run of the test-mode logic through the stock flow stopped in the
power grid with PDN-0185: the platform's TopMetal1 stripes (offset 13.6 um,
rings 5 um wide) did not fit a 30 um core. We kept the platform's grid and
made the core 60 um square in a 95 um die, after which the whole flow runs in
about a minute.

## Corner slack in OpenROAD 26Q2

The STA in the installed OpenROAD names its corners scenes, so
sta::find_corner does not exist and the per-corner slack script failed on its
first call. flow/corner_slack.tcl now asks sta::worst_slack with -scene for
each name in CORNERS, and flow/run.py checks the worst of the two against the
flow's own finish metric.

## Icarus and a bit-select on a function call

Icarus 13 rejects expected(tm)[i] with a syntax error, so the logic bench
copies the reference value into a variable before comparing it bit by bit.

## Model fit at slow_cold and fast_hot

The first fit of the model passed at typical and failed at both other
corners (bench model, signoff sim at slow_cold and fast_hot). The limiter's
rail current falls over a few millivolts where the start-up hold lets go (a
bump of 0.9 uA near 0.98 V at typical, a fall of 60 nA at 1.00 V at
slow_cold), so a sweep from 1.0 V was not monotonic at slow_cold. At fast_hot the junction leakage of the legs (0.1 to
0.4 uA, growing with the reverse voltage) left a leg residual of 0.39 against
the 0.15 allowed, because the channel's off current alone saturates. And at
fast_hot the limiter's DC current steps from 22 uA at 1.260 V to 4.35 mA at
1.261 V, where a fit in current found a wrong minimum 13 to 21 mV off. The
limiter sweep now starts at 1.05 V, each leg has a leakage conductance, and
past its onset the clamp law is fitted in rail voltage. All three corners
then fit within 0.8 mV of the limiter's rail. At fast_hot lim_is stops at its
bound of 0.1 A, because the step leaves nothing of the linear part to fit.

## Datasheet levels outside the settled starts

In the `make datasheet` run of 2026-12-25 at typical, the rf runs at -10, -8
and -4 dBm and the efficiency runs at -10 and -8 dBm failed their settled
check. The rf start table had rows for -10 dBm (a guess of 16 uA at 0.90 V),
-6 dBm and the levels from -3 dBm up, so -8 and -4 dBm started from the
-6 dBm row (50 uA at 1.257 V) and still moved by +2.84 and -0.395 uA of store
current against the 0.2 uA allowed, and -10 dBm by +0.288 uA. The efficiency
deck had the single start of -6 dBm (57.5 uA at 1.11 V), and below it the
rail was still falling (-1.13 uA at -8 dBm, -2.85 uA at -10 dBm).

Each of those levels now has its own start, as rows of
bench/fixture/start_table.spice and bench/efficiency.spice, found from short
runs with irect_start and vrect_start set by `--at`. The rows name the runs
and the store current each gave. The -6 dBm row was far off at -8 dBm because
the rail there settles at the limiter's onset (1.255 V) on about 22 uA, so the
shunt carries almost nothing, where the -6 dBm row starts it at 33 uA. At
-10 dBm the rail settles below the onset, at 0.918 V (tt), 0.753 V
(slow_cold) and 1.031 V (fast_hot), and it moves there with a time constant
of several microseconds, so its start must lie within a few millivolts of the
settled rail. The model's rails from the model sweep, which runs in about a
minute, were the first tries, and they were within 15 mV at every level.

In the `make datasheet` run of 2026-12-25 on tree e64054e every rf and
efficiency run from -10 to +10 dBm passed its settled check, and the runs of
rf at -10 dBm at slow_cold and fast_hot (signoff sim, same day) passed with
-0.056 and +0.067 uA, so the stretch row sensitivity is now measured at every
corner. It misses, as a stretch row may: VREG follows the rail in dropout, to
0.905 V at typical and 0.734 V at slow_cold (95.5 and 265.9 mV of error), and
only fast_hot holds (5.52 mV). The make still ends with status 1, because
signoff sim judges every row of the swept benches at every level it runs
(efficiency at +10 dBm against the -6 dBm row, for example), although every
run printed its figures.

## rf_start cut off by the run time-out

In the first clean-clone CI run after the model benches were added, both
rf_start runs (16 us of carrier) were stopped by signoff's default limit of
30 minutes a run. They began about 32 minutes into the spec check, while
model_agreement ran three ngspice processes of its own and two release runs
of the drawn blocks shared the cores. Alone on the machine each took about
24 minutes and met its rows. The bench now allows 60 minutes a run.

## Settled start with the reset asserted

In rf_power_step at slow_cold from -6 dBm (signoff run of 2026-12-25), rst_n
began at 0 V and was released only after about 1 us. An operating point of
that deck showed why: the POR comparator sat at its balance point, with sense
at vref (0.6005 V), release at 0.645 V and hold at 0.713 V, so both tap
switches were half on. The comparator's feedback through the tap select makes
that point a DC solution, though never a stable one. The start fixture now
sets the reset's state for the operating point alone (.ic on release and
hold, free from the first step): released, as in a settled tag, unless the
start rail is below 0.85 V, where VREG in dropout is under the reset's falling
threshold (the -10 dBm start at slow_cold, which then stayed asserted and
settled with -0.053 uA of store current, rf at slow_cold, -10 dBm, with the
start of 14 uA at 0.753 V given by --at).
The same run then kept rst_n at or above 0.992 V (rf_power_step, slow_cold,
to_dbm = 10, signoff sim on 2026-12-25) with power_step_up at 9.67 mV.

## VREG above 1.1 V on a +10 dBm arrival

rf_step (+10 dBm ramped in 1 us on an empty store) now prints vreg_max_v:
1.132 V at typical, 1.230 V at slow_cold (signoff sim, measure run again on
the waveforms) and 1.055 V at fast_hot. With the pass device fully on VREG rises at 2 to 3 V/us. The
5 pF compensation capacitor then pushes 10 to 15 uA into dref, which cuts off
the pair's pull-down, the 10/4 um mirror takes 0.25 to 0.5 us to turn on once
VREG passes 1.0 V, and at slow_cold the cascode bias is still starting. A lead
capacitor on the divider, a smaller mirror and half the compensation brought
the slow_cold peak to 0.92 to 1.10 V in scratch runs, but each either left it
above 1.05 V or let VREG sag toward the reset threshold for a microsecond
after the peak. Not fixed by those attempts (doc/attempts/carrier_step_vreg.md).
The LDO's Miller lead (below) ended it: VREG rises under the loop, and rf_step
runs of 10 to 24 us outside CI settled without overshoot at 0.9993 V at most.
CI's 2 us run cannot show that peak, so carrier_step_vreg is not measured there.

## Rail overshoot on a -6 dBm start

In rf_start the rail peaks at 1.314 V (typical) and 1.358 V (slow_cold). The
shunt gate reaches the onset 0.2 to 0.3 V short of its working level with
4 pF of Miller capacitance to move, and at the same time the LDO, leaving
dropout, stops charging VREG abruptly and puts 20 to 25 uA more into the
store. A stronger up boost and a weaker pull-down on the shunt gate gained at
most 12 mV in a scratch start with a fitted current source for the bridge. An
LDO with half the compensation, a quarter-width mirror and a lead capacitor
gave 1.335 V at slow_cold in a full rf_start run but 1.326 V at typical. Not
fixed; the analysis and the attempts are in doc/attempts/cold_start_clamp.md.
With the LDO's Miller lead (below) the rail peaks at 1.319 V at typical and
1.327 V at slow_cold.

## Model sweep at -10 dBm not settled in one run

The first model sweep started every level at the clamp level and cancelled
80% of the store for 10 us, and at -10 dBm its rail still fell by 0.2 uA of
store current at the end (signoff sim of model_sweep at typical). With VREG
in dropout the LDO ties the 100 pF on vreg to the rail, so the cancelling
source took only about half of the capacitance that the rail moves, and the
time constant fell from about 7 us to 3.4 us rather than to a fifth. A level
that is not settled now runs again from the rail and VREG at the end of the
last run, up to four rounds, and -10 dBm settles in the second.

## Short rf runs near -6 dBm not settled

To bring CI within its CPU budget the rf runs were cut from 2.5 to 1.5 us
with a 0.5 us measuring window. At 0 and +10 dBm the runs settled at typical
and fast_hot, but at -6 dBm fast_hot (-0.46 uA of store current) and four of
the eight mismatch samples at typical (up to +0.28 uA) failed the settled
check, and so did slow_cold at 0 and +10 dBm (+0.21 and -0.24 uA). A run of
sample 2 that saved every node showed why: between 1.2 and 2.5 us the
limiter's summing node usum moved from 58.6 to 61.4 mV and was still moving,
while the shunt gate moved by 0.1 mV. The speed-up pair idles at a few nA
near -6 dBm, so that node settles with a time constant near 1 us from where
the operating point left it, and a pre-settle that cancels the store does not
speed it up. The rf runs now last 2.5 us from -8 to -4 dBm and 1.8 us
elsewhere (pre-settle 1.2 us), and every run of the CI set settles. The same
node is why a step down to -6 dBm takes about 6 us to settle.

## Maximum step of 100 ps and 75 ps in the RF benches

At a 100 ps maximum step the rf run at -6 dBm, typical, stopped at 0.25 us
with "timestep too small" on the L-match node la. At 75 ps the runs finished
in two thirds of the time, but stress_v moved by up to +3.2% (2.146 to
2.215 V at slow_cold, +10 dBm) and the fast_hot run at +10 dBm no longer
settled. Every RF bench keeps the 50 ps step.

## Reset bench at a 500 ns step

A 500 ns maximum step in the por bench cut each run from 18 to 7 s and moved
the thresholds at typical by 0.02 mV (rise) and 0.06 mV (hysteresis), but
mismatch sample 22 of 30 stopped at 524 us with "timestep too small" on rfb.
The bench keeps its 100 ns step.

## rf_start of 10 us not settled

Cut from 16 to 10 us because the latest release (slow_cold) came at 8.6 us,
the start failed its settled check at typical (+1.16 uA of VREG capacitor
current) and slow_cold (-9.8 uA) in a clean-clone CI run: after the release
VREG still recovers for several microseconds, and at slow_cold it overshoots
to 1.008 V and dips to 0.93 V first. The deck now sets its length by the
corner's temperature, 7.5, 14 and 17 us, each checked against a full run.

## Limiter rang near 1 mA of shunt current

limiter_loop broke the loop at the sense pin, so only the divider path was
open and the loop through the replica stayed closed inside the "open" loop;
it read 54 to 84 deg. Broken at the gates of the shunt and its replica
together, by double injection (bench.loop), the extracted limiter had 4.6 to
8.2 deg at 1 mA of shunt current, 21 to 25 deg at 3 mA and 32 to 37 deg at
8 mA over the three corners (signoff sim limiter_loop, old limiter, new
bench). The schematic limiter's current-fed rail, stepped by 5% at 1 mA, rang
at 20 MHz and grew (ring_ratio 1.72 at typical, 1.13 at fast_hot). On a
+10 dBm carrier the rail held a 40 mV limit cycle at fast_passives_slow and a
ring that grew from 0.05 to 7.7 mV within 0.5 us at fast_cold (rf at those
crossings, old limiter; the rf runs did not settle).

Cause: the 1/50 replica fed up to 20 uA into the amplifier's tail at 1 mA. A
rise of the shunt gate raised the tail current, and the pair returned half of
that rise to the gate at once but the other half only through the 8 um long
mirror, which lags at 20 MHz, so the replica closed a positive loop near the
crossover. At 3 and 8 mA the replica's mirror ran into triode, the tail
followed the rail, and the large tail current made the amplifier's path, which
carries the slow pole of the divider's tap, set the phase at the crossover.

Tried on the extracted limiter with each change written into a copy of its
netlist (loop at the three corners, rf_step at the three corners):

1. A low-pass of 270 kohm and 0.2 or 0.5 pF in the replica's mirror: 72 to
   76 deg at 1 mA but 40 to 46 deg at 8 mA, and rf_step peaked at 1.334 to
   1.347 V at typical and fast_hot (1.290 and 1.311 V before). The clamp
   needs the replica's fast rise when the carrier arrives.
2. 5 pF from the tail to the rail: 74 to 78 deg at 1 mA, 34 to 38 deg at
   8 mA, rf_step 1.337 V at fast_hot. From the tail to vss: 5 to 10 deg at
   8 mA.
3. No replica: 73 deg or more everywhere, but rf_step 1.337 and 1.348 V.
4. A mirror four times faster, a wider replica mirror or a 1/100 replica:
   20 to 44 deg at 1 or 3 mA.

Fix: 21 kohm of rppd between the replica's mirror and the tail. Above 1 mA
the replica's share is then held to 4 to 10 uA by the 0.14 to 0.25 V that
lie between rail and tail, so its loop gain is small where the shunt's own
gain is high, while a carrier's arrival still gets the share fast. 31 kohm gave a little more margin but left the step up to +10 dBm at
slow_cold unsettled after 4 us (-0.203 uA of store current against 0.2 uA).

Drawn and extracted, in a whole `signoff run signoff/ikaria.toml` on this
change (2026-12-26): 53.7 deg at worst at 10 uA, 62.3 to 67.4 deg at 1 mA,
57.6 to 59.4 deg at 8 mA and 50.5 deg at 0.3 mA (fast_hot); ring_ratio at
1 mA of 0.00003 to 0.0003; rf_step 1.313 V at fast_hot; the step up to
+10 dBm at slow_cold peaks at 1.309 V and settles with -0.14 uA. The +10 dBm
runs at the two fast crossings settle with 0.02 and 0.03 mV of rail swing
(doc/crossings.md).

## Settled start's operating point failed in one mismatch sample

With the resistor above in the drawn limiter, the rf run at -6 dBm, typical,
mismatch sample 8, stopped before its first step: gmin stepping, source
stepping and ngspice's transient operating point all failed ("timestep too
small" on ant_p). The same sample with the limiter's earlier extraction failed
gmin and source stepping too, and only the transient fallback got through.
Magic keeps the body of each resistor as a net of its own, tied to ground by
1e15 ohm only; the new resistor added a tenth such net. Tying those nets by
1e12 ohm in a copy of the netlist, or 1 pS from every node to ground
(rshunt = 1e12), let the sample through. bench/fixture/start.spice, which the
rf, rf_power_step and efficiency decks share, now sets rshunt = 1e12; every
sample of rf at -6 and +10 dBm at typical then ran (signoff sim, 16 runs).

## LDO loop broken at its sense pin

ldo_loop broke the LDO's loop at the sense pin, between VREG and the divider,
and gave 77 to 86 deg (78.1 deg at fast_hot). Only the divider's path was
broken there. The compensation capacitor from VREG to dref closes a loop of
its own, through the reference-side cascode, the pass gate and the pass
device, and that loop stayed closed inside the "open" one. Broken at the pass
device's gate by double injection, where both loops pass, the LDO has 32.2 to
43.5 deg at the three corners, and 29.7 deg at slow_cold with 20 uA and a
1.32 V rail (signoff sim of ldo_loop, 2026-12-26).

The cause is the cascode. It carries half the 0.4 uA tail and has 6 to
9 uS, so above about 0.2 MHz it, not the 5 pF, sets the current that VREG
drives into the pass gate, and the capacitor's loop has two integrators at
its 0.5 to 2.5 MHz crossover.

ldo_loop now breaks the loop at the pass gate (bench.loop, as for the
limiter), and the own row ldo_phase_margin_rail adds the rail at 1.10 and
1.32 V. Four attempts met the margin in part or whole and were not built:
more current in the cascodes (55.9 deg) and a resistor and capacitor from the
pass gate to the rail (51.5 to 63.0 deg) slowed VREG's rise on a cold start,
so that rf_start, then 7.5 to 17 us long, ended before the release or before
VREG settled; cascode current copied from the mirror kept the start's speed
(45.9 to 55.6 deg) but lifted the rail's peak on the -6 dBm start at typical
past 1.32 V in seven of eight variants; and the first, the compensation
resized, missed (36.6 deg at best, among its variants a Miller capacitor from
VREG to the pass gate with no resistor). Run longer, the lead to the
rail also lifted the rail's peak on the -6 dBm start at typical to 1.333 V
(1.314 V as built; cold_start_clamp, 1.32 V), and the same lead to vss to
1.324 V: with VREG under the loop's control the pass device no longer
recharges VREG while the rail overshoots.

The fix is a Miller lead across the pass device: 2 pF in series with
0.28 Mohm (rhigh 1 x 200 um) from the pass gate to VREG. It splits the poles
of the pass gate and VREG, and ldo_loop gives 62.0 to 83.2 deg over both rows
(signoff sim, 2026-12-27). Tied to VREG, the capacitor slows VREG's last
approach, so the pass device still charges VREG while the rail overshoots,
and the -6 dBm start at typical peaks at 1.319 V. The start is slower: the
reset releases at 7.3 us at typical and 16.7 us at slow_cold (7.45 and
8.99 us before), and rf_start now runs 9, 16 and 26 us at fast_hot, typical
and slow_cold so that VREG has settled in its last microsecond. VREG moves by
up to 19.3 mV through the carrier steps (9.75 mV before), since the lead ties
the pass gate to VREG above 0.28 MHz.

## Reset ramp stopped at the reset's edge after the LDO's Miller lead

With the lead built as a resistor from the pass gate and a capacitor to VREG,
mismatch sample 16 of the reset's threshold ramp (por, tt) stopped in the
clean-clone CI run of tree db08119 with "timestep too small" at 663 us, the
reset's edge on the ramp back up, the stop recorded above under DC-force runs.
Removing the lead node's 2 fF, raising it to 20 fF, or swapping the order of
the resistor and capacitor each let that sample finish (ngspice on the CI
run's deck). With the capacitor on the gate's side and the resistor on
VREG's, all 33 runs of por in that CI run (3 corners and 30 typical samples)
finished, with the same thresholds to 0.1 mV at the corners. The circuit keeps
that order.

## Reset pin stated for every fall of VREG

The datasheet's pin table said that rst_n is low while VREG is below its
threshold. The por bench lowers VREG only on the tester's 1 V/ms ramp, and no
bench takes it down through the falling threshold within microseconds. VREG
falls that fast when the carrier is lost (about 0.05 V/us with the 10 uA
load), when the rail collapses, and when the LDO is switched off (tm 001)
under the 10 uA load (about 0.1 V/us). In scratch runs outside the benches,
not repeated here, rst_n was then asserted only well below the falling
threshold, and at slow_cold it was not asserted while VREG fell to 0.4 V: with
the rail forced down from 1.1 V at 0.07 V/us in run mode, and with the LDO
switched off and the pad at 1.2 V. A likely cause, from reading
circuit/por.spice and not simulated here: once the reset has released, only
the weak chain of eight long NMOS pulls the comparator's output down, and its
gates sit on a tap of VREG, so its current falls as VREG falls.

No row of the specification sets how fast the reset must follow a falling
VREG, so the circuit is unchanged, and the pin table now limits the statement
to a slow fall and says what happens on a fast one.
