# cold_start_clamp: analysis and attempts

The own row cold_start_clamp holds rf_start.vrect_max_v, the highest VRECT
while a -6 dBm carrier rises in 1 us on an empty store, to the 1.32 V of the
clamp row, at typical and slow_cold. With the LDO's Miller lead the circuit
gives 1.319 V at typical and 1.327 V at slow_cold (signoff sim of rf_start,
2026-12-27). The row stays unmet at slow_cold. The analysis and the attempts
below were made on the LDO before the lead, when the circuit gave 1.314 V at
typical and 1.358 V at slow_cold (signoff sim of rf_start with the synthesised
test-mode netlist, 2026-12-25).

## Analysis

We saved the limiter's, LDO's and bias's inner nodes in scratch copies of the
rf_start run (first 8 us, extracted bridge and limiter). At typical:

| time | VRECT | VREG | LDO pass gate | shunt gate | what happens |
|---|---|---|---|---|---|
| 4.25 us | 1.039 V | 0.751 V | 0.560 V | 0.000 V | the hold lets go; the LDO is in dropout and charges VREG at the rail's pace |
| 5.00 us | 1.130 V | 0.889 V | 0.672 V | 0.053 V | the OTA's 400 nA pull-down about matches the Miller current, so the shunt gate stays low |
| 5.50 us | 1.238 V | 0.879 V | 0.949 V | 0.140 V | the LDO pass is nearly off with VREG below 0.9 V, and the rail speeds up to 0.24 V/us |
| 6.25 us | 1.310 V | 0.921 V | 0.946 V | 0.371 V | the shunt catches the rail, which peaks at 1.314 V |

Two things add up. First, the shunt gate reaches the onset at about 0.14 V,
some 0.2 V (typical) to 0.3 V (slow_cold) below the level at which the shunt
takes the bridge's spare 40 to 50 uA (0.35 and 0.45 V in the scratch start
below). The 4 pF Miller capacitor holds the difference between the rail and
the gate, so the OTA has to move about 0.8 to 1.3 pC through it while the rail
keeps rising. Second, the LDO ends VREG's charge
abruptly. In dropout VREG follows the rail at 0.15 to 0.2 V/us, which pushes
about 1 uA through the LDO's 5 pF compensation capacitor into dref. That is
more than the pair's 0.4 uA, so the pair's pull-down on the pass gate is cut
off. As soon as the feedback side of the pair begins to conduct, the pass gate
is pulled to the rail and the 20 to 25 uA that charged VREG go into the store.
At typical this happens with VREG at 0.88 V. At slow_cold VREG passes 1.0 V in
dropout (1.027 V at 7.75 us with the rail at 1.231 V) and the LDO shuts
later, nearer the onset, which gives the larger peak there.

## Scratch start

Each rf_start run takes about 24 minutes, so the attempts were compared on a
scratch copy of the run in which the carrier, match and bridge were replaced
by a current source into the store, fitted to the bridge current that the
rf_start runs give against the rail: 70 uA - 58.5 uA/V (VRECT - 0.9 V) at
typical and 56 uA - 52 uA/V (VRECT - 0.892 V) at slow_cold, ramped in over the
first microsecond. It runs in 12 s. With the schematic limiter it gives
1.348 V (typical) and 1.367 V (slow_cold), and with the extracted limiter
1.372 and 1.394 V, against 1.314 and 1.358 V in rf_start, so it is
pessimistic and serves only to rank changes. With the LDO disabled it gives
1.330 and 1.341 V on a faster ramp, which bounds what an LDO change alone can
do.

The three attempts are recorded one a file: cold_start_clamp_1.md (a
stronger up boost), cold_start_clamp_2.md (a weaker pull-down on the shunt
gate) and cold_start_clamp_3.md (a smoother end of VREG's charge). None was
built. The best, 1.335 V at slow_cold in a full rf_start run with a changed
LDO, came with 1.326 V at typical, 12 mV worse than today's circuit there.

## What is left

The shunt gate would have to be near its working level when the rail reaches
the onset. That needs either a Miller capacitor whose voltage follows the
shunt's threshold during the start (a start-only clamp from the rail to the
capacitor's plate, released once the loop is in), or an up path that acts
within a few millivolts of the onset with microamps and stays out of the
settled +10 dBm loop. Neither was tried.
