# device_stress, attempt 3: a shunt from each port to vss, with a drive of its own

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

Scratch runs made to review this attempt (design review DR25 to DR29)
showed it close to unstable: after a 0.5 dB step of the carrier at +10 dBm
the rail rang at 4.8 MHz (fast_hot) and
7.3 MHz (slow_cold) with a damping ratio of about 0.1, because the port path
has 36 to 200 times the rail shunt's transconductance behind a drive pole at
1 to 3.5 MHz, and the limiter_loop bench, fed by a DC current, cannot see that
path. They also showed that the port shunts conduct about 1.25 mA with 1.75 V
across them (hot-carrier stress that stress_v does not show), that they do
not act on the carrier's arrival (rf_step stress 2.005 V), that their 12 to
14 fF detune the match (efficiency 20.7% at typical against 24.6%, 26.6% with
the fixed capacitor at 64 fF), and that the lower-leg drop in leg test reads
12 to 14 mV low. A variant with each shunt's gate fed through 190 kohm, so
that the port lifts its own gate through Cgd, put the drive at 0.23 V, where
its pole is slow, and the rail limit-cycled between 1.21 and 1.28 V with a
period of about 2 us (typical, +10 dBm). Without the 80 fF on the drive the same variant
settled, with either 40 um shunts and a diode ten times stronger or 20 um
shunts, but the stress rose to 1.81 to 1.82 V (typical, +10 dBm, 6 us).

The attempt's +10 dBm figures of 1.749 V (typical) and 1.643 V (fast_hot)
lie under the bounds of the own rows port_limiting_tt and
port_limiting_fast_hot (1.764 and 1.675 V), and its 1.866 V at slow_cold lies
3 mV over the 1.863 V of port_limiting_slow_cold, on a run that was not
settled. The attempt was stopped for its loop, not for its figure, and was not
built into the product.
