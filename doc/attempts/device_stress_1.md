# device_stress, attempt 1: port shunts on the shunt gate

Two NMOS shunts from the ports to vss, gated by the rail shunt's gate. At the
shunt gate's 0.33 V each would need about 6,000 um (3.6 pF) to hold the
-6 dBm amplitude at +10 dBm. A 100 um trial gave 1.89 V of stress and a
rising port amplitude, because a port shunt to vss also conducts like a
lower leg on the low half cycle and lifts the port waveform. That trial was
one of the short scratch runs made to review the start-up and limiter
changes, and its corner, length and deck are not on record. Recorded in the
design review as DR19 and DR20.
