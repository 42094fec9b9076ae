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
carrier_step_rail, open in signoff/pending; doc/failures.md). The channel
voltage of DR6 is higher than its estimate of 1.6 V: rf.stress_v reads 2.20 V
at typical and 2.34 V at slow_cold, both at +10 dBm, because the port rises a
full diode-connected PMOS drop above the rail. It stays open in
signoff/pending (device-stress).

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
