* model in the antenna fixture at {pin_dbm} dBm available, LDO off, 20 kohm on
* the rail as the only load
* The command adds the model instance, with the quiescent law of the LDO-off
* block run in place of the LDO-on one.
.param available_dbm = {pin_dbm}
.param source_amplitude = {sqrt(8 * 50 * 1m * pwr(10, available_dbm / 10))}
.param carrier_rise = 5n
.func envelope(t) {source_amplitude * min(1, t / carrier_rise)}
.option method=trap
.include bench/fixture/antenna.spice
.include bench/fixture/tester.spice

vload vrect load 0
rload load 0 20k

.ic v(vrect)={rail_start} v(vreg)={vreg_start}
