# ldo_phase_margin, attempt 3: a lead from the pass gate to the rail

A resistor and a capacitor in series from the pass gate to the rail make the
gate's impedance resistive above 1/(2 pi R C), so the loop through the
compensation capacitor keeps one integrator near its crossover. Tied to the
rail, the gate still follows a rail step.

    xrz gate gate_lead vss rhigh w=1u l=270u
    xcz gate_lead vrect cap_cmim w=51.64u l=51.64u

signoff sim on 2026-12-26, three corners:

| figure | 0.4 Mohm (rhigh 1 x 270 um), 4 pF | 0.6 Mohm (rhigh 1 x 400 um), 1 pF |
|---|---|---|
| ldo_loop, worst of both rows | 63.0 deg | 51.5 deg (also at the five crossings) |
| startup, slow_cold | 14.5 us | 3.48 us |
| rf_step, vrect_max_v at fast_hot | 1.3144 V | 1.314 V |
| rf_power_step, worst of both steps | not run | 8.06 mV |
| rf_start, typical | VREG not settled at 14 us | released at 6.94 us, settled |
| rf_start, slow_cold | not released by 17 us | not released by 17 us |
| rf_start, fast_hot | VREG not settled at 7.5 us | VREG not settled at 7.5 us (0.40 uA against 0.2 uA) |

The rhigh resistor spreads from 0.66 to 1.45 times its typical value over the
corners, so the 1 pF version loses most margin at slow_cold with 20 uA. The
capacitor couples the rail's rise onto the pass gate and, once the loop
governs, VREG rises at about 0.05 V/us at slow_cold. Best figure: 63.0 deg,
met, but the cold-start rows break. Not built.
