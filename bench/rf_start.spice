ikaria rf_start: carrier ramped to -6 dBm in 1 us from an empty store, run to the reset release
.param pin_dbm = -6
* open-circuit amplitude sqrt(8 R P) for the available power into 50 ohm
.param available_dbm = {pin_dbm}
.param source_amplitude = {sqrt(8 * 50 * 1m * pwr(10, available_dbm / 10))}
.param carrier_rise = 1u
.func envelope(t) {source_amplitude * min(1, t / carrier_rise)}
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
xtag vreg tag_core

* empty store: the rail and every node start at 0 V
.ic v(vrect)=0 v(vreg)=0

.control
set num_threads=1

* run length by the corner's temperature, so that VREG has settled in the last
* microsecond after the release
* fast_hot releases at 4.5 us and VREG stays within 0.5 mV of its final value
* from 5.5 us. Typical releases at 7.5 us and VREG recovers with a time
* constant near 1.5 us (still 1.2 uA of capacitor current at 10 us).
* slow_cold releases at 9.0 us, VREG overshoots to 1.008 V and dips to 0.93 V
* by 10 us, and its capacitor current falls to 0.35 uA at 15 us and 0.18 uA at
* 16 us against the 0.2 uA that the settled check allows.
if $temp > 50
  let stop_time = 7.5u
else
  if $temp < 0
    let stop_time = 17u
  else
    let stop_time = 14u
  end
end
set wr_singlescale
set wr_vecnames
save v(vrect) v(vreg) v(rst_n) v(rfa) v(rfb) v(xdut.xbridge.xa) v(xdut.xbridge.xb)
tran 50p $&stop_time 0 50p
wrdata rf_start.dat v(vrect) v(vreg) v(rst_n) v(rfa) v(rfb) v(xdut.xbridge.xa) v(xdut.xbridge.xb)
.endc
.end
