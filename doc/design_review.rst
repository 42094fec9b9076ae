Design review
=============

The plan of ikaria (blocks, ports, budgets and benches) was reviewed against
the specification and its locked rows before any circuit was designed. The
review worked by reading and hand calculation, without simulation, and looked
for failures in ordinary operation, at the limits and in mode changes, and in
the budgets. Each finding below has the case that fails, its severity, what was
done about it, and the bench figure that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - Limiter compensated at the shunt gate alone. At 10 uA of shunt current
       gm_shunt is about 300 uS against about 10 uS of rail conductance, so a
       dominant pole at the gate needs about 750 pF for 45 deg and the rail
       settles in about 10 us.
     - high
     - Miller capacitor and nulling resistor from the shunt gate to vrect. The
       shunt stage's gain splits the poles, and C_store becomes the second pole
       at gm_shunt/C_store, which rises with current.
     - limiter_loop.phase_margin_deg at 10 uA, 1 mA and 8 mA, every corner
       (row limiter_phase_margin)
   * - DR2
     - Carrier arriving at +10 dBm. The match charges C_store at about
       20 V/us, so the rail passes 1.32 V about 65 ns after power-up, before
       the bias runs, while a 0.5 uA OTA slews the shunt gate at about
       0.1 V/us.
     - high
     - The Miller capacitor of DR1 couples a fast rise of vrect onto the shunt
       gate, so the shunt turns on without bias.
     - rf_step.vrect_max_v (own row carrier_step, typical)
   * - DR3
     - Clamp peak above 1.32 V. With 8 mA in the shunt and 90 pF of store (a
       100 pF store at the bcs MIM corner) the ripple is about 49 mV peak to
       peak, and a 0.476 tap puts the onset at 1.2605 V, so the peak reaches
       1.316 to 1.330 V.
     - high
     - Tap ratio 0.480 (onset 1.250 V) and a 200 pF store, giving about
       1.31 V.
     - rf.vrect_max_v, the peak with ripple (rows clamp and clamp_mismatch),
       with rf.vrect_mean_v beside it
   * - DR4
     - A five-transistor OTA with an NMOS pair cannot pull its output below its
       tail, 0.1 to 0.4 V above vss. A shunt of 17 um or more then leaks 0.5 to
       128 uA, which alone can break the 8 uA quiescent row.
     - high
     - The limiter OTA has a PMOS input pair, so its output on the NMOS-mirror
       side pulls the gate to within tens of millivolts of vss. The budget
       carries 0.3 uA of shunt leakage.
     - iq.iq_ua (row quiescent) and limiter_loop.shunt_leak_ua at every corner
   * - DR5
     - DC-force benches at fast_hot force the pad to 1.32 V, above the
       1.25 V onset. Through 1 to 10 ohm of tester resistance the pad settles
       at 1.27 to 1.31 V with 5 to 15 mA in the shunt, so release_us never
       starts.
     - high
     - The force and leg codes raise lim_test, which moves the limiter tap to
       an onset of 1.40 V. The run and ldo_off codes keep 1.25 V, and the clamp
       stays armed in every mode.
     - startup.pad_ua and readback.pad_ua at fast_hot (rows startup and
       readback); the decode of lim_test for every code waits for the
       logic bench (logic.mismatches), which is not built yet
   * - DR6
     - Each port reaches VRECT plus one leg drop at +10 dBm, so M1 and the
       upper PMOS carry about 1.6 V across the channel, against the 1.5 V that
       the kit's lv models are rated to.
     - medium
     - Accepted as a stated limit. The Darlington pair removes the 2.1 V gate
       stress of a cross-connected bridge but not the channel voltage, and
       cascoded legs would cost drop and capacitance at -6 dBm. The onset stays
       at the bottom of its range and the clamp is fast.
     - rf.stress_v and rf_step.stress_v, stated in the datasheet
   * - DR7
     - A 0.25 pF chip share of the match leaves nothing to tune, since a
       series-L, shunt-C match absorbs at most 0.245 pF at 10 kohm, and corner
       shifts of 4 to 8% in device capacitance detune the one fixed match.
     - medium
     - The chip keeps at most 0.15 pF across the ports, mux and wiring
       included, and a fixed capacitor in the match takes the rest. The match
       is tuned once on the schematic and once on the extracted core.
     - efficiency.efficiency_pct and rf.port_amplitude_v at every corner
   * - DR8
     - CI would take about 44 minutes, mostly a 12-minute model bench rerun by
       a fault at three corners on two cores.
     - high
     - The model is split into a short bench (block runs, fit, model sweep),
       which the LDO divider fault aims at, and model_agreement with the three
       transistor RF runs. Faults run last on a share of the cores.
     - the timed CI run recorded in the README
   * - DR9
     - The efficiency budget left out what stays on in ldo_off: bias, limiter
       and reset draw about 2 uW at 0.87 V, 5% of the 37.6 uW that the row
       needs.
     - medium
     - The budget asks about 26.5% of the bridge alone. Only the 20 kohm power
       counts as output.
     - efficiency.efficiency_pct (rows efficiency and efficiency_stretch)
   * - DR10
     - The case assumed M2 charges the Darlington gate node X from rfb, so that
       nothing discharges it.
     - none (rejected)
     - In the topology of the reference paper M2 connects X to vss with its
       gate on the opposite port. It pulls X to vss in every half period in
       which that port is high, and the matched gate capacitances hold it in
       the other half. The plan now states M2's terminals.
     - rf.xa_min_v, rf.xa_max_v, rf.xb_min_v and rf.xb_max_v

The LDO loop, the VREG and reset stacks, the readback, the quiescent current
and the dropout closed on the review's arithmetic. The LDO needs a Miller
capacitor of about 14 to 25 pF for 45 deg at no load.

What simulation showed since
----------------------------

Two findings were judged on estimates that the first simulations proved wrong.
The fix of DR2 over-reaches: on an empty store the Miller capacitor lifts the
shunt gate with the rail, so the shunt turns on near a gate of 0.45 V and the
rail stalls at 0.64 V even at +10 dBm (rf_step.vrect_final_v, own row
carrier_step_rail, met since; doc/failures.md). The channel
voltage of DR6 is higher than its estimate of 1.6 V: rf.stress_v reads 2.20 V
at typical and 2.34 V at slow_cold, both at +10 dBm, because the port rises a
full diode-connected PMOS drop above the rail. It stays unmet (own row
device_stress, out of reach in signoff/pending).

Later change
------------

The limiter and the LDO each gained a ``sense`` port, the top of the block's
own feedback divider. The top level ties it to vrect (limiter) or vreg (LDO),
so the circuit is unchanged, and the loop benches break the loop there with a
series AC source. The divider is the only load on the sense pin, a few megohm
against the low impedance of the rail, so the series injection reads the loop
gain without a correction. This change was not reviewed separately.

The amux no longer leaves atest floating when no channel is selected: three
series NMOS, gated by the select complements, hold it at vss (see
doc/failures.md, atest pumped up by the off RF gates). Each RF gate's off
diffusion still loads its port with about 1 fF. The change was not reviewed
by a separate reader; rf.vreg_error_mv at +10 dBm (rows regulation and clamp)
covers it.

Second review: start-up, settling, stress and steps
---------------------------------------------------

A second reading of the plan, again without simulation, raised four cases.
Each was then run on the first cut, and each held.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR11
     - A tag starting in a weak field. With the store empty and -6 dBm
       applied, the limiter's Miller capacitor lifts the shunt gate with the
       rail before the bias runs, and the shunt takes all the bridge gives.
       Seen in rf_start at typical: the rail stalls at 0.44 V.
     - high
     - An 80 fF capacitor from the rail kicks the bias start-up node, so the
       core runs by a rail of 0.6 to 0.7 V on a carrier ramp, and a hold pulls
       the shunt gate to vss until a comparator on the limiter's divider sees
       the rail above about 0.97 V (DR16).
     - rf_start.release_us and rf_start.vreg_error_mv at typical and
       slow_cold (own rows cold_start_release and cold_start_regulation)
   * - DR12
     - RF runs passing on stored charge. Started at 1.20 V, a 200 pF store
       that supplies 7 uA of a 15 uA load falls 35 mV/us, and VREG still
       passes after 4 us. Efficiency has the same hazard.
     - high
     - rf, efficiency and rf_power_step fail their measure unless the
       store's C dV/dt over the measuring window is within 2% of the rail's
       load, and VREG's likewise. For rf the load is taken as the 10 uA tag
       alone, which is stricter than the true rail load.
     - measure/settle.py and its tests; every RF run of signoff run
   * - DR13
     - Bridge devices above their rating at +10 dBm. The ports rise a full
       PMOS drop above the rail, and nothing limits the port swing.
       rf.stress_v reads 2.20 V at typical and 2.34 V at slow_cold.
     - high
     - Open (own row device_stress, out of reach in signoff/pending). Port
       shunts driven from the shunt gate would need about 6,000 um a port,
       far beyond the 0.15 pF input budget (DR19).
     - rf.stress_v at +10 dBm, every corner (own row device_stress)
   * - DR14
     - VREG following a fast rise of the rail. The LDO's Miller capacitor
       ties the pass gate to VREG, and a 0.4 uA OTA corrects only about
       20 mV/us. In rf_power_step at typical (-6 to +10 dBm in 1 us) VREG
       peaked at 1.13 V.
     - high
     - Current-buffer compensation: the capacitor from VREG drives the
       cascode source of the OTA, and the pass gate keeps only its own
       capacitance to the rail.
     - rf_power_step.vreg_error_mv, both directions, typical and slow_cold
       (own rows power_step_up and power_step_down)

Review of the start-up, limiter and LDO changes
-----------------------------------------------

The changes of DR11 to DR14 were given to a reviewer who had no part in
them, together with the specification and the plan. The reviewer worked from
short scratch simulations (some with ideal stand-ins, which stay out of the
product) and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR15
     - Limiter slew too low for a carrier step. At slow_cold from -6 to
       +10 dBm in 1 us, the peak rail was 1.438 V with today's 0.1 V/us,
       1.342 V with ten times the tail and 1.317 V with forty times (16 uA).
       A replica of the shunt current adds nothing on the way up, because the
       shunt carries only 3.7 uA at a 0.40 V gate.
     - high
     - A replica of 1/50 of the shunt current is added to the amplifier's
       tail, and a second 100 nA pair with a 9 mV dead zone adds forty times
       its output on a positive error. Both cost nothing while the shunt is
       off and the rail below its onset. A 1/25 replica limit-cycled by
       +-7 mV at +10 dBm (doc/failures.md).
     - rf_power_step.vrect_max_v, typical and slow_cold (own rows
       power_step_up_clamp and power_step_down_clamp)
   * - DR16
     - Hold-off released when the bias runs. After release the 4 pF Miller
       capacitor lifts the gate with the rail (about 10 uA of injection at the
       +10 dBm arrival rate of 2.6 V/us), so the rail clamps 0.3 to 0.45 V
       above the release level. An early release at fast_hot (0.45 V) left the
       rail at 1.106 V after 2 us with no reset release.
     - medium
     - Released by a PMOS-pair comparator on t3 (0.571 of the rail) against
       vref, at about 0.97 V, while the Miller current still flows through the
       nulling resistor.
     - rf_step.vrect_final_v at every corner (own row carrier_step_rail)
   * - DR17
     - Carrier falling from +10 to -6 dBm in 1 us at slow_cold. The shunt
       stays on, the rail falls from 1.262 to 1.094 V and VREG to 0.873 V,
       near the 0.84 V reset threshold.
     - high
     - The shunt replica of DR15 speeds the gate down as well, and the LDO
       change of DR14 holds VREG while the rail dips. The power-step run lasts
       8 us, so VREG and the rail have turned back and settled.
     - rf_power_step at to_dbm = -6 (own rows power_step_down and
       power_step_down_clamp)
   * - DR18
     - The plan's route to 1.5 V of device stress by smaller leg drops. At
       slow_cold the upper PMOS needs about 0.4 V of threshold offset, while
       at fast_hot even 0.25 V makes the blocking devices leak 33 uA (PMOS)
       and 82 uA (M1), more than the 38 uA that the bridge rectifies at
       -6 dBm.
     - medium
     - Not taken. An offset would have to follow the threshold voltage to
       about 30 mV at every corner.
     - rf.stress_v (own row device_stress)
   * - DR19
     - Port shunts on the shunt gate. Holding the -6 dBm port amplitude at
       +10 dBm needs about 750 ohm across the ports, but at the shunt gate's
       0.33 V each port shunt would need about 6,000 um (3.6 pF). A 100 um
       trial gave 1.89 V of stress and a rising amplitude. The port shunts
       also conduct like a lower leg, which lifts the port waveform.
     - high
     - Port shunts need a drive of their own, ahead of the main shunt.
       Not built yet.
     - rf.stress_v (own row device_stress)
   * - DR20
     - Port shunts in leg test. A port shunt whose source falls below vss
       conducts beside M1 whatever its gate does, so the lower-leg drop read
       26 mV (typical) to 40 mV (fast_hot) low, while the readback error row
       still passes.
     - medium
     - Holds for any port shunt to vss. Not built yet.
     - readback.leg_drop_v against the bridge alone, once port shunts exist
   * - DR21
     - A cascode on one side of the LDO amplifier shifts VREG by 10 to 23 mV
       at no load, because the pair's drains no longer match.
     - medium
     - Cascodes on both sides of the pair. ldo_loop fails unless VREG lies
       within 15 mV of 1.0 V.
     - ldo_loop.vreg_v, every corner (row ldo_phase_margin runs it)
   * - DR22
     - The settled check fails the settled slow_cold run at -6 dBm: the rail
       rises 3.3 mV/us (0.65 uA) and VREG 2.6 mV/us (0.31 uA).
     - medium
     - The RF benches cancel 80% of the store for their first microsecond
       with a fading bench source, so the rail reaches the bridge's own
       operating point before the measuring window, and start from a table
       of rails and currents.
     - every RF run of signoff run
   * - DR23
     - measure/loop.py read only the first unity crossing, so a loop gain
       with a peak of 2 at 1 MHz and -178 deg read 89.8 deg.
     - low
     - The worst phase margin over every unity crossing, and the gain margin
       beside it, with that case among the tests.
     - tests/test_loop.py
   * - DR24
     - CPU time. rf_start needs about 12 us of carrier (about 10 CPU minutes
       a run), and the power steps and longer settling add more.
     - low
     - Corners of the long runs limited to typical and slow_cold, and CI
       timed on a clean clone.
     - the CI time in the README

The circuits that answered DR15, DR16, DR21 and DR14 were designed after
this review and were not reviewed again as built: the limiter's replica and
boost, the hold comparator, and the LDO's 5 pF current-buffer compensation
with its cascode bias and dref clamp. The power-step, start-up and loop
benches listed above are what covers them.

Review of port-side limiting
----------------------------

Port shunts with a drive of their own (attempt 3 in
doc/attempts/device_stress.md) were given to another reviewer who had no part
in them, with the specification and the plan. The reviewer worked from short
scratch simulations on the extracted bridge and limiter and from hand
calculation. The shunts were not built into the product, so every finding
below stands against that attempt and against any port-side limiter that
follows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR25
     - The port path lies inside the limiter loop but outside limiter_loop,
       which feeds the rail from a DC current with idle ports. After a
       0.5 dB carrier step at +10 dBm the rail rang at 4.8 MHz (fast_hot)
       and 7.3 MHz (slow_cold) with a damping ratio of about 0.1. The port
       path had 36 to 200 times the rail shunt's transconductance behind a
       drive pole at 1 to 3.5 MHz.
     - high
     - Not built. A port-side limiter needs its drive pole well above the
       Miller loop's crossover and a bench of its own: a carrier step on a
       settled rf run, with a row on the decay, at every corner.
     - none yet (rows port_limiting_tt, port_limiting_slow_cold and
       port_limiting_fast_hot, out of reach in signoff/pending)
   * - DR26
     - Port shunts in saturation at the port's peak: 1.25 mA with 1.75 V
       across a 40 um device, the hot-carrier case, which stress_v does not
       show.
     - medium
     - Not built. A cascode on each port shunt, its gate on vrect, would
       keep each device under about 0.9 V.
     - none yet
   * - DR27
     - Port shunts do not act on the carrier's arrival: their drive is still
       low when the rail first clamps (rf_step stress 2.005 V at typical).
     - medium
     - Not built.
     - rf_step.stress_v
   * - DR28
     - The port shunts' 12 to 14 fF detune the match: efficiency 20.7% at
       typical against 24.6%, and 26.6% with the fixed capacitor at 64 fF.
     - medium
     - Not built. Any port-side device enters the 0.15 pF input budget and
       the match is retuned with it.
     - efficiency (row efficiency)
   * - DR29
     - With a port shunt beside M1, leg test reads the lower-leg drop 12 mV
       (typical) to 14 mV (fast_hot) low while the readback row still passes.
     - low
     - Not built. The lower leg in test would be stated as M1 in parallel
       with the port shunt.
     - readback against bridge_dc
