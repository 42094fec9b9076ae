# Design failures

Each entry is a failure met while designing, with its cause and its fix.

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
