# carrier_step_vreg, attempt 3: half the compensation

The 5 pF compensation capacitor stores VREG's ramp on dref, so it was halved
to 2.5 pF (cap_cmim 40.8 um square) together with the quarter mirror of
attempt 2 and a lead capacitor from sense to fb. The halved capacitor doubles
the pair's slew and halves what dref stores, at the cost of a loop crossover
near twice today's 115 kHz.

| lead | corner | peak VREG | afterwards |
|---|---|---|---|
| 0.5 pF | slow_cold | 1.095 V | falls to 0.976 V at 2.9 us |
| 0.5 pF | typical | 0.950 V at 1.2 us | falls to 0.895 V at 1.8 us, 0.982 V at 3 us |
| 1 pF | slow_cold | 1.075 V | falls to 0.955 V at 2.9 us |
| 1 pF | typical | 0.964 V at 3 us | reset still asserted at 3 us |

Scratch copies of rf_step with the LDO replaced, 3 us. Best figure: 1.075 V
at slow_cold. The slow_cold peak is set by the cascode bias, which is still
starting when VREG passes 1.0 V, and no lead large enough to act before it
leaves typical with a clean start. The loop, power-step and settled runs were
not made for this variant. Not built.
