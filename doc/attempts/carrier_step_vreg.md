# carrier_step_vreg: analysis and attempts

The own row carrier_step_vreg holds rf_step.vreg_max_v, the highest VREG when
a +10 dBm carrier rises in 1 us on an empty store, to 1.05 V at every corner.
The drawn circuit gives 1.132 V at typical and 1.230 V at slow_cold (signoff
sim of rf_step on 2026-12-25, measure.rf_step run again on its waveforms once
it printed vreg_max_v) and 1.055 V at fast_hot (signoff sim of rf_step). The
row stays unmet at every corner.

## Analysis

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

A cascode bias that runs before the carrier has lifted VREG at slow_cold, and
a start path whose slew is set by a current well above the pair's while VREG
is low (a start-only tail, so no standing current), so that VREG rises at a
few tenths of a volt a microsecond under the loop's control. Only one step
toward the first was run: a 0.2 pF capacitor from the rail to vcas brought
vcas to 0.88 V by 1.2 us at slow_cold, but VREG then rose more slowly and was
still rising through 1.02 V when the 3 us scratch run ended, with the mirror
only then turning on, so its peak is not known. A capacitor on vcas also
couples rail steps into VREG (doc/failures.md, VREG followed vcas on a rail
ramp), which the power-step rows would have to show.
