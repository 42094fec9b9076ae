# cold_start_clamp, attempt 2: a weaker pull-down on the shunt gate

Below the onset the limiter's OTA pulls the shunt gate down with its whole
400 nA tail. On a rail that rises at 0.1 to 0.15 V/us that is about as much
as the 4 pF Miller capacitor pushes up, so the gate stays between 0.05 and
0.14 V while the rail climbs to the onset. With the tail cut
to 100 nA (xmtail one 2/2 um finger) the Miller current lifts the gate with the
rail after the hold lets go.

In the scratch start of cold_start_clamp.md the peak fell from 1.348 to
1.336 V at typical and from 1.367 to 1.358 V at slow_cold. Best figure:
1.358 V at slow_cold. The gate then reaches the onset at 0.18 V instead of
0.14 V, still 0.27 V short of its settled 0.45 V at slow_cold, because the
hold releases at a rail of 0.97 V and the gate then follows the rail with
about that much across the capacitor. The change also moved the settled rail of that scratch start by 1.3 mV at
typical, so it would have moved the operating point that the start tables
were tuned on. Not built.
