ikaria efficiency: carrier at {pin_dbm} dBm, LDO off (tm = 001), 20 kohm on the rail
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

* tester holds ldo_off; atest is left open
xdrv2 tm2 pin_driver level=0
xdrv1 tm1 pin_driver level=0
xdrv0 tm0 pin_driver level={vdd}
xpadt atest open_pad
vrefs vref_src 0 dc {vref}
rref vref_src vref 10k

* the only load, through an ammeter
vload vrect load 0
rload load 0 20k

* start near the operating point
* the settled rail on 20 kohm and its current, 20 kohm and about 2 uA of bias,
* limiter and reset
* Below -6 dBm each level has its own start, from short runs at typical
* (signoff sim with irect_start and vrect_start set by --at, 2026-12-25) that
* gave the store currents below against the load's current. The first tries
* were the model's rails on 20 kohm (0.579 and 0.811 V).
*   -10 dBm 30.5 uA at 0.580 V: +0.178 uA against 28.8 uA
*   -8 dBm 42.5 uA at 0.811 V: +0.217 uA against 40.6 uA
.func irect_start(celsius) {pin_dbm < -9 ? 30.5u : (pin_dbm < -7 ? 42.5u : 57.5u)}
.func vrect_start(celsius) {pin_dbm < -9 ? 0.580 : (pin_dbm < -7 ? 0.811 : 1.11)}
.param settle_end = 1u
.include bench/fixture/start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) i(vload)
tran 50p 3u 1.9u 50p
wrdata efficiency.dat v(vrect) i(vload)
.endc
.end
