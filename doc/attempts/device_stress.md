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

The own rows port_limiting_tt, port_limiting_slow_cold and
port_limiting_fast_hot hold the stress at +10 dBm to the -6 dBm figure of
each corner (1.764, 1.863 and 1.675 V, rf at -6 dBm, signoff sim of
2026-12-25), which is the most that port-side limiting can give. They stay
unmet with the same three attempts.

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
