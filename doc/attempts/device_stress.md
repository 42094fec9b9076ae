# device_stress: analysis and attempts

The own row device_stress holds rf.stress_v to 1.5 V at +10 dBm at every
corner. rf.stress_v is the largest voltage between any two terminals of a
bridge device or a shunt over the run. The clean-clone CI run on tree
85214ea (rf, drawn bridge and limiter) gave 2.047 V at typical, 2.15 V at
slow_cold and 1.93 V at fast_hot at +10 dBm, and 1.764, 1.863 and 1.676 V at
-6 dBm. The row stays unmet, and at every corner +10 dBm is still higher than
-6 dBm.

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
blocking devices leak more than the bridge rectifies at fast_hot (design
review DR18). So 1.5 V is out of reach for this bridge, with diode-connected
upper legs and X at vss, at this rail. Port-side limiting can at best bring
+10 dBm down to the -6 dBm figure, where the bridge carries about the same
current. Leg offsets that a replica sets to track the corner (design review
LR1) would change the bridge and were not tried.

The own rows port_limiting_tt, port_limiting_slow_cold and
port_limiting_fast_hot hold the stress at +10 dBm to the -6 dBm figure of
each corner (1.764, 1.863 and 1.675 V, rf at -6 dBm, signoff sim of
2026-12-25). They stay unmet because no port-side limiter is built. The best
attempt (device_stress_3.md) gave 1.749 V at typical and 1.643 V at fast_hot
at +10 dBm, under the bounds of 1.764 and 1.675 V, and 1.866 V at slow_cold,
3 mV over its 1.863 V. Its slow_cold and fast_hot runs lasted 2.5 us and were
not settled, and against the attempt's own -6 dBm figures, which its shunts
lowered too, +10 dBm stayed about 40 mV higher. It was stopped because its
loop came close to instability (design review DR25), not for its figure, so
these records do not show the three rows out of reach.

The three attempts are recorded one a file: device_stress_1.md (port shunts
on the shunt gate), device_stress_2.md (one shunt across the ports) and
device_stress_3.md (a shunt from each port to vss with a drive of its own).
None was built into the product.

## What is left

A shunt that flattens the port's peak must conduct more as the port rises,
for example a PMOS from each port to vss with its gate pulled below the rail
as the rail shunt's current grows. At rest such a device conducts like an
upper leg unless its gate sits above the rail, so it needs a gate supply
taken from the port's own peak. Its loop must be shown stable by a carrier
step at every corner, since limiter_loop cannot show it. It was not tried.
