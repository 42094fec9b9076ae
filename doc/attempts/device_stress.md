# device_stress: analysis and attempts

The own row device_stress holds rf.stress_v to 1.5 V at +10 dBm at every
corner. rf.stress_v is the largest voltage between any two terminals of a
bridge device or a shunt over the run. The drawn circuit gives 2.06 V at
typical, 2.15 V at slow_cold and 1.93 V at fast_hot at +10 dBm, and 1.68 to
1.86 V at -6 dBm (whole signoff run of the drawn circuit, rf bench). The row
stays unmet, and at every corner +10 dBm is still higher than -6 dBm.

## Analysis

At +10 dBm, typical, a port swings from -0.59 V to 2.00 V while the rail sits
at 1.258 V and the Darlington node X stays within -0.07 and +0.01 V (rf,
extracted bridge and limiter, run of this analysis). The worst pair is M1's
source (the port at its peak) against its gate (X near vss): 2.05 V. The
upper PMOS sees the rail against the port at its trough, 1.85 V. So the stress
is the port's peak, which is the rail plus the upper leg's drop at its current
peak (0.74 V here), and at -6 dBm the same terms give 1.7 to 1.86 V.

Reaching 1.5 V at a rail of 1.25 V needs both legs to drop less than 0.25 V at
their current peaks. The upper PMOS alone needs about 0.4 V at slow_cold at
the load current, and an offset on the legs that would lower it makes the
blocking devices leak more than the bridge rectifies at fast_hot (review
finding DR18). So 1.5 V is out of reach for this bridge at this rail; the
best that any port-side limiting can do is to bring +10 dBm down to the
-6 dBm figure, where the bridge carries about the same current.

## Attempt 1: port shunts on the shunt gate

Two NMOS shunts from the ports to vss, gated by the rail shunt's gate. At the
shunt gate's 0.33 V each would need about 6,000 um (3.6 pF) to hold the
-6 dBm amplitude at +10 dBm. A 100 um trial gave 1.89 V of stress and a
rising port amplitude, because a port shunt to vss also conducts like a
lower leg on the low half cycle and lifts the port waveform. Recorded in the
design review as DR19 and DR20.

## Attempt 2: one shunt across the ports, with a drive of its own

An NMOS from rfa to rfb, its gate on a drive made from a 1/50 replica of the
rail shunt, mirrored into a long NMOS diode, so its gate-source voltage counts
from the lower port. Schematic runs at typical, +10 dBm, 2.5 us (not settled):
1.995 V with 4 um, 1.83 V with 20 um, 1.79 V with 20 um and a weaker diode
(0.3 um by 10 um). The shunt itself sees the full differential port voltage,
2.1 V, more than any bridge device, so the attempt was dropped.

## Attempt 3: a shunt from each port to vss, with a drive of its own

Two NMOS shunts of 40 um by 0.13 um from the ports to vss, their gate on a
drive node fed by a 1/50 replica of the rail shunt through a PMOS mirror into
the weakest NMOS diode of the kit (0.15 um by 10 um), with 80 fF on the drive
and a hold to vss in the test codes. Runs on the extracted bridge and limiter
with the block as a schematic:

| run | -6 dBm | +10 dBm |
|---|---|---|
| typical, 6 us, settled (store within 0.1 mV/us) | 1.705 V | 1.749 V |
| slow_cold, 2.5 us, not settled | 1.823 V | 1.866 V |
| fast_hot, 2.5 us, not settled | 1.608 V | 1.643 V |

The stress at +10 dBm fell by about 0.3 V, but it stays about 40 mV above
-6 dBm at every corner. Both rails sit at 1.257 V, and the port's peak is
0.485 V above the rail at +10 dBm against 0.416 V at -6 dBm (typical). A
shunt in saturation at a fixed gate sinks a nearly constant current, so it
lowers the port amplitude but does not flatten the peak, and the upper PMOS
still takes the source's surplus near the peak in a narrower, higher pulse.
With the drive forced to 0.65 V the rail collapsed to 0.955 V, so the drive
sits on a steep part of the port shunts' characteristic.

A separate review of this attempt found it close to unstable: after a 0.5 dB
step of the carrier at +10 dBm the rail rang at 4.8 MHz (fast_hot) and
7.3 MHz (slow_cold) with a damping ratio of about 0.1, because the port path
has 36 to 200 times the rail shunt's transconductance behind a drive pole at
1 to 3.5 MHz, and the limiter_loop bench, fed by a DC current, cannot see that
path. It also found that the port shunts conduct about 1.25 mA with 1.75 V
across them (hot-carrier stress that stress_v does not show), that they do
not act on the carrier's arrival (rf_step stress 2.005 V), that their 12 to
14 fF detune the match (efficiency 20.7% at typical against 24.6%, 26.6% with
the fixed capacitor at 64 fF), and that the lower-leg drop in leg test reads
12 to 14 mV low. A variant with each shunt's gate fed through 190 kohm, so
that the port lifts its own gate through Cgd, put the drive at 0.23 V, where
its pole is slow, and the rail limit-cycled between 1.21 and 1.28 V with a
period of about 2 us (typical, +10 dBm).

The attempt was not built into the product.

## What is left

A shunt that flattens the port's peak must conduct more as the port rises,
for example a PMOS from each port to vss with its gate pulled below the rail
as the rail shunt's current grows. At rest such a device conducts like an
upper leg unless its gate sits above the rail, so it needs a gate supply
taken from the port's own peak. Its loop must be shown stable by a carrier
step at every corner, since limiter_loop cannot show it. It was not tried.
