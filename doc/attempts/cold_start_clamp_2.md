# cold_start_clamp, attempt 2: a weaker pull-down on the shunt gate

Below the onset the limiter's OTA pulls the shunt gate down with its whole
400 nA tail. On a rail that rises at 0.1 to 0.15 V/us that is about as much
as the 4 pF Miller capacitor pushes up, so the gate sits near 0.05 V and the
capacitor holds about 1.05 V when the rail reaches 1.25 V. With the tail cut
to 100 nA (xmtail one 2/2 um finger) the Miller current lifts the gate with the
rail after the hold lets go.

In the scratch start of cold_start_clamp.md the peak fell from 1.348 to
1.336 V at typical and from 1.367 to 1.358 V at slow_cold. Best figure:
1.358 V at slow_cold. The gate still starts about 0.15 V short of the shunt's
threshold at slow_cold (about 0.45 V), because the hold releases at a rail of
0.97 V and the gate then follows the rail with the capacitor's 0.97 V across
it. The change also moved the settled rail of that scratch start by 1.3 mV at
typical, so it would have moved the operating point that the start tables
were tuned on. Not built.
