# carrier_step_vreg, attempt 1: a lead capacitor on the divider

A cap_cmim from sense to fb, across the upper 400 kohm of the LDO divider,
adds about 240 kohm times its capacitance times VREG's slope to fb during a
ramp, so the feedback side takes the tail before VREG reaches 1.0 V. It moves
no operating point and draws no current.

| capacitor | corner | peak VREG | afterwards |
|---|---|---|---|
| 1 pF | slow_cold | 1.106 V | 1.094 V at 2 us, reset asserted |
| 1 pF | typical | 0.974 V | falls to 0.853 V at 2.5 us, then recovers |
| 2 pF | slow_cold | 1.081 V | 0.976 V at 3 us and falling |

Scratch copies of rf_step with the LDO replaced, run for 2 or 3 us. Best
figure: 1.081 V at slow_cold. At slow_cold the mirror still takes 0.4 us to
turn on, and at typical the pass shuts with dref still high, so VREG sags to
within 13 mV of the reset's falling threshold. Not built.
