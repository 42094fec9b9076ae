# device_stress, attempt 2: one shunt across the ports, with a drive of its own

An NMOS from rfa to rfb, its gate on a drive made from a 1/50 replica of the
rail shunt, mirrored into a long NMOS diode, so its gate-source voltage counts
from the lower port. Schematic runs at typical, +10 dBm, 2.5 us (not settled):
1.995 V with 4 um, 1.83 V with 20 um, 1.79 V with 20 um and a weaker diode
(0.3 um by 10 um). The shunt itself sees the full differential port voltage,
2.1 V, more than any bridge device, so the attempt was dropped.
