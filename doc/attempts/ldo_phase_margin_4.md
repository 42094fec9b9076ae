# ldo_phase_margin, attempt 4: cascode current that follows the mirror

Attempt 2 added a fixed current to each cascode, which pulls the pass gate up
on a cold start while the feedback side is still off. Here the added current
is a copy of the mirror's own current, so it is zero while VREG is far below
its target and the pair steers the whole tail to the reference side, and it
grows only as the feedback side takes its share near regulation:

    xmpcopy nboost mirror vrect vrect sg13_lv_pmos w=3u l=4u ng=1
    xmnbd nboost nboost sink_en vss sg13_lv_nmos w=1u l=8u ng=1
    xmnbf dfb nboost sink_en vss sg13_lv_nmos w=2u l=8u ng=2
    xmnbr dref nboost sink_en vss sg13_lv_nmos w=2u l=8u ng=2

The sink current returns through the mirror, so the mirror current is the
feedback side's over (1 - k), where k is the copy ratio times the sink ratio
(0.6 to 0.86 in the variants below). The two sinks cancel at the pass gate,
so the amplifier's gain is unchanged while both cascodes carry 2.6 to 7 times
their current. The cascodes' higher Vgs leaves the input pair's drains
62 mV above the tail at slow_cold with 20 uA and a 1.10 V rail (87 mV in the
LDO as built), and the cascode-bias stack lengthened from 10 to 20 um
restores 79 mV. That is worth 4 deg: 47.3 deg with the short stack, 51.1 deg
with the long one (both k = 0.7). A larger tail alone, without the sinks,
raises the pair's transconductance with the cascodes' and gave 38.1 deg
(eight fingers, long stack).

ldo_loop figures are signoff sim at the three corners, both rows' loads and
rails; "signoff" marks transient figures from signoff sim of rf_start, rf_step,
rf_power_step, startup and iq at the three corners, the others are copies of
the rf_start runs with the LDO replaced (ngspice on the same decks, measured
by measure.rf_start), all on 2026-12-27.

| variant | ldo_loop, worst | rf_start VRECT peak, tt (today 1.314 V, at most 1.32 V) | rf_start, fast_hot | other |
|---|---|---|---|---|
| k 0.86, cascodes 24/1 um in three fingers | 55.6 deg | 1.3235 V (signoff) | VREG not settled (0.778 uA) | iq 7.09 uA; rf_step slow_cold ends with VREG at 0.47 V, the wide cascodes' bias charging slowly |
| k 0.6, stack 10 um | 45.9 deg | 1.319 V (signoff) | VREG not settled (0.244 uA) | iq 4.80 uA, power steps 9.35 mV, carrier_step 1.313 V (signoff) |
| k 0.7, stack 14 um | 50.4 deg | 1.3218 V | not run | |
| k 0.7, stack 20 um | 51.1 deg | 1.3225 V (signoff) | settled (signoff) | iq 5.27 uA, startup 1.90 us, power steps 8.41 mV, carrier_step 1.3133 V, slow_cold VRECT peak 1.357 V (signoff) |
| k 0.7, stack 20 um, Cc 4 pF | 52.1 deg | 1.3214 V | VREG not settled (0.286 uA) | slow_cold VRECT peak 1.357 V, released at 8.63 us |
| k 0.7, stack 20 um, Cc 3 pF | 49.7 deg | 1.3238 V | not run | |
| k 0.6, stack 20 um, Cc 4 pF | 47.4 deg | 1.3219 V | VREG not settled (0.362 uA) | |
| k 0.7, stack 20 um, Cc 4 pF, tail of five fingers | 51.0 deg | 1.3219 V | VREG not settled (0.426 uA) | |

The start is kept: the cold start releases at typical in 5.5 to 7.8 us (7.45
us today). But every variant lifts the rail's peak on the -6 dBm start at
typical from 1.314 V to 1.319 to 1.324 V, so cold_start_clamp, met at typical
today, is lost in seven of eight. In the LDO as built VREG sags while the rail
rises and then recharges during the rail's overshoot, the pass device carrying
about 28 uA as the peak builds; with k 0.7 and Cc 4 pF VREG is already near
its target and it carries 10 to 13 uA. At fast_hot that variant's VREG
overshoots to 1.10 V, undershoots, and recovers on the amplifier's slow
integrator (Cc over 0.6 times the pair's transconductance, an estimated 1.3 to
1.7 us), which leaves VREG unsettled at the end of the 7.5 us run in five of
six variants. Best figure: 55.6 deg (k 0.86), met, but cold_start_clamp at
typical and rf_start's settling at fast_hot break. Not built.
