* model in the antenna fixture at {pin_dbm} dBm available, 10 uA tag load
* The command adds the model instance with its fitted parameters.
.param available_dbm = {pin_dbm}
.param source_amplitude = {sqrt(8 * 50 * 1m * pwr(10, available_dbm / 10))}
.param carrier_rise = 5n
.func envelope(t) {source_amplitude * min(1, t / carrier_rise)}
.option method=trap
.include bench/fixture/antenna.spice
.include bench/fixture/tester.spice

xtag vreg tag_load current=10u

* start at the clamp level and the fitted set point
.ic v(vrect)={rail_start} v(vreg)={vreg_start}
