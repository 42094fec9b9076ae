Design review
=============

The plan, its later changes (DR rows) and the landed tree (LR rows) were read
against the specification and worked through by hand, with short scratch runs
outside the benches where a row quotes one, and every fault that could be
shown is below with the row of signoff/ikaria.toml or the bench that covers it.
The sense ports, the hold-down of atest and the circuits that answered DR14 to
DR16 and DR21 were not reviewed again as built, so the rows named against those
findings are all that covers them.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 20

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1. Limiter compensated at the shunt gate alone
     - At 10 uA of shunt current gm_shunt is about 300 uS against about 10 uS
       of rail conductance, so a dominant pole at the gate needs about 750 pF
       for 45 deg and the rail settles in about 10 us.
     - high
     - Miller capacitor and nulling resistor from the shunt gate to vrect,
       which split the poles. C_store becomes the second pole at
       gm_shunt/C_store, which rises with current.
     - limiter_phase_margin (limiter_loop at 10 uA, 1 mA and 8 mA, every
       corner)
   * - DR2. Clamp too slow for a carrier arriving at +10 dBm
     - The match charges C_store at about 20 V/us, so the rail passes 1.32 V
       about 65 ns after power-up, before the bias runs, while a 0.5 uA OTA
       slews the shunt gate at about 0.1 V/us.
     - high
     - The Miller capacitor of DR1 couples the rise of vrect onto the shunt
       gate. On an empty store it turned the shunt on too early and stalled
       the rail at 0.64 V, which the hold of DR11 and DR16 ends
       (doc/failures.md).
     - carrier_step (rf_step.vrect_max_v) and carrier_step_rail
       (rf_step.vrect_final_v), every corner
   * - DR3. Clamp peak above 1.32 V from ripple and tap ratio
     - With 8 mA in the shunt and 90 pF of store (100 pF at the bcs MIM
       corner) the ripple is about 49 mV peak to peak, and a 0.476 tap puts
       the onset at 1.2605 V, so the peak reaches 1.316 to 1.330 V.
     - high
     - Tap ratio 0.480 (onset 1.250 V) and a 200 pF store, giving about
       1.31 V.
     - clamp and clamp_mismatch (rf.vrect_max_v with the ripple, and
       rf.vrect_mean_v beside it)
   * - DR4. An NMOS-pair OTA cannot turn the shunt off
     - Its output stops at the tail, 0.1 to 0.4 V above vss, where a shunt of
       17 um or more leaks 0.5 to 128 uA, enough alone to break the 8 uA
       quiescent row.
     - high
     - PMOS input pair, whose output on the mirror side pulls the shunt gate
       to within tens of millivolts of vss. The budget carries 0.3 uA of
       shunt leakage.
     - quiescent (iq.iq_ua at typical, the whole circuit with the shunt's
       leakage in it). limiter_loop prints idle_ua, the ground current of an
       idle limiter at 1.20 V, at every corner without a row. The shunt's
       leakage alone is no longer printed.
   * - DR5. DC-force benches drive the pad into the clamp at fast_hot
     - Forced to 1.32 V, above the 1.25 V onset, through 1 to 10 ohm of
       tester resistance, the pad settles at 1.27 to 1.31 V with 5 to 15 mA
       in the shunt, so release_us never starts.
     - high
     - The force and leg codes raise lim_test, which moves the onset to
       1.40 V. The run and ldo_off codes keep 1.25 V, and the clamp stays
       armed in every mode.
     - startup and readback at fast_hot, which print pad_ua, and logic_bench
       (logic.mismatches over all eight codes, lim_test included), with the
       planted fault testmode_leg_codes
   * - DR6. Bridge devices above the lv rating
     - Each port reaches VRECT plus one leg drop, so the plan put about 1.6 V
       across M1 and the upper PMOS at +10 dBm, against the 1.5 V of the
       kit's lv devices. The runs give more (DR13).
     - medium
     - First taken as a stated limit, because the pair was thought to remove
       the 2.1 V gate stress of a cross-connected bridge and cascoded legs
       would cost drop and capacitance at -6 dBm. The pair does not split the
       swing (LR1), so the limit is no longer accepted and the row stays open
       with DR13.
     - device_stress (rf.stress_v at +10 dBm, every corner), unmet and
       listed in signoff/pending
   * - DR7. Chip's share of the match capacitance too large
     - A series-L, shunt-C match absorbs at most 0.245 pF at 10 kohm, so a
       0.25 pF chip share leaves nothing to tune, and corner shifts of 4 to
       8% in device capacitance detune the one fixed match.
     - medium
     - At most 0.15 pF across the ports, mux and wiring included, and a fixed
       capacitor in the match for the rest. The match is tuned on the
       schematic and again on the extracted core.
     - efficiency (efficiency.efficiency_pct, typical) and
       rf.port_amplitude_v at every corner
   * - DR8. CI time
     - A fault aimed at the model row would rerun the whole model bench, with
       its transistor RF runs, at three corners on a share of the cores.
     - high
     - The model is split into a short bench model (block runs, fit, model
       sweep), at which the LDO divider fault aims, and model_agreement with
       the three transistor RF runs.
     - The clean-clone CI run and its table of run times in the README. CI is
       still over its aim (LR7, LR13).
   * - DR9. Efficiency budget left out what stays on in ldo_off
     - Bias, limiter and reset draw about 2 uW at 0.87 V, 5% of the 37.6 uW
       that the row needs.
     - medium
     - The budget asks about 26.5% of the bridge alone, and only the power in
       20 kohm counts as output.
     - efficiency and efficiency_stretch (efficiency.efficiency_pct)
   * - DR10. Nothing discharges the Darlington gate node X
     - The case assumed that M2 charges X from rfb.
     - none (rejected)
     - In *A high-efficiency CMOS Darlington-pair type bridge rectifier for
       driving RFID tag chips* (title translated from Korean), section 2 and
       its Fig. 1, M2 connects X to vss with its gate on the opposite port, so
       it pulls X to vss in every half period in which that port is high. The
       plan now states M2's terminals.
     - rf.xa_min_v, rf.xa_max_v, rf.xb_min_v and rf.xb_max_v, printed
       without a row
   * - DR11. Start in a weak field
     - With the store empty and -6 dBm applied, the Miller capacitor lifts
       the shunt gate with the rail before the bias runs, and the shunt takes
       all that the bridge gives (rf_start at typical, rail stalled at
       0.44 V).
     - high
     - An 80 fF capacitor from the rail kicks the bias start-up node, so the
       core runs from a rail of 0.6 to 0.7 V, and a hold keeps the shunt gate
       at vss until the rail passes about 0.97 V (DR16).
     - cold_start_release and cold_start_regulation (rf_start, typical and
       slow_cold)
   * - DR12. RF runs passing on stored charge
     - Started at 1.20 V, a 200 pF store that supplies 7 uA of a 15 uA load
       falls 35 mV/us, and VREG still passes after 4 us. Efficiency has the
       same hazard.
     - high
     - rf, efficiency and rf_power_step fail their measure unless C dV/dt of
       the store over the measuring window is within 2% of the rail's load,
       and that of VREG likewise. rf takes the load as the 10 uA tag alone,
       which is stricter than the true rail load.
     - measure/settle.py with tests/test_settle.py, in every RF run
   * - DR13. Bridge devices above their rating at +10 dBm
     - The ports rise a full PMOS drop above the rail and nothing limits their
       swing. rf.stress_v in the clean-clone CI run on tree 85214ea is 2.15 V
       at slow_cold, 2.047 V at typical and 1.93 V at fast_hot at +10 dBm,
       and 1.863, 1.764 and 1.676 V at -6 dBm.
     - high
     - None built. Three attempts at port-side limiting are recorded in
       doc/attempts/device_stress.md. The best was stopped for its loop
       (DR25), and the others are DR19 and a shunt across the ports.
     - device_stress and port_limiting_tt, port_limiting_slow_cold and
       port_limiting_fast_hot (rf.stress_v at +10 dBm), all unmet and listed
       in signoff/pending
   * - DR14. VREG follows a fast rise of the rail
     - The LDO's Miller capacitor ties the pass gate to VREG, and a 0.4 uA OTA
       corrects only about 20 mV/us. rf_power_step at typical (-6 to +10 dBm
       in 1 us) peaked VREG at 1.13 V.
     - high
     - Current-buffer compensation. The capacitor from VREG drives the
       cascode source of the OTA, and the pass gate keeps only its own
       capacitance to the rail.
     - power_step_up and power_step_down (rf_power_step.vreg_error_mv,
       typical and slow_cold)
   * - DR15. Limiter slew too low for a carrier step
     - From -6 to +10 dBm in 1 us at slow_cold, scratch runs peaked the rail
       at 1.438 V with a 0.1 V/us gate slew, 1.342 V with ten times the tail
       and 1.317 V with forty times (16 uA). A shunt replica alone adds nothing
       on the way up, because the shunt carries only 3.7 uA at a 0.40 V gate.
     - high
     - A 1/50 replica of the shunt current, held to 4 to 10 uA (LR14),
       joins the amplifier's tail, and a 100 nA pair with a 9 mV dead zone
       adds forty times its output on a positive error. A 1/25 replica limit-cycled by +-7 mV at +10 dBm
       (doc/failures.md).
     - power_step_up_clamp and power_step_down_clamp
       (rf_power_step.vrect_max_v, typical and slow_cold)
   * - DR16. Hold-off released when the bias runs
     - After release the 4 pF Miller capacitor lifts the gate with the rail
       (about 10 uA at the +10 dBm arrival rate of 2.6 V/us), so the rail
       clamps 0.3 to 0.45 V above the release level. A release at 0.45 V left
       the rail at 1.106 V after 2 us at fast_hot with the reset asserted.
     - medium
     - Released by a PMOS-pair comparator on t3 (0.571 of the rail) against
       vref at about 0.97 V, while the Miller current still flows through the
       nulling resistor.
     - carrier_step_rail (rf_step.vrect_final_v, every corner)
   * - DR17. Carrier falling from +10 to -6 dBm in 1 us at slow_cold
     - The shunt stays on, the rail falls from 1.262 to 1.094 V and VREG to
       0.873 V, near the 0.84 V reset threshold.
     - high
     - The replica of DR15 also speeds the gate down, and the LDO of DR14
       holds VREG through the dip. The 8 us run lets both settle again.
     - power_step_down and power_step_down_clamp (rf_power_step at
       to_dbm = -6)
   * - DR18. Smaller leg drops by a fixed offset
     - At slow_cold the upper PMOS needs about 0.4 V of offset, while at
       fast_hot 0.25 V already makes the blocking devices leak 33 uA (PMOS)
       and 82 uA (M1), more than the 38 uA that the bridge rectifies at
       -6 dBm.
     - medium
     - Not taken, because a fixed offset would have to follow the threshold
       to about 30 mV at every corner. An offset set by a replica is LR1's
       fix.
     - device_stress (rf.stress_v)
   * - DR19. Port shunts on the shunt gate
     - Holding the -6 dBm port amplitude at +10 dBm needs about 750 ohm
       across the ports, about 6,000 um (3.6 pF) of port shunt at the gate's
       0.33 V. A 100 um scratch trial gave 1.89 V and a rising amplitude (its
       corner and run are not on record), because a port shunt also conducts
       like a lower leg.
     - high
     - Port shunts need a drive of their own, ahead of the main shunt. Not
       built (doc/attempts/device_stress_1.md).
     - device_stress and the port_limiting rows, unmet
   * - DR20. Port shunts in leg test
     - A port shunt whose source falls below vss conducts beside M1 whatever
       its gate does, so the lower-leg drop reads 26 mV (typical) to 40 mV
       (fast_hot) low while the readback row still passes.
     - medium
     - Holds for any port shunt to vss. Not built.
     - readback.leg_drop_v against the bridge alone, once a port shunt is
       built
   * - DR21. One-sided cascode in the LDO amplifier
     - A cascode on one side of the pair shifts VREG by 10 to 23 mV at no
       load, because the pair's drains no longer match.
     - medium
     - Cascodes on both sides of the pair.
     - ldo_phase_margin (ldo_loop, every corner), which fails unless vreg_v
       lies within 15 mV of 1.0 V
   * - DR22. Settled check fails a settled slow_cold run at -6 dBm
     - The rail rises 3.3 mV/us (0.65 uA) and VREG 2.6 mV/us (0.31 uA).
     - medium
     - The RF benches cancel 80% of the store for their first microsecond
       with a fading bench source, and start from a table of rails and
       currents (bench/fixture/start.spice).
     - every RF run, through the settled check of DR12
   * - DR23. Loop margin read at the first unity crossing only
     - A loop gain with a peak of 2 at 1 MHz and -178 deg read 89.8 deg.
     - low
     - The worst phase margin over every unity crossing, with the gain margin
       beside it.
     - tests/test_loop.py
   * - DR24. CPU time of the long runs
     - rf_start, the power steps and longer settling add long runs to CI.
     - low
     - rf_start runs at every corner for as long as each corner needs (9,
       16 and 26 us), and rf_power_step at typical and slow_cold for 4 us up
       and 8 us down. These rows start first in a whole run.
     - The README's CI table and doc/ci_budget.md. CI is still over its aim
       of 100 CPU-minutes (LR7, LR13).
   * - DR25. Port path outside limiter_loop
     - In scratch runs of the third port-side attempt a 0.5 dB carrier step
       at +10 dBm left the rail ringing at 4.8 MHz (fast_hot) and 7.3 MHz
       (slow_cold) with a damping ratio of about 0.1. The port path had 36 to
       200 times the rail shunt's transconductance behind a drive pole at 1
       to 3.5 MHz, and limiter_loop feeds the rail from a DC current with
       idle ports.
     - high
     - Not built. A port-side limiter needs its drive pole well above the
       Miller loop's crossover, and a bench of its own.
     - Open. The port_limiting rows, unmet in signoff/pending, and a carrier
       step on a settled rf run with a row on its decay at every corner,
       which is not yet built.
   * - DR26. Port shunts in saturation at the port's peak
     - 1.25 mA with 1.75 V across a 40 um device, a hot-carrier case that
       stress_v does not show.
     - medium
     - Not built. A cascode on each port shunt, its gate on vrect, would keep
       each device under about 0.9 V.
     - Open, with no row yet.
   * - DR27. Port shunts miss the carrier's arrival
     - Their drive is still low when the rail first clamps (rf_step stress
       2.005 V at typical).
     - medium
     - Not built.
     - rf_step.stress_v, printed without a row (LR10)
   * - DR28. Port shunts detune the match
     - Their 12 to 14 fF gave 20.7% efficiency at typical against 24.6%, and
       26.6% with the fixed capacitor at 64 fF.
     - medium
     - Not built. Any port-side device enters the 0.15 pF input budget and the
       match is retuned with it.
     - efficiency
   * - DR29. Port shunt beside M1 in leg test
     - The lower-leg drop reads 12 mV (typical) to 14 mV (fast_hot) low while
       the readback row still passes.
     - low
     - Not built. The lower leg in test would be stated as M1 in parallel
       with the port shunt.
     - readback.leg_drop_v, once a port shunt is built
   * - LR1. The Darlington pair does not split the swing
     - M2 pulls X to vss every cycle (X within -0.15 and +0.01 V), so M1's
       channel and gate-drain and M2's gate-source each carry the whole port
       peak, 2.0 to 2.07 V at +10 dBm at typical.
     - high
     - Not built. Both legs switch-like at their peaks by replica-set offsets
       (upper gates below the rail, X above vss), an onset set from the
       carrier's strength and port-side limiting.
     - device_stress, unmet. Open: rows device_stress_low and device_soa
       (1.5 V drain-source, 1.6 V on every pair), not yet built.
   * - LR2. Stress figure leaves out the mux and -6 dBm
     - The mux's RF switches hold 0 V on the gate against the port's peak
       (NMOS) and the rail against its trough (PMOS, 1.85 V), and no row
       bounds -6 dBm.
     - medium
     - Not done. stress_v is to cover every device on the ports.
     - Open. rf prints stress_v at -6 dBm without a row, and measure/rf.py
       takes the bridge and the shunt only. device_stress_low and device_soa
       will cover it.
   * - LR3. The clamp misses a returning carrier
     - The shunt gate sits at vss through a reader's low, so after a 3.3 us
       low at 90% depth a +10 dBm carrier took the rail to 1.46 V at typical
       (reader-modulation runs outside the benches).
     - high
     - Not built. A shunt held ready through a low, or a fast path on a
       rising rail.
     - Open: rf_dip rows dip_clamp, dip_regulation and dip_reset, not yet
       built.
   * - LR4. The store does not carry a delimiter
     - 200 pF at about 14 uA lasts about 4 us before the LDO drops out, so at
       -6 dBm the reset falls in every 12.5 us delimiter.
     - high
     - Not built. A larger store, a reservoir or less load during the low,
       sized as in LR12.
     - Open: rf_delimiter rows, not yet built.
   * - LR5. carrier_step's margin under the offset budget
     - rf_step peaks at 1.311 V at fast_hot on nominal devices, and the 15 mV
       of limiter offset and divider error (3 sigma) move it one for one.
     - medium
     - Not done. An earlier hold release or a lower onset, or rf_step with
       mismatch samples at fast_hot.
     - carrier_step, nominal devices only. Open: an rf_step row with mismatch
       samples at fast_hot, not yet in signoff/ikaria.toml.
   * - LR6. Start table keyed on the corner's supply
     - fast_hot_low takes slow_cold's rows (at -10 dBm 278 mV from the
       settled rail), so rf and efficiency cannot run at the crossings.
     - low to medium
     - The start rows are picked by the circuit's temperature (the kit's
       temper in the start source), and every corner of the signoff and
       crossings configurations pairs its process with one temperature, which
       tests/test_start_table.py holds them to.
     - rf at -6 dBm at the four crossings (make crossings, doc/crossings.md).
   * - LR7. CI does not fit a 2-core machine
     - 291 CPU-minutes a run against 120 minutes of CI time.
     - high
     - The bridge and limiter simulated with their fingers merged, RF runs
       as long as their settled check needs and no longer, and the longest
       rows first (doc/ci_budget.md). The clean-clone CI run took 128
       CPU-minutes (tree 5ab4c9b); it now takes 222.6 (tree 3eb3ea1), on a
       slower machine and with the longer rf_start, over 160.
     - The README's CI table. The aim of 100 CPU-minutes stays open
       (ci_cpu_minutes in signoff/pending).
   * - LR8. The LDO's output plates cannot be drawn
     - Four cap_cmim plates of 16,667 um2 against the 5,625 um2 of MIM.g.
     - medium
     - Twelve plates of 74.48 um (5,547 um2 each, 99.99 pF in all from the
       kit's cap_cmim model at typical).
     - ldo_loop, iq, startup and readback at every corner in CI. The LDO is
       not drawn yet, so no DRC sees the plates.
   * - LR9. An onset that falls with the shunt current
     - The clamp's slope is about 0.13 ohm (1.257 V at -6 dBm, 1.258 V at
       +10 dBm). An onset that falls 0.1 V over 8 mA adds -12.5 ohm, so the
       rail leaves any point on the falling part within about 3 ns and a
       3.3 us low at 0 dBm takes it to about 0.9 V.
     - high
     - An onset set from the carrier's strength (the port peak), which falls
       as the rail falls. Not built.
     - Open. Today's onset is fixed (rf.vrect_mean_v at -6 and +10 dBm), and
       limiter_loop is to show the clamp's slope positive once the onset
       moves.
   * - LR10. Stress peaks at every carrier return
     - Through a low the shunt carries nothing, an onset that follows the
       carrier is at its top and a port limiter's drive is low, so each
       return gives about 1.72 to 1.90 V with the first two levers of LR1
       alone, up to 160,000 times a second.
     - high
     - Not done. stress_v printed and device_soa held in every RF bench.
     - rf_step, rf_power_step and rf_start print stress_v without a row.
       Open: device_soa in those benches and in rf_dip.
   * - LR11. A shunt gate held near threshold through a low
     - The 45 um shunt leaks 0.26 uA at fast_hot with 34 mV on its gate, about
       95 mV a decade, so 0.2 V draws about 15 uA and the store falls below
       the reset within a 3.3 us low.
     - medium to high
     - A fast path from the rising rail that draws nothing at rest, and any
       hold current counted at fast_hot in the budgets. Not built.
     - Open: the rf_dip and rf_delimiter rows at fast_hot. quiescent holds
       iq only at typical.
   * - LR12. Ride-through store sized for the wrong low and corner
     - The longest data-0 low is 13.125 us at Tari 25 us, longer than the
       12.5 us delimiter, and at the capacitors' low corner with 2 uA of
       offset-leg leakage the rail needs about 650 to 750 pF. That store
       moves the slow_cold release from 8.56 us to about 20 us.
     - medium
     - Not built. The ride-through bench runs 13.125 us, and the store is
       sized at bcs with the fast_hot rail current.
     - Open: rf_delimiter rows, not yet built, with cold_start_release for
       the larger store.
   * - LR13. No CPU time left for the reader-field runs
     - At about 2 CPU-minutes a simulated microsecond, rf_start at fast_hot,
       six dip runs, three ride-through runs and longer starts add some 105
       to 135 CPU-minutes to a budget of 160.
     - high
     - Today's content is at 128 CPU-minutes, not 100. The runs of the
       reader-field rows are priced in doc/ci_budget.md.
     - Open (ci_cpu_minutes in signoff/pending).
   * - LR14. Limiter loop broken at its sense pin
     - Broken at the shunt's gate: 5 deg at 1 mA, 33 deg at 8 mA, through
       the replica's tail current.
     - high
     - 21 kohm holds that current to 4 to 10 uA.
     - limiter_phase_margin, limiter_phase_margin_between, limiter_ring
   * - LR15. LDO loop broken at its sense pin
     - Broken at the pass gate: 29.7 deg at worst.
     - high
     - Miller lead, 2 pF and 0.28 Mohm, pass gate to VREG: 62.0 deg at worst.
       Slower start.
     - ldo_phase_margin, ldo_phase_margin_rail
   * - LR16. Reset on a fast fall of VREG
     - VREG falling within microseconds: rst_n asserts late; at slow_cold,
       not at all down to 0.4 V (scratch runs).
     - medium
     - None in the circuit: no row sets it. Pin table narrowed.
     - Not covered.
