# ldo_phase_margin: analysis and attempts

The row ldo_phase_margin holds the LDO's phase margin to 45 deg with 0, 10
and 20 uA of load beyond its divider and reset, at every corner, and the own
row ldo_phase_margin_rail holds it with the rail at 1.10 and 1.32 V as well.
ldo_loop breaks the loop at the pass device's gate by double injection, the
one node that both of the LDO's loops pass. The LDO as built gives 32.2 deg at
slow_cold with 20 uA (41.7, 36.8 and 33.7 deg at typical, 42.4, 39.3 and
36.6 deg at fast_hot), and 29.7 deg at slow_cold with 20 uA and a 1.32 V rail
(signoff sim of ldo_loop, 2026-12-26). Both rows stay unmet.

## Analysis

The 5 pF compensation capacitor drives dref, the source of the reference-side
cascode, so its current reaches the pass gate through that cascode. The
cascode carries half the tail, 140 to 350 nA, and has 6 to 9 uS. Above
gm/C, about 0.2 MHz, the capacitor no longer sets that path's admittance and
the cascode does, so the loop through the capacitor is the pass device's
transconductance over two capacitors, the gate's own and the 100 pF load. It
crosses over at 0.5 to 2.5 MHz with little phase left. In loop terms, the
capacitor's path works as a current buffer only while gm_pass Cc^2 is small
against gm_cascode C_load C_gate. At 20 uA gm_pass is about 0.4 mS, and that
product is about two orders of magnitude too large with the gate's own
capacitance, which we estimate at 0.1 pF.

Two levers meet the margin, and both appear in the attempts below: a cascode
with several times the transconductance, and a gate impedance that turns
resistive above 0.1 to 0.3 MHz. Built as in attempts 2 and 3, each also lets
the compensation loop govern VREG while the chip starts. In the built LDO that
loop saturates on a cold start: the capacitor's current cuts the cascode off,
nothing pulls the pass gate up while the feedback side is off, and VREG
follows the rail (which is also why VREG overshoots,
doc/attempts/carrier_step_vreg.md). Once the loop governs, VREG rises no
faster than the tail current over the capacitor, about 0.05 V/us at slow_cold,
and rf_start no longer releases and settles within its run. Runs long enough
would cost an estimated 4 to 10 CPU-minutes more (rf_start takes about 0.8
CPU-minutes a simulated microsecond), and CI has taken 143.7 to 206.3
CPU-minutes against its bound of 160 (README, CI time). A cascode current that
follows the mirror's is zero until VREG nears its target, which keeps the
start's speed (attempt 4), but it changes how VREG meets the rail's overshoot,
as the last section says.

The four attempts are recorded one a file: ldo_phase_margin_1.md (the
compensation resized, no new current), ldo_phase_margin_2.md (more current
in the cascodes), ldo_phase_margin_3.md (a resistor and capacitor from the
pass gate to the rail) and ldo_phase_margin_4.md (cascode current that
follows the mirror's, so it is zero on a cold start until VREG nears its
target). None was built into the product.

## What is left

The fourth attempt kept the start's speed and met the margin (45.9 to 55.6
deg), but it shows that the start rows depend on more than speed: in the LDO
as built VREG sags as the rail rises and recharges during the rail's overshoot
on the -6 dBm start, which holds the rail's peak at typical to 1.314 V, and in
every variant of that attempt VREG stayed near its target instead and let that
peak reach 1.319 to 1.324 V. A fix of the margin alone therefore also needs
the rail's overshoot held by the limiter (cold_start_clamp,
doc/attempts/cold_start_clamp.md), or a faster settling of VREG's last
millivolts than the amplifier's integrator of 1.3 to 1.7 us gives. Neither was
tried.
