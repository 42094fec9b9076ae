ikaria rf_power_step: settled at one carrier level, then stepped in 1 us to {to_dbm} dBm
* from -6 to +10 dBm, or from +10 to -6 dBm
.param from_dbm = {to_dbm > 0 ? -6 : 10}
.param from_amplitude = {sqrt(8 * 50 * 1m * pwr(10, from_dbm / 10))}
.param to_amplitude = {sqrt(8 * 50 * 1m * pwr(10, to_dbm / 10))}
.param carrier_rise = 5n
.param step_start = 1u
.param step_time = 1u
.func envelope(t) {(from_amplitude + (to_amplitude - from_amplitude) * max(0, min(1, (t - step_start) / step_time))) * min(1, t / carrier_rise)}
* trapezoidal integration: gear at 50 ps damps the Q-of-20 match by some
* percent of the port amplitude; trap at 50 ps stays within 0.3% of a 25 ps run
.option method=trap
.include bench/fixture/antenna.spice
.include bench/fixture/tester.spice
.include circuit/ikaria.spice

xdut rfa rfb vrect vreg rst_n vref tm2 tm1 tm0 atest 0 ikaria

xpad2 tm2 open_pad
xpad1 tm1 open_pad
xpad0 tm0 open_pad
xpadt atest open_pad
vrefs vref_src 0 dc {vref}
rref vref_src vref 10k
xtag vreg tag_load current=10u

* start settled at the first level
.param start_dbm = {from_dbm}
* run length: after a step up the rail settled within 2 us, but after a step
* down a 5 us run still moved by 1.4 uA of store current at slow_cold, and
* 8 us settles
.csparam stop_time = {to_dbm > 0 ? 4u : 8u}

* the pre-settle is gone when the step begins
.param settle_end = {step_start}
.include bench/fixture/start_table.spice
.include bench/fixture/start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(vreg) v(rst_n) v(rfa) v(rfb) v(xdut.xbridge.xa) v(xdut.xbridge.xb)
tran 50p $&stop_time 0 50p
wrdata rf_power_step.dat v(vrect) v(vreg) v(rst_n) v(rfa) v(rfb) v(xdut.xbridge.xa) v(xdut.xbridge.xb)
.endc
.end
