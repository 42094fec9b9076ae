ikaria rf: whole circuit on the 915 MHz carrier at {pin_dbm} dBm, 10 uA tag load
* open-circuit amplitude sqrt(8 R P) for the available power into 50 ohm
.param available_dbm = {pin_dbm}
.param source_amplitude = {sqrt(8 * 50 * 1m * pwr(10, available_dbm / 10))}
.param carrier_rise = 5n
.func envelope(t) {source_amplitude * min(1, t / carrier_rise)}
* trapezoidal integration: gear at 50 ps damps the Q-of-20 match by some
* percent of the port amplitude; trap at 50 ps stays within 0.3% of a 25 ps run
.option method=trap
.include bench/fixture/antenna.spice
.include bench/fixture/tester.spice
.include circuit/ikaria.spice

xdut rfa rfb vrect vreg rst_n vref tm2 tm1 tm0 atest 0 ikaria

* field conditions: test pins and atest open, reference from the bench
xpad2 tm2 open_pad
xpad1 tm1 open_pad
xpad0 tm0 open_pad
xpadt atest open_pad
vrefs vref_src 0 dc {vref}
rref vref_src vref 10k
xtag vreg tag_load current=10u

* start near the operating point, then run until the settled check holds
* Near -6 dBm the limiter's speed-up pair idles at a few nA, and its summing
* node (usum) settles with a time constant near 1 us from where the operating
* point left it, so those levels run longest. The pre-settle does not speed
* that node up. The last 0.5 us is measured.
.param start_dbm = {pin_dbm}
.param run_stop = {pin_dbm > -9 && pin_dbm < -3 ? 2.5u : 1.8u}
.param settle_end = {pin_dbm > -9 && pin_dbm < -3 ? 1u : 1.2u}
.csparam stop_time = {run_stop}
.csparam save_from = {run_stop - 0.6u}
.include bench/fixture/start_table.spice
.include bench/fixture/start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(vreg) v(rfa) v(rfb) v(xdut.xbridge.xa) v(xdut.xbridge.xb) v(rst_n)
tran 50p $&stop_time $&save_from 50p
wrdata rf.dat v(vrect) v(vreg) v(rfa) v(rfb) v(xdut.xbridge.xa) v(xdut.xbridge.xb) v(rst_n)
.endc
.end
