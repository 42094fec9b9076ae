# carrier_step_vreg: analysis and attempts

The own row carrier_step_vreg holds rf_step.vreg_max_v, the highest VREG when
a +10 dBm carrier rises in 1 us on an empty store, to 1.05 V at every corner.

## Where it stands

With the LDO's Miller lead (2 pF and 0.28 Mohm from the pass gate to VREG,
circuit/ldo.spice) VREG no longer follows the rail up. It rises under the
loop, and at the end of rf_step's 2 us it is still rising: 0.786 V at
typical, 0.657 V at slow_cold and 0.903 V at fast_hot (CI run of tree
19f66a8). measure.rf_step gives VREG's peak only where VREG has settled in
the run's last microsecond, since the peak may otherwise come after the run,
so CI does not measure the row and it stays in signoff/pending.

The same rf_step runs made longer (ngspice on the decks that signoff wrote,
10, 16 and 24 us, with the lead's resistor on the gate's side) rose without overshoot and settled at 0.9988 V at
fast_hot, 0.9993 V at typical and 0.9992 V at slow_cold, the highest VREG of
each run, with the reset released at 2.9, 6.4 and 13.2 us. VREG's capacitor
current fell below the settled check's 0.2 uA by 8, 13 and 21 us. Runs of 9,
14 and 22 us in CI would add 39 us of carrier, some 45 to 52 CPU-minutes at
the 70 to 80 CPU-seconds a simulated microsecond of the last CI run, and CI is
already over its bound of 160 CPU-minutes (README, CI time).

The analysis below and the three attempts were made on the LDO before the
lead, when VREG followed the rail to 1.162 V at slow_cold, 1.149 V at typical
and 1.065 V at fast_hot (CI run of tree cedc3fb).

## Analysis, before the lead

We saved the LDO's and bias's inner nodes in scratch copies of the rf_step
runs. The bias runs from about 0.6 us. With VREG far below its target the
pair pulls the pass gate down, so the pass device is fully on (its gate at
0.34 to 0.44 V with the rail at 1.16 to 1.18 V) and VREG rises at 2.2 V/us
(typical) to 3 V/us (slow_cold). Three things then keep the pass on after VREG
passes 1.0 V:

- The 5 pF compensation capacitor pushes 10 to 15 uA into dref, far more than
  the pair's 0.4 uA. dref climbs to 0.87 to 0.92 V (about 0.55 V when
  settled at typical), the reference-side cascode is cut off, and nothing drives the
  pass gate.
- The feedback side of the pair takes the tail only when VREG passes 1.0 V.
  The mirror (two 10/4 um PMOS, some 0.7 pF of gate) must then fall from the
  rail by some 0.4 V, which takes 0.25 us at typical and 0.5 us at slow_cold.
- At slow_cold the cascode bias is still starting. Its branch carries some
  20 nA into the gates of both 8/1 um cascodes, so vcas is 0.67 V at 1.2 us
  and 0.79 V at 2 us, still rising, and the feedback-side cascode has less
  drive than when settled.

The pass gate rises at 1.45 us (typical) and 1.7 us (slow_cold), when VREG is
at 1.13 and 1.23 V. The LDO cannot sink current, so VREG then falls only
through the 100 kohm tag core and the dividers, about 10 mV/100 ns. At
slow_cold the reset is still asserted at the end of the 2 us run.

Acting earlier does not help by itself: the pass then shuts while dref still
holds the ramp, the pair pulls dref back at only 0.4 uA through 5 pF, and VREG
sags for a microsecond or more toward the reset's 0.84 V. A start that keeps
VREG within the amplifier's slew (0.4 uA into 5 pF, 0.08 V/us) would need
12 us to reach 1.0 V, which the 16 us rf_start run could not settle.

The three attempts are recorded one a file: carrier_step_vreg_1.md (a lead
capacitor on the divider), carrier_step_vreg_2.md (a faster mirror) and
carrier_step_vreg_3.md (half the compensation with both). None was built.

## What is left

The row needs rf_step runs in CI long enough for VREG to settle, priced above.
No change of the circuit is planned for it.
