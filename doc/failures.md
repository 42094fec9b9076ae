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
Darlington node xa, at a step of 1e-19 s. The cause was not found. With M1
removed the complaint moved to rfb, with M2 removed it stayed, and with the
drain and source of M1 and M2 swapped it moved to rfa. 2 Mohm keepers on xa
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

Every stop falls on the reset's release, on the node between a Darlington
pair whose drain-source voltage sits within a millivolt of zero. Our best
reading is a Newton iteration that cannot settle that node while the release
edge moves the rail, and it stays open in signoff/pending (por-convergence).

## Rail and VREG overshoot when the shunt starts from an idle gate

In a 5 us rf run at typical, -6 dBm, started at 1.195 V with the shunt gate
near vss (the start table then in rf.spice), the
rail rose to 1.36 V and VREG to 1.14 V before the limiter took over 3 us
later: the limiter OTA slews at about 0.1 V/us, and the LDO cannot sink
current, so VREG follows a rail that rises faster than about 20 mV/us. The rf
bench now starts settled. The weakness itself is open (see signoff/pending).

## Rail stalls at 0.64 V on an empty store, even at +10 dBm (open)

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
runs well below 0.6 V, or a clamp that works without it. It stays open in
signoff/pending (carrier_step_rail).
