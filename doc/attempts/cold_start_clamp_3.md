# cold_start_clamp, attempt 3: a smoother end of VREG's charge

The LDO stops charging VREG abruptly when it leaves dropout, and the current
goes into the store just as the rail nears the onset. These LDO changes aimed
to let the amplifier take over earlier and more gently (the same changes as
the attempts on carrier_step_vreg), each in the scratch start of
cold_start_clamp.md with the schematic limiter:

| LDO change | peak VRECT, typical | peak VRECT, slow_cold |
|---|---|---|
| none | 1.348 V | 1.367 V |
| lead capacitor of 1 pF from sense to fb | 1.346 V | 1.370 V |
| 25 nA sinks on both sides of the mirror | 1.331 V | 1.358 V |
| both of the above | 1.331 V | 1.357 V |
| lead of 1 pF and a quarter-width mirror | 1.331 V | 1.366 V |

The last variant of carrier_step_vreg_3.md (compensation halved to 2.5 pF,
quarter-width mirror, lead of 0.5 pF) was run as a full 16 us rf_start (a
scratch copy of the run with the LDO replaced, extracted bridge and limiter):
the rail peaked at 1.335 V at slow_cold, 23 mV below today's circuit, but at
1.326 V at typical, 12 mV above it, with the reset released at 9.36 and
5.33 us and VREG within 0.18 mV of 1.0 V over the last microsecond.

Best figure: 1.335 V at slow_cold (that rf_start run). In each scratch start the pass gate
still rose to the rail for about a microsecond once the feedback side
conducted, because dref still held the ramp, so the store still took the
charging current at the onset. With the LDO disabled the same start peaks at
1.341 V at slow_cold, so the LDO's share of the overshoot is at most some
25 mV there. Not built.
