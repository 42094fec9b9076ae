# cold_start_clamp, attempt 1: a stronger up boost in the limiter

The limiter's up boost (a 100 nA pair on the tap against vref, whose excess
beyond 1.3 times its tap side is mirrored with a gain of 40 into the OTA tail)
was made stronger in three ways, each in the scratch start of
cold_start_clamp.md at typical and slow_cold:

| change | peak VRECT, typical | peak VRECT, slow_cold |
|---|---|---|
| none (schematic limiter) | 1.348 V | 1.367 V |
| gain 160 (xmugain1 20/2 um) | 1.352 V | 1.395 V |
| gain of about 160 with a shorter mirror (xmugain1 two 5/1 um fingers) | 1.335 V | 1.357 V |
| dead zone at 1.15 times the tap side (xmusub 1.15/2 um) | 1.342 V | 1.361 V |

Best figure: 1.357 V at slow_cold (scratch start), 10 mV below the unchanged
circuit. The boost only acts once the tap is some 9 mV above vref (the dead
zone that keeps it out of the settled +10 dBm loop), and its 100 nA pair needs
tens of millivolts more to switch, so it comes in with the rail already near
1.32 V. By then the rail is rising at 0.3 to 0.4 V/us. With the larger gain
the rail rang after the peak at slow_cold. Not built.
