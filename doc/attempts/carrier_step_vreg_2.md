# carrier_step_vreg, attempt 2: a faster mirror

The mirror load of the LDO's pair was made a quarter as wide (two 2.5/4 um
PMOS), so its gate falls four times faster once the feedback side conducts.
Variants: alone, with the 1 pF lead of attempt 1, with a ten times wider dref
clamp and replica (20/1 um, same 15 nA at rest), and, with the original
mirror, with a 25 nA sink on each side of the mirror to keep it conducting.

| change | corner | peak VREG | afterwards |
|---|---|---|---|
| quarter mirror | slow_cold | 1.026 V, still rising when the 2 us run ended | reset asserted |
| quarter mirror, lead 1 pF | slow_cold | 0.918 V | 0.900 V at 2 us, reset asserted |
| quarter mirror, lead 1 pF | typical | 0.853 V | 0.774 V at 2 us, reset asserted |
| quarter mirror, wide dref clamp | slow_cold | 1.103 V | 1.010 V at 3 us |
| quarter mirror, wide dref clamp | typical | 1.032 V | falls to 0.903 V at 2.7 us |
| sinks on the mirror, lead 1 pF | slow_cold | 1.227 V | 1.175 V at 2 us |

Scratch copies of rf_step with the LDO replaced. Best figure: 0.918 V at
slow_cold, but with VREG still below 0.91 V and the reset asserted 1 us after
the peak at both corners, which is no start at all. The sinks made it worse,
because the gate-side sink pulled the pass on earlier. Not built.
