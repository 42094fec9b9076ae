# ldo_phase_margin, attempt 2: more current in the cascodes

Two sinks from ib, seven fingers of 1/8 um each, at dfb and dref add about
0.5 uA (typical) to each cascode, and the cascodes grow to three 8/1 um
fingers to keep their Vgs:

    xmnbf dfb ib sink_en vss sg13_lv_nmos w=7u l=8u ng=7
    xmnbr dref ib sink_en vss sg13_lv_nmos w=7u l=8u ng=7
    xmncfb mirror vcas dfb vss sg13_lv_nmos w=24u l=1u ng=3
    xmncref gate vcas dref vss sg13_lv_nmos w=24u l=1u ng=3

signoff sim on 2026-12-26, three corners:

| figure | attempt | LDO as built |
|---|---|---|
| ldo_loop, worst of both rows | 55.9 deg (typical, no load, 1.32 V) | 29.7 deg |
| iq at typical | 5.02 uA | 3.97 uA |
| VREG over 30 mismatch samples (ldo_loop, typical, 10 uA), sigma | 3.08 mV | 1.69 mV |
| startup, slow_cold | 7.19 us | 1.79 us |
| rf_step, vrect_max_v at fast_hot (carrier_step, at most 1.32 V) | 1.3219 V | 1.313 V |
| rf_start, slow_cold | released at 13.7 us, VREG not settled at 17 us | released at 9.0 us |
| rf_start, fast_hot | VREG not settled at 7.5 us | settled |
| rf_power_step, worst of both steps | 10.5 mV | 9.75 mV |

Ten fingers with four 8/1 um cascode fingers and a 20/8 um mirror gave
57.0 deg and 5.79 us (signoff sim). A switch from fb in series with each
sink, which turns the sinks off while VREG is low, gave 55.4 deg (scratch
copies of ldo_loop) and released rf_start at slow_cold at 15.7 us, still
unsettled. The sinks leave a standing current in the mirror, so once the
capacitor cuts the cascode off the pass gate is pulled up, and VREG rises at
the tail current over the capacitor. Best figure: 55.9 deg, met, but
carrier_step and the cold-start rows break. Not built.
