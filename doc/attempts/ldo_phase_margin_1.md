# ldo_phase_margin, attempt 1: the compensation resized

No new current. The 5 pF from VREG to dref was made smaller, a Miller
capacitor from VREG to the pass gate was added, or a capacitor from the pass
gate to the rail.

| change | worst phase margin | where |
|---|---|---|
| Cc 2 pF (cap_cmim 36.5 um) | 30.1 deg | typical, no load, 1.32 V |
| Cc 5 pF and 1 pF from VREG to the gate | 36.6 deg | slow_cold, no load, 1.10 V |
| Cc 2 pF and 2 pF from VREG to the gate | 34.7 deg | typical, no load, 1.32 V |
| Cc 5 pF and 1 pF from the gate to the rail | 13.5 deg | slow_cold, 20 uA, 1.32 V |
| Cc 5 pF and 3 pF from the gate to the rail | 19.5 deg | slow_cold, 20 uA, 1.32 V |

The first two rows are signoff sim of ldo_loop at the three corners with the
changed LDO, both rows' loads and rails; the others are scratch copies of the
same ldo_loop runs with the LDO replaced. Best figure: 36.6 deg. A smaller Cc
moves the capacitor's corner up, but the divider's path then holds the low
loads, where the pass device has 40 to 50 uS, to two integrators. A Miller
capacitor at the gate helps at 20 uA and not without load. Not built.
