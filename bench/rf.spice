ikaria rf: whole circuit on the 915 MHz carrier at {pin_dbm} dBm, 10 uA tag load
* open-circuit amplitude sqrt(8 R P) for the available power into 50 ohm
.param available_dbm = {pin_dbm}
.param source_amplitude = {sqrt(8 * 50 * 1m * pwr(10, available_dbm / 10))}
.param carrier_rise = 5n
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

* start near the operating point
* A Norton source stands in for the bridge's DC output while the operating
* point is found, then fades out over 10 ns as the carrier takes over. Every
* loop then starts settled, which a bare .ic on the store does not give: the
* limiter and LDO amplifiers slew at about 0.1 and 0.02 V/us. The start values
* (rail current and voltage against pin_dbm) are the settled shunt current
* plus about 17 uA of other rail load, and the settled rail, from 5 us runs at
* typical with trapezoidal integration at 50 ps. At -10 dBm the rail rose from
* 0.60 V and fell from 0.75 V, and the start lies between.
.param irect_start = {pin_dbm < -8 ? 12u : (pin_dbm < -3 ? 38u : (pin_dbm < 2 ? 0.262m : (pin_dbm < 7 ? 0.550m : 1.370m)))}
.param vrect_start = {pin_dbm < -8 ? 0.67 : (pin_dbm < -3 ? 1.257 : (pin_dbm < 2 ? 1.2615 : (pin_dbm < 7 ? 1.2633 : 1.2661)))}
bstart 0 vrect i = ({irect_start} + 1m * ({vrect_start} - v(vrect))) * (time < 2n ? 1 : max(0, 1 - (time - 2n) / 8n))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(vreg) v(rfa) v(rfb) v(xdut.xbridge.xa) v(xdut.xbridge.xb) v(rst_n)
tran 50p 2.5u 1u 50p
wrdata rf.dat v(vrect) v(vreg) v(rfa) v(rfb) v(xdut.xbridge.xa) v(xdut.xbridge.xb) v(rst_n)
.endc
.end
