ikaria efficiency: -6 dBm carrier, LDO off (tm = 001), 20 kohm on the rail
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
.param irect_start = 57.5u
.param vrect_start = 1.11
.include bench/fixture/start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) i(vload)
tran 50p 4u 2u 50p
wrdata efficiency.dat v(vrect) i(vload)
.endc
.end
