ikaria bridge_dc: the bridge alone on a 915 MHz differential drive of 2.0 V through 50 ohm, 5 kohm load
* A floating source of 2.0 V amplitude across the ports, 25 ohm a side, rising
* over 5 ns, with 1 Mohm to ground from each terminal as on the antenna fixture.
* The 5 kohm load draws about 0.2 mA, so the 200 pF store settles within the
* run, which a tag load of 10 uA would not.
.param drive_v = 2.0
.param carrier_hz = 915meg
bdrive src_p src_n v = {drive_v} * sin(6.2831853 * carrier_hz * time) * min(1, time / 5n)
rcm_p src_p 0 1meg
rcm_n src_n 0 1meg
rsrc_a src_p rfa 25
rsrc_b src_n rfb 25
rload vrect 0 5k

xdut rfa rfb vrect 0 bridge

* start near the operating point; the run then settles over some 10 time constants
.ic v(vrect)=0.95

.save v(vrect)

.control
set num_threads=1
tran 20p 2u 0 20p
meas tran late avg v(vrect) from=1.9u to=2u
meas tran early avg v(vrect) from=1.7u to=1.8u
* the rail must have settled: the last two windows agree within 2 mV
let vrect_v = late
if abs(late - early) < 2m
  print vrect_v
else
  echo "bridge_dc: the rail is still moving"
end
.endc
.end
