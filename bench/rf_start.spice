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
* microsecond after the release. The LDO's loop sets VREG's last approach, so
* the reset releases late and VREG settles slowly. fast_hot releases at 4.8 us,
* and VREG's capacitor current over the microsecond before 9 us is 0.05 uA.
* Typical releases at 7.3 us, 0.07 uA before 16 us. slow_cold releases at
* 16.7 us, 0.07 uA before 26 us, against the 0.2 uA that the settled check
* allows (CI run of 2026-12-27). In longer runs with the lead's resistor on the
* gate's side, slow_cold gave 0.20 uA before 24 us.
if $temp > 50
  let stop_time = 9u
else
  if $temp < 0
    let stop_time = 26u
  else
    let stop_time = 16u
  end
end
set wr_singlescale
set wr_vecnames
save v(vrect) v(vreg) v(rst_n) v(rfa) v(rfb) v(xdut.xbridge.xa) v(xdut.xbridge.xb)
tran 50p $&stop_time 0 50p
wrdata rf_start.dat v(vrect) v(vreg) v(rst_n) v(rfa) v(rfb) v(xdut.xbridge.xa) v(xdut.xbridge.xb)
.endc
.end
